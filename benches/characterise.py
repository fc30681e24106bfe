# ------------------------------------------------------------------------------
# characterise.py   transistor characterisation of the model's parameters
# ------------------------------------------------------------------------------
"""Every figure comes from the schematic at the corner (hand SPICE, pre-layout,
estimated wire loads). Matched pairs carry the lane's mismatch (rx_deck's
draw_mismatch, seed DQ_SEED) under the instance names of the receive slice; the
ZQ comparator carries zq_decks' own draw.

The slicer decks use the decision time of the StrongARM (|sa_p - sa_n| reaching
vdd/2) as well as its sign. Near balance it grows as -tau*ln|x - x0|, so the
balance point x0 is fitted between levels rather than taken as a bracket.
"""

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import mixer_decks
import spice
import zq_decks
from measure import MeasureError, crossings, sample
from rx_deck import (DCC_NODES, DCC_PATH, RX_MIXER_PINS, SLICER_NODES, VREF_PINS, cpu_seconds,
                     dac_bits, draw_mismatch, mixer_levels, op_variants, rx_instance, vref_levels)
from spice import ROOT, SimulationError, emit
from model.params import KEYS
from model.spice_params import format_params, parse_params

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
PERIOD             = 1e-9 / 7
I_RISE             = 50e-12            # I through mid-rail, then every PERIOD
PIN_EDGE           = 10e-12

PHASE_CODES        = 256
SWEEP_SETTLE       = 0.5e-9            # phase agreed with 1.5 ns of settling to 0.01 ps
SWEEP_TAIL         = 0.3e-9
SWEEP_CARRY_UNITS  = 3                 # a code switching this many units or more is held twice
SWEEP_STEP         = "3p"              # 0.26 ps mean, 0.06 ps rms from a 1 ps step; the slice check takes the mean
CHECK_CODES        = (24, 40, 56)      # 16-code steps as the logic moves a phase, inside a quadrant
CHECK_SETTLE       = 1                 # cycles after the operating point
CHECK_SPREAD       = 1.0e-12           # slice against sweep, largest spread of the differences
CHECK_MARGIN       = 2                 # DAC codes beyond the trim on each side in the slice check
CHECK_PRECHARGE    = 0.05              # of a period, slice and trim deck clocks low alike for the check
SLICE_STEP         = "2p"

VREF_CODES         = 64
VREF_RESET         = 27
VREF_BITS          = 6
GAIN_CODES         = (0, 9, 18, 27, 36, 45, 54, 63)
VREF_STEP_AT       = 0.2e-9
VREF_STEP_STOP     = 8e-9
SOURCE_STEPPING    = "gminsteps=0"     # VREF table 3 to 4 times faster than by gmin stepping
NO_SOURCE_STEPPING = "srcsteps=0"
NO_TRANSIENT_START = "optran 0 1 0 0 0 0"   # gmin stepping alone, no transient operating point
CLIP_SPAN          = 0.25              # pad either side of VREF for the clip fit
CLIP_STEP          = 2e-3

AC_POINTS          = 41
AC_START           = 10e6
AC_STOP            = 50e9
AC_PER_DECADE      = 100
PAD_C_AT           = 1e9
NOISE_SOURCE_R     = 40                # DRAM driver Thevenin resistance

DAC_CODES          = range(-128, 128)
TRIM_WARMUP        = 1
TRIM_COARSE        = tuple(-120 + 16 * j for j in range(16))
FINE_HALF          = 4                 # fine codes either side of an end of the DAC range
FINE_MARGIN        = 1                 # fine codes beyond the coarse bracket on each side
DECISION_TAU_GUESS = 5e-12             # decision-time slope of the slicers, 4.5 to 5.5 ps at tt
TRIM_STEP_COARSE   = "3p"
TRIM_STEP_FINE     = "2p"              # trims within 0.15 code of a 1 ps step at tt
DAC_CHANGE_AFTER   = PERIOD / 2 + 10e-12   # after a slicer's edge, in its precharge
CLOCK_DELAY_GUESS  = 20e-12            # slicer clock buffer after the bench's I edge
PROBE_LEAD         = 2e-12             # DAC differential read this long before an edge
LOAD_FINS          = 56                # dfe_mux and deser gates on each clock, slicers aside
TENT_WINDOW        = 4.5e-3            # either side of the bracket, for the decision-time fit
TENT_ZONE          = 2                 # levels that may read either way with the history

APERTURE_SOURCE_R  = 50
APERTURE_STEP      = "2p"
APERTURE_CAL       = 0.75e-3           # calibration level spacing
APERTURE_CAL_N     = 3                 # levels either side of the balance
APERTURE_CAL_B     = 1e-3              # at the second DAC code
APERTURE_CAL_NB    = 3                 # the DAC's output step overstates it by a fifth at ss
APERTURE_TAUS      = tuple(np.arange(-5e-12, 25.1e-12, 3e-12))
APERTURE_PULSE     = 12e-3             # differential peak of a 2 ps triangle, 1.7 mV of shift at tt
APERTURE_BIAS      = 2.5e-3            # pulses ride this far below the balance
APERTURE_RESET     = -30e-3            # below the balance, so every measured cycle follows a 0
DAC_LSB_CODES      = 8
BALANCE_SPAN       = 20e-3             # input staircase either side of the predicted balance
BALANCE_STEP       = 4e-3
DAC_SETTLE_CYCLES  = 4

ZQ_SPAN            = 9e-3
ZQ_LEVEL_STEP      = 1.5e-3

RANGES = {
    "rx_spacing":     (0.4 * PERIOD, 0.6 * PERIOD),
    "aperture":       (-10e-12, 50e-12),
    "aperture_width": (1e-12, 40e-12),
    "pre_gain":       (0.5, 4.0),
    "pre_clip":       (0.05, 1.0),
    "term_r":         (40.0, 90.0),
    "pad_c":          (100e-15, 1e-12),
    "dac_lsb":        (0.5e-3, 3e-3),
    "noise_rms":      (1e-6, 10e-3),
    "vref_tau":       (1e-12, 20e-9),
    "zq_offset":      (-60e-3, 60e-3),
}

SLICERS = tuple(SLICER_NODES)
OUTPUTS = {"eh": "even_hi", "el": "even_lo", "oh": "odd_hi", "ol": "odd_lo"}
CELLS = ("pad_esd", "rx_term", "vref_div", "preamp", "thresh_dac", "slicer", "dfe_mux", "deser",
         "phase_mux", "interp", "c2c_dcc", "clk_buf", "tx_driver", "zq_replica", "zq_comp")
VREF_PORTS = "vref code5 code4 code3 code2 code1 code0 en vddq vss"
SLICE_CODE_PINS = ("vref_en", "vr5", "vr4", "vr3", "vr2", "vr1", "vr0", "sync")


# ------------------------------------------------------------------------------
# Parameter keys
# ------------------------------------------------------------------------------

PARAM_KEYS = KEYS


def params_text(values, corner_name, title):
    """The .param text of a complete set, read back before it is returned."""
    missing = [k for k in PARAM_KEYS if k not in values]
    extra = sorted(set(values) - set(PARAM_KEYS))
    if missing or extra:
        raise MeasureError(f"parameter set: missing {missing[:5]}, unknown {extra[:5]}")
    text = format_params({k: values[k] for k in PARAM_KEYS}, corner_name, title)
    parse_params(text, "characterisation", keys=PARAM_KEYS, corner=corner_name)
    return text


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _finite(*arrays):
    out = []
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.ndim != 1:
            raise MeasureError("input arrays of the wrong shape")
        if not np.all(np.isfinite(a)):
            raise MeasureError("input holds NaN or infinity")
        out.append(a)
    if len({len(a) for a in out}) > 1:
        raise MeasureError("input arrays of unequal length")
    return out


def within(name, value, low, high):
    """value, or MeasureError when it lies outside (low, high)."""
    if not np.isfinite(value) or not low < value < high:
        raise MeasureError(f"{name} = {value:.4g} is outside {low:.4g} to {high:.4g}")
    return value


def decision_times(time, sa_p, sa_n, edges, vdd, limit=PERIOD / 2):
    """(decision, time) of a StrongARM after each clock edge.

    The decision is 1 when sa_p is the node that falls, which drives q high.
    The time runs from the edge to |sa_p - sa_n| reaching vdd/2, interpolated;
    a decision not reached within limit gives (-1, nan).
    """
    time, sa_p, sa_n = _finite(time, sa_p, sa_n)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    split = np.abs(sa_p - sa_n)
    found = []
    for edge in np.atleast_1d(edges):
        start = int(np.searchsorted(time, edge))
        stop = int(np.searchsorted(time, edge + limit))
        if start < 1 or stop >= len(time):
            raise MeasureError("clock edge too close to the end of the run")
        above = np.nonzero(split[start:stop + 1] >= vdd / 2)[0]
        if above.size == 0:
            found.append((-1, np.nan))
            continue
        k = start + int(above[0])
        t0, t1, v0, v1 = time[k - 1], time[k], split[k - 1], split[k]
        at = t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
        found.append((int(sa_p[k] < sa_n[k]), max(at, edge) - edge))
    return found


def _monotone_decisions(levels, decisions, zone):
    """(last level deciding 1, first level deciding 0) of decisions falling with level."""
    order = np.argsort(levels, kind="stable")
    lv, dec = levels[order], decisions[order]
    if dec[0] != 1:
        raise MeasureError("the lowest level already reads 0: balance below the range")
    if dec[-1] != 0:
        raise MeasureError("the highest level still reads 1: balance above the range")
    first0 = int(np.argmax(dec == 0))
    last1 = len(dec) - 1 - int(np.argmax(dec[::-1] == 1))
    if last1 > first0 and last1 - first0 + 1 > zone:
        raise MeasureError(f"decisions mixed over {last1 - first0 + 1} levels")
    return lv[last1], lv[first0], max(0, last1 - first0 + 1)


