# ------------------------------------------------------------------------------
# params.py   strict reader of the characterisation parameters
# ------------------------------------------------------------------------------
import math

import numpy as np

from model.spice_params import ParamError, parse_params, read_params

PERIOD = 1e-9 / 7
UI = PERIOD / 2
PHASE_CODES = 256
VREF_CODES = 64
ZQ_CODES = 64
GAIN_POINTS = 8
AC_POINTS = 41
PATHS = ("eh", "el", "oh", "ol")


def _series(prefix, count):
    return tuple(f"{prefix}_{k}" for k in range(count))


KEYS = (("vdd", "vddq", "temp")
        + _series("rx_phase", PHASE_CODES)
        + ("rx_spacing", "aperture", "aperture_width")
        + _series("pre_vref", GAIN_POINTS) + _series("pre_gain", GAIN_POINTS)
        + ("pre_clip",)
        + _series("pre_ac_f", AC_POINTS) + _series("pre_ac_mag", AC_POINTS)
        + _series("pre_ac_ph", AC_POINTS)
        + ("term_r", "pad_c", "dac_lsb")
        + tuple(f"trim_{p}" for p in PATHS)
        + ("noise_rms",)
        + _series("vref", VREF_CODES) + ("vref_tau",)
        + _series("zq_v", ZQ_CODES) + ("zq_offset",)
        + _series("drv_ohm", ZQ_CODES))


def table(params, prefix, count):
    return np.array([params[f"{prefix}_{k}"] for k in range(count)], dtype=float)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _require(condition, message):
    if not condition:
        raise ParamError(message)


def check(params, source="<params>"):
    """Fails on a missing or unknown key, a non-finite value or a garbled table."""
    missing = sorted(set(KEYS) - params.keys())
    extra = sorted(params.keys() - set(KEYS))
    _require(not missing, f"{source}: missing keys {' '.join(missing[:8])}"
             + (" ..." if len(missing) > 8 else ""))
    _require(not extra, f"{source}: unexpected keys {' '.join(extra[:8])}")
    for key, value in params.items():
        _require(isinstance(value, (int, float)) and math.isfinite(value),
                 f"{source}: {key} is not a finite number")

    # supplies
    _require(params["vdd"] > 0 and params["vddq"] > 0, f"{source}: supplies must be positive")

    # mixer table
    phase = table(params, "rx_phase", PHASE_CODES)
    steps = np.diff(phase)
    _require(np.all(steps > -PERIOD / 4),
             f"{source}: rx_phase falls by a large part of a period, so it is not unwrapped")
    span = phase[-1] - phase[0]
    _require(0.75 * PERIOD < span < 1.25 * PERIOD,
             f"{source}: rx_phase spans {span * 1e12:.1f} ps, not about one period")
    _require(0.5 * UI < params["rx_spacing"] < 1.5 * UI, f"{source}: rx_spacing is not near one UI")
    _require(abs(params["aperture"]) < UI, f"{source}: aperture is more than one UI")
    _require(0 < params["aperture_width"] < UI, f"{source}: aperture_width must lie in (0, UI)")

    # preamp
    pre_vref = table(params, "pre_vref", GAIN_POINTS)
    _require(np.all(np.diff(pre_vref) > 0), f"{source}: pre_vref must rise")
    _require(np.all(table(params, "pre_gain", GAIN_POINTS) > 0), f"{source}: pre_gain must be positive")
    _require(params["pre_clip"] > 0, f"{source}: pre_clip must be positive")
    frequency = table(params, "pre_ac_f", AC_POINTS)
    _require(frequency[0] > 0 and np.all(np.diff(frequency) > 0), f"{source}: pre_ac_f must rise from above 0")
    _require(np.all(table(params, "pre_ac_mag", AC_POINTS) > 0), f"{source}: pre_ac_mag must be positive")
    _require(abs(params["pre_ac_ph_0"]) < 0.5,
             f"{source}: pre_ac_ph_0 is {params['pre_ac_ph_0']:.3g} rad, so the transfer is not "
             "a positive gain at low frequency")

    # receiver and references
    _require(params["term_r"] > 0, f"{source}: term_r must be positive")
    _require(params["pad_c"] >= 0, f"{source}: pad_c must not be negative")
    _require(params["dac_lsb"] > 0, f"{source}: dac_lsb must be positive")
    _require(params["noise_rms"] >= 0, f"{source}: noise_rms must not be negative")
    _require(np.all(np.diff(table(params, "vref", VREF_CODES)) > 0), f"{source}: vref must rise with code")
    _require(params["vref_tau"] > 0, f"{source}: vref_tau must be positive")
    _require(np.all(table(params, "drv_ohm", ZQ_CODES) > 0), f"{source}: drv_ohm must be positive")
    return params


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def parse(text, corner, source="<text>"):
    if not corner:
        raise ParamError("the corner of a characterisation file must be named")
    return check(parse_params(text, source, keys=KEYS, corner=corner), source)


def read(path, corner):
    """The characterisation of one corner, read strictly."""
    if not corner:
        raise ParamError("the corner of a characterisation file must be named")
    return check(read_params(path, keys=KEYS, corner=corner), str(path))
