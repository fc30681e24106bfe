# ------------------------------------------------------------------------------
# receiver.py   preamp, VREF, threshold DAC and slicer of one bit
# ------------------------------------------------------------------------------
import math

import numpy as np

from model import params as model_params
from model.params import AC_POINTS, GAIN_POINTS, PATHS, VREF_CODES, table

RESET_VREF = 27
DAC_MIN, DAC_MAX = -128, 127


def vref_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < VREF_CODES:
        raise ValueError(f"VREF code must be an integer from 0 to {VREF_CODES - 1}, not {code!r}")
    return int(code)


def dac_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not DAC_MIN <= code <= DAC_MAX:
        raise ValueError(f"DAC code must be an integer from {DAC_MIN} to {DAC_MAX}, not {code!r}")
    return int(code)


def saturate(code):
    return max(DAC_MIN, min(DAC_MAX, int(code)))


class Receiver:
    """Preamp, VREF string and threshold DAC from the characterisation of a corner.

    The preamp is its small-signal AC transfer, scaled to the DC gain at the
    VREF in use, followed by a tanh clip: the pad waveform is filtered first
    and then saturates. The clip is the output stage's current limit, which
    acts on the filtered signal, and tanh keeps every zero crossing, so the eye
    at the threshold hardly depends on the order.
    """

    def __init__(self, params):
        model_params.check(params)
        self.p = params
        self.vddq = params["vddq"]
        self.vref_levels = table(params, "vref", VREF_CODES)
        self.vref_tau = params["vref_tau"]
        self.gain_vref = table(params, "pre_vref", GAIN_POINTS)
        self.gain_value = table(params, "pre_gain", GAIN_POINTS)
        self.clip = params["pre_clip"]
        self.dac_lsb = params["dac_lsb"]
        self.noise_rms = params["noise_rms"]
        self.trims = {path: params[f"trim_{path}"] for path in PATHS}
        self.ac_f = table(params, "pre_ac_f", AC_POINTS)
        self.ac_mag = table(params, "pre_ac_mag", AC_POINTS)
        self.ac_phase = table(params, "pre_ac_ph", AC_POINTS)

    # VREF and gain
    def vref(self, code):
        return float(self.vref_levels[vref_code(code)])

    def gain(self, vref):
        """DC small-signal gain at a VREF level, linear between the measured points."""
        return np.interp(vref, self.gain_vref, self.gain_value)

    def slicer_input(self, x, vref):
        """sp - sn for the filtered pad level x (volts, DC gain 1) against vref."""
        vref = np.asarray(vref, dtype=float)
        return self.clip * np.tanh(self.gain(vref) * (np.asarray(x) - vref) / self.clip)

    def threshold(self, code, trim):
        """Slicer threshold at its input for a DAC code, with the path's trim as zero."""
        return self.dac_lsb * (code - trim)

    # transfers
    def preamp(self, f):
        """AC transfer pad to sp - sn, scaled to 1 at DC.

        Magnitude is interpolated on log axes and phase linearly in frequency,
        which is exact for a pure delay. Below the first point the magnitude is
        held and the phase goes to 0 at DC. Above the last point the magnitude
        falls as 1/f^2 and the phase goes on at the slope of the last two points.
        """
        f = np.asarray(f, dtype=float)
        fa, mag, phase = self.ac_f, self.ac_mag, self.ac_phase
        out_mag = np.empty_like(f)
        out_phase = np.empty_like(f)
        low = f < fa[0]
        high = f > fa[-1]
        mid = ~(low | high)
        out_mag[low] = mag[0]
        out_phase[low] = phase[0] * f[low] / fa[0]
        out_mag[mid] = np.exp(np.interp(np.log(f[mid]), np.log(fa), np.log(mag)))
        out_phase[mid] = np.interp(f[mid], fa, phase)
        slope = (phase[-1] - phase[-2]) / (fa[-1] - fa[-2])
        out_mag[high] = mag[-1] * (fa[-1] / f[high]) ** 2
        out_phase[high] = phase[-1] + slope * (f[high] - fa[-1])
        return out_mag / mag[0] * np.exp(1j * out_phase)

    def aperture(self, f):
        """Slicer sensitivity window as a zero-phase Gaussian of the measured FWHM."""
        sigma = self.p["aperture_width"] / (2 * math.sqrt(2 * math.log(2)))
        return np.exp(-2 * (math.pi * sigma * np.asarray(f, dtype=float)) ** 2)