def tent_balance(levels, decisions, times, window=TENT_WINDOW, zone=TENT_ZONE):
    """Balance level x0 of a threshold staircase, from decisions and their times.

    Levels are thresholds: a path decides 1 below its balance and 0 above it,
    except for up to `zone` levels next to it that may read either way after a
    different previous decision. Timed levels within `window` of the bracket
    are fitted to a1 - tau*ln(x0 - x) (decision 1) and a0 - tau*ln(x - x0)
    (decision 0), at least one on each side and four in all. Returns a dict of
    x0, tau, a1, a0, the rms residual and the count of mixed levels.
    """
    levels, = _finite(levels)
    decisions = np.asarray(decisions)
    times = np.asarray(times, dtype=float)
    if decisions.shape != levels.shape or times.shape != levels.shape or len(levels) < 4:
        raise MeasureError("levels, decisions and times do not match")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    decisions = decisions.astype(int)
    if len(np.unique(levels)) != len(levels):
        raise MeasureError("levels repeat")
    last1, first0, mixed = _monotone_decisions(levels, decisions, zone)
    lo, hi = min(last1, first0), max(last1, first0)
    timed = np.isfinite(times) & (times > 0)
    near = (levels > lo - window) & (levels < hi + window) & timed
    if (np.count_nonzero(near & (decisions == 1)) < 1 or np.count_nonzero(near & (decisions == 0)) < 1
            or np.count_nonzero(near) < 4):
        raise MeasureError("too few timed decisions round the balance")
    best = None
    span = hi - lo
    for x0 in np.linspace(lo + 1e-3 * span, hi - 1e-3 * span, 400):
        distance = np.where(decisions == 1, x0 - levels, levels - x0)
        use = near & (distance > 0)
        if (np.count_nonzero(use & (decisions == 1)) < 1 or np.count_nonzero(use & (decisions == 0)) < 1
                or np.count_nonzero(use) < 4):
            continue
        design = np.column_stack([(decisions[use] == 1).astype(float),
                                  (decisions[use] == 0).astype(float),
                                  -np.log(distance[use])])
        coef, *_ = np.linalg.lstsq(design, times[use], rcond=None)
        rms = float(np.sqrt(np.mean((design @ coef - times[use]) ** 2)))
        if best is None or rms < best["rms"]:
            best = {"x0": float(x0), "a1": float(coef[0]), "a0": float(coef[1]),
                    "tau": float(coef[2]), "rms": rms, "mixed": mixed}
    if best is None:
        raise MeasureError("no balance fits the decision times")
    if not best["tau"] > 0:
        raise MeasureError(f"decision time does not grow towards the balance (tau {best['tau']:.3g})")
    return best


def one_sided_balance(levels, decisions, times, reach):
    """Balance beyond a staircase whose timed decisions all fall on one side.

    Fits a - tau*ln(distance) with x0 searched up to `reach` past the nearest
    level. The nearest levels must be slower than the far ones by at least a
    tau, or the approach is not seen and it raises.
    """
    levels, = _finite(levels)
    decisions = np.asarray(decisions)
    times = np.asarray(times, dtype=float)
    if decisions.shape != levels.shape or times.shape != levels.shape or len(levels) < 4:
        raise MeasureError("levels, decisions and times do not match")
    if len(set(decisions.tolist())) != 1 or decisions[0] not in (0, 1):
        raise MeasureError("a one-sided balance needs every decision alike")
    if not np.all(np.isfinite(times) & (times > 0)):
        raise MeasureError("an untimed decision on a one-sided staircase")
    # decision 1 lies below the balance on the threshold axis, so x0 is above every level
    sign = 1.0 if decisions[0] == 1 else -1.0
    nearest = levels.max() if sign > 0 else levels.min()
    best = None
    for gap in np.geomspace(reach * 1e-3, reach, 300):
        x0 = nearest + sign * gap
        design = np.column_stack([np.ones_like(levels), -np.log(sign * (x0 - levels))])
        coef, *_ = np.linalg.lstsq(design, times, rcond=None)
        rms = float(np.sqrt(np.mean((design @ coef - times) ** 2)))
        if best is None or rms < best["rms"]:
            best = {"x0": float(x0), "tau": float(coef[1]), "rms": rms, "mixed": 0,
                    "a1": float(coef[0]), "a0": float(coef[0])}
    near_time = times[np.argmin(np.abs(levels - nearest))]
    far_time = times[np.argmax(np.abs(levels - nearest))]
    if not best["tau"] > 0 or near_time - far_time < best["tau"]:
        raise MeasureError("the decision times do not show a balance beyond the staircase")
    return best


def equivalent_level(decision, time, fit):
    """Threshold level that gives this decision time, on its decision's side."""
    if decision not in (0, 1) or not np.isfinite(time) or not time > 0:
        raise MeasureError("an untimed decision has no equivalent level")
    a = fit["a1"] if decision == 1 else fit["a0"]
    distance = np.exp((a - time) / fit["tau"])
    return fit["x0"] - distance if decision == 1 else fit["x0"] + distance


def centroid_width(taus, response):
    """(centroid, width at half height) of a sensitivity sampled at taus.

    The response must fall below half its peak on both sides inside the sweep.
    """
    taus, response = _finite(taus, response)
    order = np.argsort(taus)
    taus, response = taus[order], response[order]
    if len(taus) < 5 or np.any(np.diff(taus) <= 0):
        raise MeasureError("too few or repeated pulse instants")
    peak = int(np.argmax(response))
    top = response[peak]
    if not top > 0:
        raise MeasureError("no positive sensitivity")
    half = top / 2
    below_left = np.nonzero(response[:peak] < half)[0]
    below_right = np.nonzero(response[peak:] < half)[0]
    if below_left.size == 0 or below_right.size == 0:
        raise MeasureError("the pulse sweep does not cover the aperture")
    i = int(below_left[-1])
    left = taus[i] + (half - response[i]) * (taus[i + 1] - taus[i]) / (response[i + 1] - response[i])
    j = peak + int(below_right[0])
    right = taus[j - 1] + (half - response[j - 1]) * (taus[j] - taus[j - 1]) / (response[j] - response[j - 1])
    weight = np.clip(response, 0.0, None)
    return float(np.sum(taus * weight) / np.sum(weight)), float(right - left)


def spacing(ck_rises, ckb_rises, period=PERIOD):
    """Mean time from each ck rise to the next ckb rise, with its least and most."""
    ck_rises, = _finite(ck_rises)
    ckb_rises, = _finite(ckb_rises)
    gaps = []
    for edge in ck_rises:
        later = ckb_rises[ckb_rises > edge]
        if later.size == 0:
            continue
        gaps.append(later[0] - edge)
    gaps = np.array(gaps)
    if gaps.size == 0:
        raise MeasureError("no ckb rise follows a ck rise")
    if np.any(gaps >= period):
        raise MeasureError("a ck cycle without a ckb rise")
    return float(gaps.mean()), float(gaps.min()), float(gaps.max())


def wrapped_difference(measured, table, period=PERIOD):
    """measured - table, folded into one period around zero."""
    return float(np.mod(measured - table + period / 2, period) - period / 2)


def clip_fit(x, y):
    """(clip, gain, offset, rms) of y = clip*tanh(gain*(x - offset)/clip).

    Levenberg-Marquardt from the slope and zero crossing. A clip beyond three
    times the largest output is an extrapolation and raises.
    """
    x, y = _finite(x, y)
    if len(x) < 8:
        raise MeasureError("too few points for the clip fit")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("sweep repeats a level")
    span = float(np.max(np.abs(y)))
    crossing = np.nonzero(np.diff(np.sign(y)) != 0)[0]
    if crossing.size == 0:
        raise MeasureError("the transfer does not cross zero")
    k = int(crossing[0])
    offset = x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
    middle = np.abs(x - offset) < 0.1 * (x[-1] - x[0])
    gain = float(np.polyfit(x[middle], y[middle], 1)[0]) if np.count_nonzero(middle) > 2 else 1.0
    p = np.array([span, gain, offset])

    def residual(p):
        return p[0] * np.tanh(p[1] * (x - p[2]) / p[0]) - y

    damping = 1e-3
    for _ in range(200):
        r = residual(p)
        jac = np.empty((len(x), 3))
        for i in range(3):
            dp = np.zeros(3)
            dp[i] = 1e-6 * max(abs(p[i]), 1e-3)
            jac[:, i] = (residual(p + dp) - r) / dp[i]
        a = jac.T @ jac
        step = np.linalg.solve(a + damping * np.diag(np.diag(a)), -jac.T @ r)
        trial = p + step
        if trial[0] > 0 and np.sum(residual(trial) ** 2) < np.sum(r ** 2):
            p, damping = trial, damping / 3
            if np.max(np.abs(step) / np.maximum(np.abs(p), 1e-9)) < 1e-9:
                break
        else:
            damping *= 4
    rms = float(np.sqrt(np.mean(residual(p) ** 2)))
    if not 0 < p[0] < 3 * span:
        raise MeasureError(f"clip {p[0]:.3g} V is not seen in a sweep that reaches {span:.3g} V")
    return float(p[0]), float(p[1]), float(p[2]), rms


def ac_points(freq, response, count=AC_POINTS, start=AC_START, stop=AC_STOP):
    """(frequencies, magnitudes, unwrapped phases) at count log-spaced points.

    The phase is unwrapped on the dense sweep, from near zero at its lowest
    frequency, and both are interpolated in log frequency.
    """
    freq, = _finite(freq)
    response = np.asarray(response, dtype=complex)
    if response.shape != freq.shape or not np.all(np.isfinite(response)):
        raise MeasureError("AC response missing or garbled")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("AC frequencies do not rise")
    if freq[0] > start * (1 + 1e-9) or freq[-1] < stop * (1 - 1e-9):
        raise MeasureError("AC sweep does not cover the range")
    phase = np.unwrap(np.angle(response))
    if abs(phase[0]) > np.pi / 4:
        raise MeasureError(f"AC phase starts at {phase[0]:.3g} rad, not near zero")
    points = np.logspace(np.log10(start), np.log10(stop), count)
    where = np.log10(points)
    magnitude = np.interp(where, np.log10(freq), np.abs(response))
    return points, magnitude, np.interp(where, np.log10(freq), phase)


def admittance_capacitance(freq, admittance, at=PAD_C_AT):
    """Im(Y)/(2 pi f) at the frequency `at`, interpolated."""
    freq, = _finite(freq)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != freq.shape or not freq[0] <= at <= freq[-1]:
        raise MeasureError("admittance does not reach the frequency")
    susceptance = np.interp(np.log10(at), np.log10(freq), admittance.imag)
    return float(susceptance / (2 * np.pi * at))


def settling_tau(time, value, start, high=0.6, low=0.05):
    """Time constant of the last settling after `start`, from log(|v - v_end|).

    A switching glitch can carry the node past its final value more than
    once, so the fit starts after the last crossing of the final value, at
    the largest distance from it or at `high` of the step if that is nearer,
    and runs until the distance falls below `low`. The run must end within 1%
    of the step.
    """
    time, value = _finite(time, value)
    if not time[0] < start < time[-1]:
        raise MeasureError("step outside the run")
    before = float(np.interp(start, time, value))
    final = float(value[-1])
    step = final - before
    if step == 0:
        raise MeasureError("no step")
    after = time > start
    t, signed = time[after], (value[after] - final) / step
    distance = np.abs(signed)
    tail = t > t[-1] - 0.05 * (t[-1] - start)
    if np.any(distance[tail] > 0.01):
        raise MeasureError("the step has not settled by the end of the run")
    open_ = np.nonzero(distance >= low)[0]
    if open_.size == 0:
        raise MeasureError("no settling tail to fit")
    side = np.sign(signed[open_[-1]])
    crossed = np.nonzero(np.sign(signed[:open_[-1]]) != side)[0]
    begin = int(crossed[-1]) + 1 if crossed.size else 0
    peak = begin + int(np.argmax(distance[begin:open_[-1] + 1]))
    above = np.nonzero(distance[peak:open_[-1] + 1] > high)[0]
    first = peak + int(above[-1]) + 1 if above.size else peak
    below = np.nonzero(distance[first:] < low)[0]
    if below.size == 0:
        raise MeasureError("no settling tail to fit")
    last = first + int(below[0])
    use = slice(first, last)
    if last - first < 4:
        raise MeasureError("too few points on the settling tail")
    slope = np.polyfit(t[use], np.log(distance[use]), 1)[0]
    if not slope < 0:
        raise MeasureError("the step does not settle")
    return float(-1 / slope)


def code_of_level(level, table):
    """Real DAC code whose settled output is `level`, from table {code: volts}."""
    codes = np.array(sorted(table))
    volts = np.array([table[c] for c in codes])
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("DAC output does not rise with the code")
    if not volts[0] <= level <= volts[-1]:
        raise MeasureError(f"{level * 1e3:.2f} mV is outside the DAC range")
    k = int(np.clip(np.searchsorted(volts, level) - 1, 0, len(codes) - 2))
    return float(codes[k] + (level - volts[k]) / (volts[k + 1] - volts[k]) * (codes[k + 1] - codes[k]))


def slowest_code(resistance):
    """Code of the largest output resistance, and that resistance."""
    resistance, = _finite(resistance)
    if np.any(resistance <= 0):
        raise MeasureError("output resistance not positive")
    code = int(np.argmax(resistance))
    return code, float(resistance[code])


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def vref_sources(code):
    return "\n".join(f"V{pin} {pin} 0 {{{'vdd' if level else '0'}}}"
                     for pin, level in zip(VREF_PINS, vref_levels(code)))


def vref_instance(en="vref_en"):
    return f"Xvref     vref {' '.join(VREF_PINS)} {en} vddq 0 vref_div"


def bus_pwl(nodes, steps, changes, vdd):
    """PWL sources holding steps[j] (a level for each node) from changes[j] on."""
    if len(steps) != len(changes) or not steps:
        raise ValueError("one change time for each step is needed")
    if changes[0] != 0 or any(b <= a for a, b in zip(changes, changes[1:])):
        raise ValueError("changes must start at 0 and rise")
    lines = []
    for index, node in enumerate(nodes):
        levels = [step[index] for step in steps]
        if any(level not in (0, 1) for level in levels):
            raise ValueError("pin levels must be 0 or 1")
        points = [(0.0, levels[0])]
        for when, before, after in zip(changes[1:], levels, levels[1:]):
            if before != after:
                points += [(when - PIN_EDGE / 2, before), (when + PIN_EDGE / 2, after)]
        body = " ".join(f"{t:.6e} {v * vdd:.6g}" for t, v in points)
        lines.append(f"V{node} {node} 0 PWL({body})")
    return "\n".join(lines)


def dac_nodes(prefix):
    return [f"{prefix}{bit}" for bit in range(7, -1, -1)]


def clock_load(node, fins):
    """Gates of the blocks on a clock net that the deck leaves out, as an inverter."""
    half = fins // 2
    geometry = f"asej={{{half}*fin_a}} adej={{{half}*fin_a}} psej={{{half}*fin_p}} pdej={{{half}*fin_p}}"
    return (f"Nld_{node}_p ld_{node} {node} vdd vdd pmos_lvt l=20n nfin={half} {geometry}\n"
            f"Nld_{node}_n ld_{node} {node} 0 0 nmos_lvt l=20n nfin={half} {geometry}")


# the input path of a dfe_mux latch: its gate of 3 fins, storage and output inverters
MUX_INPUT = """.subckt mux_input in ck ckb vdd vss
Ntn  x   ck  in  vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}
Ntp  x   ckb in  vdd pmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}
Nxp  xb  x   vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}
Nxn  xb  x   vss vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}
Nop  ob  x   vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}
Non  ob  x   vss vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}
Cw1  x   vss {cw_local}
Cw2  xb  vss {cw_local}
Cw3  ob  vss {cw_local}
.ends mux_input"""


def slicer_params(name, mismatch):
    return " ".join(f"dvt_{p}={mismatch[f'mm_{name}_{p}']:.6e}" for p in ("in", "th", "latch", "latchp"))


def preamp_params(mismatch):
    return " ".join(f"dvt_{p}={mismatch[f'mm_pre_{p}']:.6e}" for p in ("in", "out", "tail"))


def control(lines, options=".options noopiter"):
    """A control block. By default each operating point skips the plain Newton
    attempt, which failed on every one and tripled the time of a deck of them;
    a DC sweep, which starts each point from the last, runs faster without."""
    body = "\n".join(lines)
    return f"""{options}
.control
set noaskquit
{body}
echo end_of_run
.endc
.end
"""


def saved(probes):
    """Keeps only the written vectors of a transient in memory. The waves are
    the same as with every node kept."""
    return f".save {' '.join(probes)}"


def transient(step, stop, probes, shunt=True):
    options = ".options klu noopiter rshunt=1e12" if shunt else ".options klu noopiter"
    return saved(probes) + "\n" + control([f"tran {step} {stop:.6e}", "linearize",
                                           f"wrdata waves.txt {' '.join(probes)}"], options)


# ------------------------------------------------------------------------------
# Decks: mixer
# ------------------------------------------------------------------------------

def sweep_codes():
    """Codes of the sweep in order, a code listed twice where it is held two cycles.

    With binary units, one cycle a code moved no edge of codes 0 to 71 by more
    than 0.05 ps at tt, but at ss the first edge after a carry through five or
    six weight bits came 0.3 ps to 3.4 ps early (0.2 ps through four). With the
    sine-law units a segment carry switches three units and the w5 carry all
    twelve, and both get a second cycle, which was not measured again. A code
    that changes the quadrant gets one too, on top of the one the mixer deck
    adds. Every unit line flips with its complement, so a unit is two pins.
    """
    codes = []
    for code in range(PHASE_CODES):
        levels = mixer_levels(code)
        before = mixer_levels(code - 1) if code else levels
        turned = sum(a != b for a, b in zip(levels[2:], before[2:])) // 2
        again = turned >= SWEEP_CARRY_UNITS or levels[:2] != before[:2]
        codes += [code, code] if again else [code]
    return codes


def sweep_table(phase, codes):
    """Phase of each code from a sweep's measured slots, the last slot of a repeated code."""
    phase = np.asarray(phase, dtype=float)
    if phase.shape != (len(codes),):
        raise MeasureError(f"{phase.size} swept phases for {len(codes)} slots")
    table = {code: float(value) for code, value in zip(codes, phase)}
    if sorted(table) != list(range(PHASE_CODES)):
        raise MeasureError("the sweep does not hold every code")
    return np.array([table[c] for c in range(PHASE_CODES)])


def sweep_deck(corner, mismatch):
    """Full-circle receive mixer sweep with the lane's mixer mismatch and estimated load, 2 ps step."""
    mix = {f"dvt_{p}": mismatch[f"mm_mix_{p}"] for p in ("a", "b", "conv_p", "conv_n", "load_p",
                                                          "load_n", "ota", "mirror")}
    text, expected, changes = mixer_decks.mixer_deck(corner, sweep_codes(), mixer_decks.RX_LOAD_FINS,
                                                     mix, tail=SWEEP_TAIL, hold=1, settle=SWEEP_SETTLE)
    lines = text.splitlines()
    tran = [k for k, line in enumerate(lines) if line.startswith(".tran ")]
    if len(tran) != 1:
        raise SimulationError("mixer deck without exactly one .tran line")
    words = lines[tran[0]].split()
    lines[tran[0]] = f".tran {SWEEP_STEP} {words[2]} 0 {SWEEP_STEP}"
    written = [line.split()[2:] for line in lines if line.startswith("wrdata ")]
    if len(written) != 1:
        raise SimulationError("mixer deck without exactly one wrdata line")
    lines.insert(tran[0], saved(written[0]))
    return "\n".join(lines), expected, changes


def slice_schedule(table, trims):
    """Mixer codes, clock edges and DAC codes of the receive-slice check.

    Cycle n has its ck edge near I_RISE + n*PERIOD + table[code]. The mixer
    steps through CHECK_CODES in blocks, each measured on its last cycle. Each
    slicer's DAC sits CHECK_MARGIN codes beyond its trim on either side in
    turn, held two cycles and judged on the second: above the trim it must
    decide 0, below it 1.
    """
    codes = [CHECK_CODES[0]] * (CHECK_SETTLE + 2)
    for code in CHECK_CODES[1:]:
        codes += [code, code]
    measured = [n for n in range(len(codes)) if n == len(codes) - 1 or codes[n + 1] != codes[n]]
    sides = [0 if n <= CHECK_SETTLE + 1 else ((n - CHECK_SETTLE - 2) // 2 + 1) % 2 for n in range(len(codes))]
    edges = [I_RISE + n * PERIOD + table[code] for n, code in enumerate(codes)]
    plan = {}
    for name in SLICERS:
        low = int(np.floor(trims[name])) - CHECK_MARGIN
        high = int(np.ceil(trims[name])) + CHECK_MARGIN
        if low < -128 or high > 127:
            raise MeasureError(f"slicer {name}: trim {trims[name]:.2f} too near the DAC's end")
        shift = 0.0 if name[0] == "e" else PERIOD / 2
        own = [high if side == 0 else low for side in sides]
        changes = [0.0] + [edges[n - 1] + shift + DAC_CHANGE_AFTER for n in range(1, len(edges))]
        judged = [n for n in range(CHECK_SETTLE + 1, len(own)) if own[n] == own[n - 1]]
        plan[name] = {"codes": own, "changes": changes, "edges": [e + shift for e in edges], "judged": judged}
    return {"codes": codes, "edges": edges, "measured": measured, "plan": plan,
            "expect": [0 if side == 0 else 1 for side in sides]}


def slice_deck(corner, mismatch, schedule, ic):
    """The receive slice in cal, its DACs on staircases, from the sweep's settled duty loop."""
    edges = schedule["edges"]
    mixer_changes = [0.0] + [edges[n] - PERIOD / 2 - mixer_decks.PIN_LEAD for n in range(1, len(edges))]
    mixer = bus_pwl(RX_MIXER_PINS, [mixer_levels(c) for c in schedule["codes"]], mixer_changes, corner.vdd)
    dacs = [bus_pwl(dac_nodes(name), [dac_bits(c) for c in plan["codes"]], plan["changes"], corner.vdd)
            for name, plan in schedule["plan"].items()]
    stop = edges[-1] + PERIOD / 2 + 0.6 * PERIOD
    params = "\n".join(f".param {k} = {v:.6e}" for k, v in mismatch.items())
    probes = ["v(xrx.ck)", "v(xrx.ckb)", "v(xrx.sp)", "v(xrx.sn)"]
    for name in SLICERS:
        probes += [f"v(xrx.xsl_{name}.sa_p)", f"v(xrx.xsl_{name}.sa_n)", f"v(xrx.tp_{name})", f"v(xrx.tn_{name})"]
    probes += [f"v({DCC_PATH}{node})" for node in DCC_NODES]
    ics = ".ic " + " ".join(f"v({DCC_PATH}{node})={value:.6g}" for node, value in ic.items())
    controls = "\n".join(f"V{pin} {pin} 0 {{{'vdd' if level else '0'}}}" for pin, level in
                         zip(("cal", "dfe_en", "pd_lo", "sel_force", "sel", "term_en_n", "vref_en"),
                             (1, 1, 0, 0, 0, 0, 1)))
    return f"""* characterisation receive slice {corner.name}
{corner.includes('mixer.sp', 'rx_slice.sp')}
.include {ROOT / 'channel/channel.inc'}
{params}

* supplies
Vrx       vdd_rx    0 {{vdd}}
Vterm     vddq_term 0 {{vddq}}
Vref      vddq_ref  0 {{vddq}}
Vq        vddq      0 {{vddq}}
Vdd       vdd       0 {{vdd}}

* clocks, deser held in sync
Xclk      i q ib qb 0 quad_clock
Vsync     sync_s 0 {{vdd}}
Rsync     sync_s sync 100

* idle DRAM driver on the pad
Vpad      pad_s 0 {{vddq}}
Rpad      pad_s ctrl {{bench_drv_r}}

* receive slice in cal
{rx_instance()}
{controls}
{vref_sources(VREF_RESET)}
{mixer}
{chr(10).join(dacs)}
{ics}

{transient(SLICE_STEP, stop, probes)}"""


# ------------------------------------------------------------------------------
# Decks: slicer paths
# ------------------------------------------------------------------------------

def staircase_schedule(stairs, delay, warmup=TRIM_WARMUP):
    """DAC changes and expected edges of a trim staircase, one code a cycle.

    stairs[name] holds each slicer's codes; the first is held through the
    warmup edges. A code changes in its slicer's precharge after the edge
    that judged the code before it.
    """
    count = max(len(codes) for codes in stairs.values())
    plan = {}
    for name, codes in stairs.items():
        codes = list(codes) + [codes[-1]] * (count - len(codes))
        shift = 0.0 if name[0] == "e" else PERIOD / 2
        edges = [I_RISE + delay + shift + n * PERIOD for n in range(warmup + count)]
        changes = [0.0] + [edges[warmup + j - 1] + DAC_CHANGE_AFTER for j in range(1, count)]
        plan[name] = {"codes": codes, "edges": edges, "changes": changes}
    stop = max(p["edges"][-1] for p in plan.values()) + 0.6 * PERIOD
    return plan, stop


def trim_deck(corner, mismatch, plan, stop, step, title):
    """Preamp in cal driving the four slicer paths, each DAC on its own staircase.

    The clocks come from the bench's quadrature source through the slicer
    clock buffers, loaded like the receive slice's clock nets; each slicer
    output drives the input path of a dfe_mux latch.
    """
    lines = []
    for name in SLICERS:
        clock = "ck" if name[0] == "e" else "ckb"
        pd = "0" if name[1] == "h" else "pd_lo"
        out = OUTPUTS[name]
        lines += [f"Xdac_{name} {' '.join(dac_nodes(name))} tp_{name} tn_{name} vdd 0 thresh_dac",
                  f"Xsl_{name} sp sn tp_{name} tn_{name} {clock} {out} qb_{name} {pd} vdd 0 slicer "
                  f"{slicer_params(name, mismatch)}",
                  f"Xmi_{name} {out} {clock} {'ckb' if clock == 'ck' else 'ck'} vdd 0 mux_input",
                  bus_pwl(dac_nodes(name), [dac_bits(c) for c in plan[name]["codes"]],
                          plan[name]["changes"], corner.vdd)]
    probes = ["v(ck)", "v(ckb)", "v(sp)", "v(sn)"]
    for name in SLICERS:
        probes += [f"v(xsl_{name}.sa_p)", f"v(xsl_{name}.sa_n)", f"v(tp_{name})", f"v(tn_{name})",
                   f"v({OUTPUTS[name]})"]
    return f"""* characterisation trim {title} {corner.name}
{corner.includes()}
.include {ROOT / 'channel/bench.param'}
.include {ROOT / 'channel/quad_clock.sp'}
{MUX_INPUT}

* supplies
Vdd       vdd   0 {{vdd}}
Vq        vddq  0 {{vddq}}
Vpdlo     pd_lo 0 0
Vcal      cal   0 {{vdd}}
Ven       vref_en 0 {{vdd}}

* clocks through the slicer clock buffers
Xclk      i q ib qb 0 quad_clock
Xcbe      i  ck  vdd 0 clk_buf
Xcbo      ib ckb vdd 0 clk_buf
{clock_load('ck', LOAD_FINS)}
{clock_load('ckb', LOAD_FINS)}
Cw_ck     ck  0 {{cw_clock}}
Cw_ckb    ckb 0 {{cw_clock}}

* reference at its reset code, preamp in cal
{vref_instance()}
{vref_sources(VREF_RESET)}
Xpre      vddq vref cal sp sn 0 vdd 0 preamp {preamp_params(mismatch)}
Cw_sp     sp   0 {{cw_local}}
Cw_sn     sn   0 {{cw_local}}
Cw_vref   vref 0 {{cw_local}}

* threshold DACs, slicers and dfe_mux inputs
{chr(10).join(lines)}

{transient(step, stop, probes)}"""


def read_staircase(table, plan, vdd, name, warmup=TRIM_WARMUP, prefix=""):
    """(code, DAC level, previous decision, decision, time) at each judged edge."""
    t = table["time"]
    clock = table[f"v({prefix}ck)"] if name[0] == "e" else table[f"v({prefix}ckb)"]
    edges = crossings(t, clock, vdd / 2, "rise")
    expected = np.array(plan["edges"])
    level = table[f"v({prefix}tp_{name})"] - table[f"v({prefix}tn_{name})"]
    found = decision_times(t, table[f"v({prefix}xsl_{name}.sa_p)"], table[f"v({prefix}xsl_{name}.sa_n)"],
                           [e for e in edges if e < t[-1] - 0.55 * PERIOD], vdd)
    rows, previous = [], None
    changes = list(plan["changes"]) + [np.inf]
    for edge, (decision, when) in zip(edges, found):
        n = int(np.argmin(np.abs(expected - edge)))
        if abs(expected[n] - edge) > PERIOD / 4:
            raise MeasureError(f"slicer {name}: clock edge at {edge * 1e12:.1f} ps is off the schedule")
        if n >= warmup:
            j = n - warmup
            if not changes[j] + PIN_EDGE < edge < changes[j + 1] - PIN_EDGE:
                raise MeasureError(f"slicer {name}: a DAC change falls on its clock edge")
            probe = float(sample(t, level, [edge - PROBE_LEAD])[0])
            rows.append((plan["codes"][j], probe, previous, decision, when))
        previous = decision
    if len(rows) < len(plan["codes"]):
        raise MeasureError(f"slicer {name}: {len(rows)} judged edges for {len(plan['codes'])} codes")
    return rows


def aperture_schedule(delay, balance, balance_b, code_a, code_b):
    """Cycles of the aperture deck and their expected clock edges.

    Each cycle is a dict of its DC level, pulse instant after the edge (or
    None), DAC code and role: reset, calibration, baseline or pulse. Every
    measured cycle follows a reset well below the balance, so each of its
    decisions is taken after a 0.
    """
    cycles = []

    def add(level, code, role, tau=None):
        cycles.append({"level": level, "tau": tau, "code": code, "role": role})

    def measure(level, code, role, tau=None):
        add((balance if code == code_a else balance_b) + APERTURE_RESET, code, "reset")
        add(level, code, role, tau)

    for _ in range(2):
        add(balance + APERTURE_RESET, code_a, "warmup")
    biased = balance - APERTURE_BIAS
    measure(biased, code_a, "baseline")
    for offset in APERTURE_CAL * np.arange(-APERTURE_CAL_N, APERTURE_CAL_N + 1):
        measure(balance + offset, code_a, "calibration")
    for tau in APERTURE_TAUS:
        measure(biased, code_a, "pulse", float(tau))
    measure(biased, code_a, "baseline")
    for _ in range(DAC_SETTLE_CYCLES):
        add(balance_b + APERTURE_RESET, code_b, "warmup")
    for offset in APERTURE_CAL_B * np.arange(-APERTURE_CAL_NB, APERTURE_CAL_NB + 1):
        measure(balance_b + offset, code_b, "calibration")
    edges = [I_RISE + delay + n * PERIOD for n in range(len(cycles))]
    return cycles, edges


def balance_schedule(delay, centre, code):
    """Cycles of an input staircase round a predicted balance, each after a reset.

    Without the resets a decision of 1 moved the next balance by several
    millivolts at tt, so the levels would read 1 and 0 in turn.
    """
    reset = {"level": centre + APERTURE_RESET - BALANCE_SPAN, "tau": None, "code": code, "role": "reset"}
    cycles = [dict(reset, role="warmup")] * 2
    for level in centre + np.arange(-BALANCE_SPAN, BALANCE_SPAN + 1e-9, BALANCE_STEP):
        cycles += [reset, {"level": float(level), "tau": None, "code": code, "role": "calibration"}]
    return cycles, [I_RISE + delay + n * PERIOD for n in range(len(cycles))]


def aperture_deck(corner, mismatch, cycles, edges, common):
    """The eh slicer driven at its input through the bench source resistance.

    The DC difference changes in precharge; a 2 ps triangle of APERTURE_PULSE
    rides on it where a cycle asks for one.
    """
    halves = {"p": 1.0, "n": -1.0}
    sources = []
    for side, sign in halves.items():
        points = [(0.0, common + sign * cycles[0]["level"] / 2)]
        for n in range(1, len(cycles)):
            change = edges[n - 1] + DAC_CHANGE_AFTER
            before, after = cycles[n - 1]["level"], cycles[n]["level"]
            points += [(change - PIN_EDGE / 2, common + sign * before / 2),
                       (change + PIN_EDGE / 2, common + sign * after / 2)]
            tau = cycles[n]["tau"]
            if tau is not None:
                centre = edges[n] + tau
                level = common + sign * after / 2
                points += [(centre - 1e-12, level), (centre, level + sign * APERTURE_PULSE / 2),
                           (centre + 1e-12, level)]
        points.sort()
        body = " ".join(f"{t:.9e} {v:.9e}" for t, v in points)
        sources.append(f"Vin_{side} in_{side} 0 PWL({body})\nRin_{side} in_{side} s{side} {APERTURE_SOURCE_R}")
    codes = [c["code"] for c in cycles]
    steps, changes = [dac_bits(codes[0])], [0.0]
    for n in range(1, len(cycles)):
        if codes[n] != codes[n - 1]:
            steps.append(dac_bits(codes[n]))
            changes.append(edges[n - 1] + DAC_CHANGE_AFTER)
    stop = edges[-1] + 0.6 * PERIOD
    probes = ["v(ck)", "v(sp)", "v(sn)", "v(xsl_eh.sa_p)", "v(xsl_eh.sa_n)", "v(tp)", "v(tn)"]
    return f"""* characterisation aperture {corner.name}
{corner.includes()}
.include {ROOT / 'channel/bench.param'}
.include {ROOT / 'channel/quad_clock.sp'}
{MUX_INPUT}

* supplies
Vdd       vdd  0 {{vdd}}

* clocks through the slicer clock buffers, the even net's other gates as a load
Xclk      i q ib qb 0 quad_clock
Xcbe      i  ck  vdd 0 clk_buf
Xcbo      ib ckb vdd 0 clk_buf
{clock_load('ck', LOAD_FINS + 16)}
{clock_load('ckb', LOAD_FINS + 32)}
Cw_ck     ck  0 {{cw_clock}}
Cw_ckb    ckb 0 {{cw_clock}}

* slicer input
{chr(10).join(sources)}
Cw_sp     sp 0 {{cw_local}}
Cw_sn     sn 0 {{cw_local}}

* eh slicer with its DAC
Xdac_eh   {' '.join(dac_nodes('d'))} tp tn vdd 0 thresh_dac
{bus_pwl(dac_nodes('d'), steps, changes, corner.vdd)}
Xsl_eh    sp sn tp tn ck even_hi qb 0 vdd 0 slicer {slicer_params('eh', mismatch)}
Xmi_eh    even_hi ck ckb vdd 0 mux_input

{transient(APERTURE_STEP, stop, probes)}"""


# ------------------------------------------------------------------------------
# Decks: preamp, reference, pad and DAC
# ------------------------------------------------------------------------------

def _alter_vref(corner, code):
    return [f"alter v{pin} dc = {level * corner.vdd:.6g}" for pin, level in zip(VREF_PINS, vref_levels(code))]


def preamp_dc_deck(corner, mismatch):
    """Gain at eight VREF codes with the pad at VREF, and the clip sweep at reset."""
    lines = []
    for index, code in enumerate(GAIN_CODES):
        lines += _alter_vref(corner, code)
        lines += ["op", f"let pre_vref_{index} = v(vref)", f"print pre_vref_{index}",
                  f"alter vpad dc = $&pre_vref_{index}", "tf v(sp,sn) vpad",
                  f"let pre_gain_{index} = transfer_function", f"print pre_gain_{index}"]
    lines += _alter_vref(corner, VREF_RESET)
    lines += ["op", "let clip_vref = v(vref)", "print clip_vref",
              f"let lo = clip_vref - {CLIP_SPAN}", f"let hi = clip_vref + {CLIP_SPAN}",
              f"dc vpad $&lo $&hi {CLIP_STEP}", "let y = v(sp) - v(sn)", "wrdata clip.txt v(pad) y"]
    return f"""* characterisation preamp DC {corner.name}
{corner.includes()}

Vdd       vdd      0 {{vdd}}
Vq        vddq     0 {{vddq}}
Ven       vref_en  0 {{vdd}}
Vcal      cal      0 0
{vref_instance()}
{vref_sources(VREF_RESET)}
Vpad      pad 0 {{0.7*vddq}}
Xpre      pad vref cal sp sn 0 vdd 0 preamp {preamp_params(mismatch)}

{control(lines, "")}"""


def front_end(mismatch):
    """Pad, termination, reference, preamp and the lane's four slicers and DACs.

    The slicer clocks are held, ck low and ckb high, so two slicers sit in
    each phase as they do through a cycle.
    """
    lines = []
    for name in SLICERS:
        clock = "0" if name[0] == "e" else "ckb_hi"
        lines += [f"Xdac_{name} 0 0 0 0 0 0 0 0 tp_{name} tn_{name} vdd 0 thresh_dac",
                  f"Xsl_{name} sp sn tp_{name} tn_{name} {clock} q_{name} qb_{name} 0 vdd 0 slicer "
                  f"{slicer_params(name, mismatch)}"]
    return f"""Vdd       vdd      0 {{vdd}}
Vckb      ckb_hi   0 {{vdd}}
Vq        vddq     0 {{vddq}}
Ven       vref_en  0 {{vdd}}
Vcal      cal      0 0
Vtn       term_en_n 0 0
Xpad      pad 0 pad_esd
Xterm     pad term_en_n vddq rx_term
{vref_instance()}
{vref_sources(VREF_RESET)}
Xpre      pad vref cal sp sn 0 vdd 0 preamp {preamp_params(mismatch)}
{chr(10).join(lines)}
Cw_sp     sp   0 {{cw_local}}
Cw_sn     sn   0 {{cw_local}}
Cw_vref   vref 0 {{cw_local}}"""


def ac_deck(corner, mismatch):
    """Pad to (sp - sn) and the pad's admittance, with the pad at VREF."""
    lines = ["op", "let vr = v(vref)", "alter vpad dc = $&vr", "op",
             "let ac_sp = v(sp)", "let ac_sn = v(sn)", "let ac_vref = v(vref)",
             "print ac_sp", "print ac_sn", "print ac_vref",
             f"ac dec {AC_PER_DECADE} {AC_START:.6g} {AC_STOP:.6g}",
             "let hr = real(v(sp) - v(sn))", "let hi = imag(v(sp) - v(sn))",
             "let yr = real(-i(vpad))", "let yi = imag(-i(vpad))", "wrdata ac.txt hr hi yr yi"]
    return f"""* characterisation preamp AC {corner.name}
{corner.includes()}

{front_end(mismatch)}
Vpad      pad 0 dc {{0.7*vddq}} ac 1

{control(lines)}"""


def noise_deck(corner, mismatch):
    """Noise at (sp - sn) with the pad driven through the DRAM's 40 ohm.

    It holds the thermal and flicker noise of the termination, the source
    resistance, the VREF divider and the preamp, with the static slicers and
    DACs on its output. The slicers' own noise while they decide is not in it,
    because .noise sees only the held operating point. The deck runs without
    KLU, which breaks .noise.
    """
    lines = ["op", "let vr = v(vref)", "alter vsrc dc = $&vr", "op",
             f"noise v(sp,sn) vsrc dec 20 {AC_START:.6g} {AC_STOP:.6g}",
             "let noise_total = onoise_total", "print noise_total"]
    return f"""* characterisation noise {corner.name}
{corner.includes()}

{front_end(mismatch)}
Vsrc      src 0 dc {{0.7*vddq}} ac 1
Rsrc      src pad {NOISE_SOURCE_R}

{control(lines)}"""


def vref_deck(corner, mismatch):
    """VREF at every code and its output resistance at every other code, the preamp's gate on it.

    The output resistance only picks the code whose step is timed, and it
    moves little from one code to the next. Each operating point converges by
    source stepping with gmin stepping off; gmin stepping took 3 to 4 times
    as long for the same values, and run_with_retries falls back to it.

    A tf solves its own operating point and leaves it in the circuit, so an
    even code after the first is read across the probe source (@iprobe[v])
    without an op of its own. The first code keeps its op, because the
    deck's first analysis alone gave a different last digit of rout_0.
    """
    lines = []
    for code in range(VREF_CODES):
        lines += _alter_vref(corner, code)
        if code % 2 == 0 and code > 0:
            lines += ["tf v(vref) iprobe", f"let vref_{code} = @iprobe[v]", f"print vref_{code}"]
        else:
            lines += ["op", f"let vref_{code} = v(vref)", f"print vref_{code}"]
            if code % 2 == 0:
                lines += ["tf v(vref) iprobe"]
        if code % 2 == 0:
            lines += [f"let rout_{code} = transfer_function", f"print rout_{code}"]
    return f"""* characterisation VREF table {corner.name}
{corner.includes()}

Vdd       vdd      0 {{vdd}}
Vq        vddq     0 {{vddq}}
Ven       vref_en  0 {{vdd}}
Vcal      cal      0 0
{vref_instance()}
{vref_sources(VREF_RESET)}
Iprobe    0 vref dc 0
Vpad      pad 0 {{0.7*vddq}}
Xpre      pad vref cal sp sn 0 vdd 0 preamp {preamp_params(mismatch)}
Cw_vref   vref 0 {{cw_local}}

{control(lines, f".options noopiter {SOURCE_STEPPING}")}"""


def vref_step_deck(corner, mismatch, code):
    """One-code step into `code` from its neighbour, the preamp's gate on VREF."""
    start = code - 1 if code > 0 else 1
    pins = bus_pwl(VREF_PINS, [vref_levels(start), vref_levels(code)], [0.0, VREF_STEP_AT], corner.vdd)
    return f"""* characterisation VREF step {start} to {code} {corner.name}
{corner.includes()}

Vdd       vdd      0 {{vdd}}
Vq        vddq     0 {{vddq}}
Ven       vref_en  0 {{vdd}}
Vcal      cal      0 0
{vref_instance()}
{pins}
Vpad      pad 0 {{0.7*vddq}}
Xpre      pad vref cal sp sn 0 vdd 0 preamp {preamp_params(mismatch)}
Cw_vref   vref 0 {{cw_local}}

{saved(["v(vref)"])}
{control([f"tran 2p {VREF_STEP_STOP:.6e} 0 10p", "wrdata step.txt v(vref)"])}"""


def term_deck(corner):
    """DRAM driver low through the long channel into the terminated pad."""
    return f"""* characterisation termination {corner.name}
{corner.includes()}
.include {ROOT / 'channel/channel.inc'}

Vq        vddq 0 {{vddq}}
Vterm     vddq_term 0 {{vddq}}
Vdata     data 0 0
Xdram     data dram 0 dram_driver
Xch       dram ctrl agg1_dram agg1_ctrl agg2_dram agg2_ctrl 0 long
Va1       a1 0 0
Va2       a2 0 0
Xa1       a1 agg1_dram 0 aggressor_driver
Xa2       a2 agg2_dram 0 aggressor_driver
Xa1rx     agg1_ctrl vddq 0 aggressor_rx
Xa2rx     agg2_ctrl vddq 0 aggressor_rx
Xpad      ctrl 0 pad_esd
Ven       term_en_n 0 0
Xterm     ctrl term_en_n vddq_term rx_term

{control(["op", "let pad_low = v(ctrl)", "let term_current = -i(vterm)",
          "print pad_low", "print term_current"])}"""


def dac_deck(corner):
    """Settled differential output of a threshold DAC at every code."""
    lines = []
    for code in DAC_CODES:
        lines += [f"alter vd{bit} dc = {level * corner.vdd:.6g}"
                  for bit, level in zip(range(7, -1, -1), dac_bits(code))]
        name = f"dac_{code}" if code >= 0 else f"dac_m{-code}"
        lines += ["op", f"let {name} = v(tp) - v(tn)", f"print {name}"]
    sources = "\n".join(f"Vd{bit} d{bit} 0 0" for bit in range(7, -1, -1))
    return f"""* characterisation DAC table {corner.name}
{corner.includes()}

Vdd       vdd      0 {{vdd}}
{sources}
Xdac      {' '.join(dac_nodes('d'))} tp tn vdd 0 thresh_dac
Cw_tp     tp 0 {{cw_local}}
Cw_tn     tn 0 {{cw_local}}

{control(lines)}"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def check_netlist(corner, slice_file=ROOT / "blocks/top/rx_slice.sp"):
    """Every leaf in the netlist, vref_div and rx_slice with their code pins."""
    text = corner.netlist.read_text().lower()
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0] == ".subckt":
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    missing = [cell for cell in CELLS if cell not in ports]
    if missing:
        raise SimulationError("netlist lacks " + " ".join(missing))
    if ports["vref_div"] != VREF_PORTS.split():
        raise SimulationError(f"vref_div has ports '{' '.join(ports['vref_div'])}', "
                              f"the characterisation needs '{VREF_PORTS}'")
    slice_text = Path(slice_file).read_text().lower()
    header = slice_text[slice_text.index(".subckt rx_slice"):].split("\n\n")[0]
    words = header.replace("+", " ").split()
    at = words.index("vref_en") if "vref_en" in words else -1
    if at < 0 or tuple(words[at:at + len(SLICE_CODE_PINS)]) != SLICE_CODE_PINS:
        raise SimulationError("rx_slice lacks the VREF code pins vr5 to vr0 after vref_en")


def launch(name, text, folder):
    """One ngspice run in folder/name, unchecked; returns (log, folder, CPU seconds, exit code).

    The CPU time is the run's own, taken from wait4, so decks that run side
    by side are still told apart.
    """
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(spice.SPICEINIT)
    (work / "deck.sp").write_text(text)
    with open(work / "run.log", "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    log = (work / "run.log").read_text(errors="replace")
    return log, work, usage.ru_utime + usage.ru_stime, os.waitstatus_to_exitcode(status)


def run_deck(name, text, folder):
    """One ngspice run in folder/name with the checks of spice.run; returns (log, folder, CPU seconds)."""
    log, work, cpu, code = launch(name, text, folder)
    spice.check_log(name, log, code)
    return log, work, cpu


def gmin_stepping_only(text):
    """A shunted deck whose operating point stops after gmin stepping."""
    changed = text.replace("rshunt=1e12", f"rshunt=1e12 {NO_SOURCE_STEPPING}", 1)
    changed = changed.replace("set noaskquit\n", f"set noaskquit\n{NO_TRANSIENT_START}\n", 1)
    if changed.count(NO_SOURCE_STEPPING) != 1 or changed.count(NO_TRANSIENT_START) != 1:
        raise SimulationError("a shunted deck without its options or control block")
    return changed


def retry_variants(text):
    """The deck and the variants to try if it fails: the lane's for a shunted
    deck, gmin stepping for one that steps its sources, else none.

    The first attempt of a shunted deck goes no further than gmin stepping,
    and a variant that repeats an earlier one is left out. In the model bench
    at tt, ss and ff every first attempt converged by gmin stepping or failed
    in every later stage as well. The fine trims' failure at tt took 40 CPU s
    before the next variant, and now takes about 20.
    """
    if "rshunt=1e12" in text:
        variants = []
        for variant in op_variants(text):
            if variant.rstrip() not in [v.rstrip() for v in variants]:
                variants.append(variant)
        if len(variants) > 1:
            variants[0] = gmin_stepping_only(variants[0])
        return variants
    if SOURCE_STEPPING in text:
        return [text, text.replace(f" {SOURCE_STEPPING}", "")]
    return [text]


def run_with_retries(name, text, folder):
    """Runs a deck and, if it fails, its retry variants in turn.

    The CPU time returned includes the failed attempts.
    """
    variants = retry_variants(text)
    if len(variants) == 1:
        return run_deck(name, text, folder)
    failures, spent = [], 0.0
    for attempt, variant in enumerate(variants):
        log, work, cpu, code = launch(name if attempt == 0 else f"{name}_retry{attempt}", variant, folder)
        spent += cpu
        try:
            spice.check_log(work.name, log, code)
        except SimulationError as exc:
            failures.append(str(exc))
            continue
        if attempt:
            emit(f"char_{name}_op_retries", attempt)
        return log, work, spent
    raise SimulationError("; ".join(failures))


def run_batch(corner, folder, decks, cpu):
    """Runs (name, deck) pairs side by side; any failure raises."""
    with ThreadPoolExecutor(max_workers=max(1, corner.jobs)) as pool:
        futures = {name: pool.submit(run_with_retries, name, text, folder) for name, text in decks}
        results = {name: future.result() for name, future in futures.items()}
    for name, (_, _, seconds) in results.items():
        cpu[name] = seconds
    return {name: (log, work) for name, (log, work, _) in results.items()}


def logged(log, names):
    found = spice.values(log)
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"run printed no {' '.join(missing[:4])}")
    return [found[n] for n in names]


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def read_dac(log):
    names = [f"dac_{c}" if c >= 0 else f"dac_m{-c}" for c in DAC_CODES]
    return dict(zip(DAC_CODES, logged(log, names)))


def coarse_range(rows, dac_table, tau=DECISION_TAU_GUESS, half=FINE_HALF, margin=FINE_MARGIN):
    """Fine staircase codes over the bracket of a coarse staircase, and an estimate.

    The fine codes run over the whole bracket, `margin` codes beyond each of
    its levels, because the estimate can miss by several codes where tau
    differs from the guess (oh at ss, characterisation note 11). The estimate
    comes from the two levels either side of the balance by the ratio of their
    distances, exp((t0 - t1)/tau), from their decision times. A level left
    unresolved lies at the balance itself: it is the estimate, and the bracket
    runs between the resolved levels either side of it. A staircase that reads
    alike throughout gives `half` codes either side of the range end.
    """
    levels = np.array([r[1] for r in rows])
    decisions = np.array([r[3] for r in rows])
    times = np.array([r[4] for r in rows], dtype=float)
    unresolved = decisions < 0
    if np.count_nonzero(unresolved) > 1:
        raise MeasureError("more than one coarse staircase decision did not resolve")
    if np.any(unresolved):
        tie = float(levels[unresolved][0])
        resolved = ~unresolved
        below = levels[resolved & (levels < tie)]
        above = levels[resolved & (levels > tie)]
        if below.size == 0 or above.size == 0:
            raise MeasureError("a coarse staircase decision at an end of the range did not resolve")
        if not (np.all(decisions[resolved & (levels < tie)] == 1)
                and np.all(decisions[resolved & (levels > tie)] == 0)):
            raise MeasureError("coarse decisions on either side of an unresolved one do not bracket it")
        return _bracket_codes(below.max(), above.min(), dac_table, margin), tie
    if np.all(decisions == 1):
        return list(range(127 - 2 * half, 128)), dac_table[127]
    if np.all(decisions == 0):
        return list(range(-128, -127 + 2 * half)), dac_table[-128]
    low, high, mixed = _monotone_decisions(levels, decisions, 1)
    if mixed:
        guess = (low + high) / 2
    else:
        ratio = np.exp((times[levels == high][0] - times[levels == low][0]) / tau)
        guess = (low + ratio * high) / (1 + ratio)
    return _bracket_codes(low, high, dac_table, margin), float(guess)


def _bracket_codes(low, high, dac_table, margin):
    """DAC codes from the level low to the level high, margin codes beyond each."""
    bounds = sorted((code_of_level(low, dac_table), code_of_level(high, dac_table)))
    first = max(int(np.floor(bounds[0])) - margin, -128)
    last = min(int(np.ceil(bounds[1])) + margin, 127)
    return list(range(first, last + 1))


def fine_trim(rows, dac_table):
    """Null code of a fine staircase, with its fit."""
    timed = [r for r in rows if r[3] in (0, 1)]
    if len(timed) < len(rows) - 1:
        raise MeasureError("more than one decision of a fine staircase did not resolve")
    fit = tent_balance([r[1] for r in timed], [r[3] for r in timed], [r[4] for r in timed])
    return code_of_level(fit["x0"], dac_table), fit


def low_time(table, node, vdd):
    """Mean time a clock spends below vdd/2 in a cycle."""
    t = table["time"]
    rises = crossings(t, table[node], vdd / 2, "rise")
    falls = crossings(t, table[node], vdd / 2, "fall")
    high = [falls[falls > r][0] - r for r in rises if np.any(falls > r)]
    if not high:
        raise MeasureError(f"{node} has no full high phase")
    return PERIOD - float(np.mean(high))


def clock_delay(table, vdd, node="v(ck)"):
    """Mean delay of the rising clock edges after the I edges that start them."""
    edges = crossings(table["time"], table[node], vdd / 2, "rise")
    return float(np.mean(np.mod(edges - I_RISE, PERIOD)))


def aperture_decisions(table, edges, vdd):
    """(measured edge, decision, time) of the aperture deck's slicer at each expected edge."""
    t = table["time"]
    measured = crossings(t, table["v(ck)"], vdd / 2, "rise")
    matched = []
    for expected in edges:
        near = measured[np.abs(measured - expected) < PERIOD / 4]
        if near.size != 1:
            raise MeasureError(f"{near.size} clock edges near {expected * 1e12:.1f} ps")
        matched.append(float(near[0]))
    found = decision_times(t, table["v(xsl_eh.sa_p)"], table["v(xsl_eh.sa_n)"], matched, vdd)
    return [(edge, decision, when) for edge, (decision, when) in zip(matched, found)]


def input_balance(cycles, found, code, window=TENT_WINDOW):
    """Fit of the input balance from the calibration cycles at one DAC code.

    Input levels are turned into thresholds, which decide 1 below the balance.
    Every reset before them must have decided 0.
    """
    for n, (cycle, (_, decision, _)) in enumerate(zip(cycles, found)):
        if cycle["role"] == "reset" and decision != 0:
            raise MeasureError(f"reset cycle {n} decided {decision}, not 0")
    rows = [(c["level"], f) for c, f in zip(cycles, found)
            if c["role"] == "calibration" and c["code"] == code and f[1] in (0, 1)]
    return tent_balance([-level for level, _ in rows], [f[1] for _, f in rows], [f[2] for _, f in rows], window)


def any_side_balance(cycles, found, code, window=TENT_WINDOW, reach=BALANCE_SPAN):
    """input_balance, or the balance beyond the calibration levels when every
    one of them decided alike; the latter is printed as a flag."""
    try:
        return input_balance(cycles, found, code, window)
    except MeasureError:
        rows = [(c["level"], f) for c, f in zip(cycles, found)
                if c["role"] == "calibration" and c["code"] == code and f[1] in (0, 1)]
        emit(f"char_slicer_balance_beyond_levels_{code}", 1)
        return one_sided_balance([-level for level, _ in rows], [f[1] for _, f in rows],
                                 [f[2] for _, f in rows], reach)


def read_aperture(table, cycles, edges, vdd):
    """Balance at each DAC code, and the pulse sensitivity at the first.

    Returns the fits by code, (instant after the measured edge, shift of the
    balance) for each pulse less the mean shift of the baseline cycles, and
    that mean shift.
    """
    return aperture_from_decisions(cycles, edges, aperture_decisions(table, edges, vdd))


def aperture_from_decisions(cycles, edges, found):
    """read_aperture's work on (measured edge, decision, time) for each cycle."""
    fits = {code: any_side_balance(cycles, found, code) for code in dict.fromkeys(c["code"] for c in cycles)}
    fit = fits[cycles[0]["code"]]

    # a decision still open when the clock falls was taken at the balance itself
    def shift(cycle, result):
        level = fit["x0"] if result[1] == -1 else equivalent_level(result[1], result[2], fit)
        return -level - cycle["level"]

    baseline = [shift(c, f) for c, f in zip(cycles, found) if c["role"] == "baseline"]
    pulses = [(edges[n] + c["tau"] - f[0], shift(c, f))
              for n, (c, f) in enumerate(zip(cycles, found)) if c["role"] == "pulse"]
    base = float(np.mean(baseline))
    return fits, [(tau, value - base) for tau, value in pulses], base


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def characterise(corner, folder=None):
    """Every parameter of the model at this corner, from transistor runs.

    Prints each figure with a char_ prefix and returns the complete dict. A
    failed run or an implausible figure raises SimulationError.
    """
    start = cpu_seconds()
    check_netlist(corner)
    folder = Path(folder or corner.dir / "char")
    mismatch = draw_mismatch()
    values = {"vdd": corner.vdd, "vddq": corner.vddq, "temp": corner.temp}
    cpu = {}

    # first batch: everything that needs no other result
    sweep_text, expected, changes = sweep_deck(corner, mismatch)
    coarse_plan, coarse_stop = staircase_schedule({n: TRIM_COARSE for n in SLICERS}, CLOCK_DELAY_GUESS)
    zq_dvt = zq_decks.draw_mismatch()
    zq_levels = {swap: (zq_dvt if swap else -zq_dvt) + np.arange(-ZQ_SPAN, ZQ_SPAN + 1e-9, ZQ_LEVEL_STEP)
                 for swap in (0, 1)}
    decks = [("rx_sweep", sweep_text),
             ("trim_coarse", trim_deck(corner, mismatch, coarse_plan, coarse_stop, TRIM_STEP_COARSE, "coarse")),
             ("zq_sweep", zq_decks.sweep_deck(corner).replace("\n.control\n", "\n.options noopiter\n.control\n", 1))]
    for swap in (0, 1):
        stairs = [zq_levels[swap][0]] * zq_decks.WARMUP + list(zq_levels[swap])
        title = "swapped" if swap else "straight"
        decks.append((f"zq_{title}", zq_decks.offset_deck(corner, title, zq_dvt, swap, stairs)))
    decks += [("vref", vref_deck(corner, mismatch)), ("preamp_dc", preamp_dc_deck(corner, mismatch)),
              ("ac", ac_deck(corner, mismatch)), ("noise", noise_deck(corner, mismatch)),
              ("term", term_deck(corner)), ("dac", dac_deck(corner))]
    first = run_batch(corner, folder, decks, cpu)

    # DAC, reference and preamp
    dac_table = read_dac(first["dac"][0])
    dac_codes = np.array(list(dac_table))
    dac_slope = float(np.polyfit(dac_codes, [dac_table[c] for c in dac_codes], 1)[0])
    emit("char_dac_output_lsb", dac_slope)

    vref = logged(first["vref"][0], [f"vref_{c}" for c in range(VREF_CODES)])
    rout = logged(first["vref"][0], [f"rout_{c}" for c in range(0, VREF_CODES, 2)])
    if np.any(np.diff(vref) <= 0):
        raise MeasureError("VREF does not rise with its code")
    for code, level in enumerate(vref):
        values[f"vref_{code}"] = within(f"vref_{code}", level, 0.4 * corner.vddq, corner.vddq)
    slow, slow_r = slowest_code(rout)
    slow *= 2
    emit("char_vref_slowest_code", slow)
    emit("char_vref_rout_max", slow_r)

    log = first["preamp_dc"][0]
    for index, code in enumerate(GAIN_CODES):
        level, gain = logged(log, [f"pre_vref_{index}", f"pre_gain_{index}"])
        if abs(level - vref[code]) > 1e-4:
            raise MeasureError(f"preamp deck VREF {level:.4f} V differs from the table at code {code}")
        values[f"pre_vref_{index}"] = level
        values[f"pre_gain_{index}"] = within(f"pre_gain_{index}", gain, *RANGES["pre_gain"])
    # the transfer saturates unevenly (about -0.31 V and +0.23 V at tt), so the
    # symmetric fit takes only the pad's own swing, from its low level to VDDQ
    pad_low, term_current = logged(first["term"][0], ["pad_low", "term_current"])
    clip_vref, = logged(log, ["clip_vref"])
    clip = spice.read_table(first["preamp_dc"][1] / "clip.txt")
    swing = next(iter(clip.values())) - clip_vref
    inside = (swing >= pad_low - clip_vref) & (swing <= corner.vddq - clip_vref)
    clip_value, clip_gain, clip_offset, clip_rms = clip_fit(swing[inside], clip["y"][inside])
    emit("char_pre_out_at_pad_low", float(np.interp(pad_low - clip_vref, swing, clip["y"])))
    emit("char_pre_out_at_vddq", float(np.interp(corner.vddq - clip_vref, swing, clip["y"])))
    values["pre_clip"] = within("pre_clip", clip_value, *RANGES["pre_clip"])
    emit("char_pre_clip_fit_gain", clip_gain)
    emit("char_pre_clip_fit_offset", clip_offset)
    emit("char_pre_clip_fit_rms", clip_rms)

    ac = spice.read_table(first["ac"][1] / "ac.txt")
    freq = ac["frequency"]
    points, magnitude, phase = ac_points(freq, ac["hr"] + 1j * ac["hi"])
    reset_gain = values[f"pre_gain_{GAIN_CODES.index(VREF_RESET)}"]
    if abs(magnitude[0] / reset_gain - 1) > 0.1:
        raise MeasureError(f"AC gain {magnitude[0]:.3f} at {points[0]:.3g} Hz disagrees with the DC gain "
                           f"{reset_gain:.3f}")
    for k in range(AC_POINTS):
        values[f"pre_ac_f_{k}"] = points[k]
        values[f"pre_ac_mag_{k}"] = magnitude[k]
        values[f"pre_ac_ph_{k}"] = phase[k]
    values["pad_c"] = within("pad_c", admittance_capacitance(freq, ac["yr"] + 1j * ac["yi"]), *RANGES["pad_c"])
    common = float(np.mean(logged(first["ac"][0], ["ac_sp", "ac_sn"])))
    emit("char_pre_common_mode", common)

    noise, = logged(first["noise"][0], ["noise_total"])
    values["noise_rms"] = within("noise_rms", noise, *RANGES["noise_rms"])
    if not term_current > 0:
        raise MeasureError("no current through the termination")
    values["term_r"] = within("term_r", (corner.vddq - pad_low) / term_current, *RANGES["term_r"])
    emit("char_pad_low", pad_low)

    # ZQ
    zq, driver, _ = zq_decks.sweep_tables(corner, first["zq_sweep"][0])
    if np.any(np.diff(zq) > 0):
        raise MeasureError("replica zq voltage rises with the leg code")
    thresholds = {swap: zq_decks.read_threshold(corner, first[f"zq_{'swapped' if swap else 'straight'}"][1],
                                                zq_levels[swap], swap) for swap in (0, 1)}
    values["zq_offset"] = within("zq_offset", thresholds[0], *RANGES["zq_offset"])
    emit("char_zq_offset_swapped", thresholds[1])
    emit("char_zq_dvt", zq_dvt)
    for code in range(zq_decks.CODES):
        values[f"zq_v_{code}"] = zq[code]
        values[f"drv_ohm_{code}"] = driver[code]

    # mixer sweep
    sweep = mixer_decks.Sweep(first["rx_sweep"][1], expected, changes, corner.vdd)
    sweep_phase = sweep_table(sweep.phase, sweep_codes())
    emit("char_sweep_swing_min", sweep.swing_min)

    # coarse trims
    coarse = spice.read_table(first["trim_coarse"][1] / "waves.txt")
    fine_stairs, guesses = {}, {}
    for name in SLICERS:
        rows = read_staircase(coarse, coarse_plan[name], corner.vdd, name)
        fine_stairs[name], guesses[name] = coarse_range(rows, dac_table)
        emit(f"char_trim_{name}_fine_first", fine_stairs[name][0])
    delay = clock_delay(coarse, corner.vdd)
    emit("char_trim_clock_delay", delay)

    # second batch: fine trims, the VREF step and the slicer's balance for the
    # aperture, with its DAC at the coarse trim and its input from the bench source
    code_a = int(np.clip(round(code_of_level(guesses["eh"], dac_table)), fine_stairs["eh"][0],
                         fine_stairs["eh"][-1]))
    code_b = code_a + DAC_LSB_CODES if code_a + DAC_LSB_CODES <= 127 else code_a - DAC_LSB_CODES
    predicted = float(np.mean(coarse["v(sp)"] - coarse["v(sn)"])) - (guesses["eh"] - dac_table[code_a])
    balance_cycles, balance_edges = balance_schedule(delay, predicted, code_a)
    fine_plan, fine_stop = staircase_schedule(fine_stairs, CLOCK_DELAY_GUESS)
    second = run_batch(corner, folder, [
        ("trim_fine", trim_deck(corner, mismatch, fine_plan, fine_stop, TRIM_STEP_FINE, "fine")),
        ("balance", aperture_deck(corner, mismatch, balance_cycles, balance_edges, common)),
        ("vref_step", vref_step_deck(corner, mismatch, slow))], cpu)

    step = spice.read_table(second["vref_step"][1] / "step.txt")
    values["vref_tau"] = within("vref_tau", settling_tau(step["time"], step["v(vref)"], VREF_STEP_AT + PIN_EDGE),
                                *RANGES["vref_tau"])

    fine = spice.read_table(second["trim_fine"][1] / "waves.txt")
    for name in SLICERS:
        rows = read_staircase(fine, fine_plan[name], corner.vdd, name)
        code, fit = fine_trim(rows, dac_table)
        values[f"trim_{name}"] = within(f"trim_{name}", code, -128, 127)
        emit(f"char_trim_{name}_tau", fit["tau"])
        emit(f"char_trim_{name}_fit_rms", fit["rms"])
        emit(f"char_trim_{name}_mixed_levels", fit["mixed"])
    emit("char_pre_cal_offset", float(np.mean(fine["v(sp)"] - fine["v(sn)"])))

    found = aperture_decisions(spice.read_table(second["balance"][1] / "waves.txt"), balance_edges, corner.vdd)
    balance = -any_side_balance(balance_cycles, found, code_a, 2.5 * BALANCE_STEP)["x0"]
    emit("char_slicer_balance_predicted", predicted)

    # third batch: the receive slice's check of phase and trims, and the
    # aperture with the DAC step at the slicer input
    table = {code: float(sweep_phase[code]) for code in range(PHASE_CODES)}
    schedule = slice_schedule(table, {n: values[f"trim_{n}"] for n in SLICERS})
    balance_b = balance + dac_table[code_b] - dac_table[code_a]
    cycles, aperture_edges = aperture_schedule(delay, balance, balance_b, code_a, code_b)
    third = run_batch(corner, folder, [
        ("slice_check", slice_deck(corner, mismatch, schedule, sweep.settled)),
        ("aperture", aperture_deck(corner, mismatch, cycles, aperture_edges, common))], cpu)

    correction, slice_spacing = read_slice(spice.read_table(third["slice_check"][1] / "waves.txt"), schedule,
                                           table, corner.vdd,
                                           {node: low_time(fine, f"v({node})", corner.vdd) for node in ("ck", "ckb")})
    phase = sweep_phase + correction
    phase -= PERIOD * np.floor(phase[0] / PERIOD)
    for code in range(PHASE_CODES):
        values[f"rx_phase_{code}"] = float(phase[code])
    values["rx_spacing"] = within("rx_spacing", slice_spacing, *RANGES["rx_spacing"])
    emit("char_rx_phase_correction", correction)
    emit("char_rx_monotonic", int(np.all(np.diff(phase) > 0)))

    aperture = spice.read_table(third["aperture"][1] / "waves.txt")
    balances, pulses, base = read_aperture(aperture, cycles, aperture_edges, corner.vdd)
    emit("char_aperture_baseline", base)
    centre, width = centroid_width([p[0] for p in pulses], [p[1] for p in pulses])
    values["aperture"] = within("aperture", centre, *RANGES["aperture"])
    values["aperture_width"] = within("aperture_width", width, *RANGES["aperture_width"])
    emit("char_slicer_balance", -balances[code_a]["x0"])
    emit("char_slicer_tau", balances[code_a]["tau"])
    lsb = (-balances[code_b]["x0"] + balances[code_a]["x0"]) / (code_b - code_a)
    values["dac_lsb"] = within("dac_lsb", lsb, *RANGES["dac_lsb"])

    # figures
    for key in PARAM_KEYS:
        emit(f"char_{key}", values[key])
    for name, seconds in cpu.items():
        emit(f"char_cpu_s_{name}", seconds, "{:.1f}")
    used = cpu_seconds() - start
    emit("char_cpu_s", used, "{:.1f}")
    emit("char_cpu_min", used / 60, "{:.2f}")
    return values


def read_slice(table, schedule, phase_table, vdd, trim_low):
    """Phase correction of the sweep table, even-odd spacing and trim check, from the slice run.

    The measured cycles' ck rises, less the table at their codes, must agree
    within CHECK_SPREAD; their mean is the correction. The spacing is the mean
    over the cycles after settling whose code holds into the next cycle. A slicer whose clock
    stays low in the slice within CHECK_PRECHARGE of a period of its low time
    in the trim deck (trim_low, by clock) must decide as its DAC side says.
    Where the low times differ more, the slicer resets for another time than
    when it was trimmed and its decisions carry more of the one before, so it
    is printed as unjudged (-1) with both low times.
    """
    t = table["time"]
    ck = crossings(t, table["v(xrx.ck)"], vdd / 2, "rise")
    differences = []
    for n in schedule["measured"]:
        near = ck[np.abs(ck - schedule["edges"][n]) < PERIOD / 4]
        if near.size != 1:
            raise MeasureError(f"{near.size} ck edges near cycle {n} of the slice run")
        code = schedule["codes"][n]
        difference = wrapped_difference(near[0] - I_RISE, phase_table[code])
        emit(f"char_rx_check_{code}_ps", difference * 1e12)
        differences.append(difference)
    if max(differences) - min(differences) > CHECK_SPREAD:
        raise MeasureError("the sweep's phase table does not track ck in the receive slice "
                           f"(differences {[round(d * 1e12, 2) for d in differences]} ps)")
    first = schedule["edges"][CHECK_SETTLE]
    low = {}
    for node in ("ck", "ckb"):
        rises = crossings(t, table[f"v(xrx.{node})"], vdd / 2, "rise")
        falls = crossings(t, table[f"v(xrx.{node})"], vdd / 2, "fall")
        high = [falls[falls > r][0] - r for r in rises if r > first - PERIOD / 2 and np.any(falls > r)]
        low[node] = PERIOD - float(np.mean(high))
        emit(f"char_slice_{node}_low", low[node])
        emit(f"char_trim_{node}_low", trim_low[node])
    # a code change moves the ckb rise of the cycle before it
    codes = schedule["codes"]
    steady = []
    for n in range(CHECK_SETTLE, len(codes)):
        near = ck[np.abs(ck - schedule["edges"][n]) < PERIOD / 4]
        if near.size == 1 and (n == len(codes) - 1 or codes[n + 1] == codes[n]):
            steady.append(float(near[0]))
    even_odd = spacing(np.array(steady), crossings(t, table["v(xrx.ckb)"], vdd / 2, "rise"))
    emit("char_rx_spacing_min", even_odd[1])
    emit("char_rx_spacing_max", even_odd[2])
    ctrl = table[f"v({DCC_PATH}ctrl)"]
    emit("char_dcc_ctrl_drift", float(ctrl[-1] - sample(t, ctrl, [first])[0]))

    # A slicer whose clock in the slice is low for another time than in the trim
    # deck precharges differently, so its trim is not judged here; that is a
    # check not run, counted as such, never a figure of its own.
    not_run = 0
    for name in SLICERS:
        node = "ck" if name[0] == "e" else "ckb"
        if abs(low[node] - trim_low[node]) > CHECK_PRECHARGE * PERIOD:
            not_run += 1
            continue
        plan = schedule["plan"][name]
        clock = crossings(t, table[f"v(xrx.{node})"], vdd / 2, "rise")
        edges = []
        for n in plan["judged"]:
            near = clock[np.abs(clock - plan["edges"][n]) < PERIOD / 4]
            if near.size != 1:
                raise MeasureError(f"slicer {name}: no clock edge for check cycle {n}")
            edges.append(float(near[0]))
        found = decision_times(t, table[f"v(xrx.xsl_{name}.sa_p)"], table[f"v(xrx.xsl_{name}.sa_n)"], edges, vdd)
        for n, (decision, _) in zip(plan["judged"], found):
            if decision != schedule["expect"][n]:
                raise MeasureError(f"slicer {name}: DAC code {plan['codes'][n]} decides {decision} in the "
                                   "receive slice, against its trim")
        emit(f"char_trim_{name}_slice_check", len(edges))
    emit("char_trim_slice_checks_not_run", not_run)
    return float(np.mean(differences)), even_odd[0]
