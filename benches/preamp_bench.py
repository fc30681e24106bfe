# ------------------------------------------------------------------------------
# preamp_bench.py   preamp gain over the VREF range and VREF settling
# ------------------------------------------------------------------------------
"""vref_div feeds the preamp at every code, and the preamp drives four slicers
in precharge with their thresh_dacs at code 0. No mismatch is drawn, because
the figures here are systematic. The pad step runs through a 40 ohm driver
with 20 ps edges against rx_term and pad_esd, so the pad swings from
0.4 VDDQ to VDDQ at typical.
"""

import math
import re

import numpy as np

import spice
from measure import MeasureError
from spice import SimulationError, emit

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
CODE_BITS        = 6
CODES            = 64
RESET_CODE       = 27
LOW_END          = 0.55            # of VDDQ, code 0
HIGH_END         = 0.90            # of VDDQ, code 63

GAIN_CODES       = tuple(range(0, CODES, 7)) + (RESET_CODE,)
GAIN_SPAN        = 8e-3            # input sweep either side of the ideal VREF
GAIN_STEP        = 1e-3
GAIN_FIT         = 4e-3            # slope fitted either side of the balance

PIN_R            = 100             # code and clock pins
PAD_R            = 50              # terminated pad seen from the preamp
DRIVER_R         = 40
SOURCE_EDGE      = 20e-12          # 0 to 100 %

DWELL            = 3.2e-9          # a code in the staircase
LEVEL_WINDOW     = 0.5e-9          # level and current taken over this long
GUARD            = 50e-12          # window ends this long before the next code
TAU_DWELL        = 7e-9            # a code in the timed steps, seven tau at 1 ns
TAU_PICKS        = 3               # slowest staircase steps timed again
TAU_PRINT        = "25p"

PAD_LOW_UNTIL    = 0.6e-9
PAD_HIGH_UNTIL   = 1.6e-9
PAD_STOP         = 2.2e-9
STEP_WINDOW      = 0.2e-9          # settled output taken over this long
STEP_PRINT       = "2p"

AC_START         = 1e8
AC_STOP          = 1e11
AC_POINTS        = 40              # a decade

CELLS = ("vref_div", "preamp", "slicer", "thresh_dac", "pad_esd", "rx_term")


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def code_bits(code):
    """Pin levels of a VREF code, code5 first, as 0 and 1."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
        raise MeasureError(f"VREF code {code!r} outside 0 to {CODES - 1}")
    return tuple((int(code) >> bit) & 1 for bit in range(CODE_BITS - 1, -1, -1))


def ideal_vref(code, vddq):
    """The tap a code selects, in volts."""
    code_bits(code)
    return vddq * (LOW_END + code * (HIGH_END - LOW_END) / (CODES - 1))


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _series(x, y, name="waveform"):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise MeasureError(f"{name} missing or of unequal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name} holds NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} does not rise in its first column")
    return x, y


def balance_gain(inputs, output, fit=GAIN_FIT):
    """(input at which output crosses zero, slope there) of a DC sweep.

    The slope is a straight-line fit over the points within `fit` of the
    crossing. An output that falls as the input rises, or never crosses zero,
    raises.
    """
    inputs, output = _series(inputs, output, "gain sweep")
    rising = np.flatnonzero((output[:-1] < 0) & (output[1:] >= 0))
    if rising.size != 1:
        falling = np.flatnonzero((output[:-1] > 0) & (output[1:] <= 0))
        if falling.size and not rising.size:
            raise MeasureError("output falls as the input rises")
        raise MeasureError(f"output crosses zero upwards {rising.size} times, once expected")
    k = rising[0]
    x0 = inputs[k] - output[k] * (inputs[k + 1] - inputs[k]) / (output[k + 1] - output[k])
    near = np.abs(inputs - x0) <= fit
    if np.count_nonzero(near) < 5:
        raise MeasureError("fewer than 5 sweep points near the balance")
    slope = float(np.polyfit(inputs[near], output[near], 1)[0])
    return float(x0), slope


def largest_deviation_pct(gains, nominal):
    """Largest departure of any gain from nominal, in percent of nominal."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 1 or gains.size == 0 or not np.all(np.isfinite(gains)):
        raise MeasureError("gains missing or not finite")
    if not (np.isfinite(nominal) and nominal > 0):
        raise MeasureError(f"nominal gain {nominal!r} is not positive")
    return float(np.max(np.abs(gains / nominal - 1)) * 100)


def steps(levels):
    """(largest, smallest) step between neighbouring codes; a fall raises."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise MeasureError("VREF levels missing or not finite")
    diff = np.diff(levels)
    if np.any(diff <= 0):
        raise MeasureError(f"VREF falls from code {int(np.argmin(diff))} to the next")
    return float(diff.max()), float(diff.min())


def settling_tau(time, value, edge, end, window=LEVEL_WINDOW, moving=0.05):
    """Settling time constant of one step, from the code edge.

    The final level is the mean over the last `window` before `end`. The
    result is the last instant after the edge at which the error still exceeds
    1/e of the step, so a glitch or a second slow part counts against it.
    A level that still moves by more than `moving` of the step over the
    window raises, because a short dwell makes the figure read low. The
    staircase ranks its steps with moving set to None.
    """
    time, value = _series(time, value)
    if not (time[0] < edge < end - window and end <= time[-1] * (1 + 1e-9)):
        raise MeasureError("step window outside the waveform")
    before = time < edge
    start = float(value[before][-1])
    tail = (time >= end - window) & (time <= end - GUARD)
    final = float(value[tail].mean())
    step = final - start
    if abs(step) < 1e-4:
        raise MeasureError(f"step of {step * 1e3:.3f} mV is too small to time")
    if moving is not None and np.ptp(value[tail]) > moving * abs(step):
        raise MeasureError("level still moving at the end of the step")
    after = (time > edge) & (time <= end - GUARD)
    late = np.flatnonzero(np.abs(value[after] - final) > abs(step) / math.e)
    if late.size == 0:
        return 0.0
    return float(time[after][late[-1]] - edge)


def rise_time(time, value, start, stop, window=STEP_WINDOW):
    """10 to 90% time and swing of a rising step between start and stop."""
    time, value = _series(time, value)
    if not (time[0] <= start - window and stop <= time[-1]):
        raise MeasureError("step window outside the waveform")
    low = float(value[(time >= start - window) & (time < start)].mean())
    high = float(value[(time > stop - window) & (time <= stop)].mean())
    swing = high - low
    if swing <= 0:
        raise MeasureError("output does not rise with the pad")
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    marks = []
    for level in (low + 0.1 * swing, low + 0.9 * swing):
        hits = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
        if hits.size == 0:
            raise MeasureError("output never crosses a 10 or 90% level")
        k = hits[0]
        marks.append(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))
    return float(marks[1] - marks[0]), swing


def ac_figures(freq, magnitude):
    """(low-frequency gain, peak gain, peak frequency, -3 dB frequency)."""
    freq, magnitude = _series(freq, magnitude, "AC sweep")
    low = float(magnitude[0])
    if low <= 0:
        raise MeasureError("no gain at the lowest frequency")
    k = int(np.argmax(magnitude))
    below = np.flatnonzero(magnitude < low / math.sqrt(2))
    below = below[below > k]
    if below.size == 0:
        raise MeasureError("gain stays within 3 dB to the end of the sweep")
    j = below[0]
    # interpolate on log frequency between the points around the -3 dB level
    level = low / math.sqrt(2)
    lf = np.log10(freq[j - 1]) + (level - magnitude[j - 1]) * (
        np.log10(freq[j]) - np.log10(freq[j - 1])) / (magnitude[j] - magnitude[j - 1])
    return low, float(magnitude[k]), float(freq[k]), float(10 ** lf)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def code_sources(levels, vddq):
    """DC sources for the six code pins, through the pin resistance."""
    if len(levels) != CODE_BITS or any(b not in (0, 1) for b in levels):
        raise ValueError(f"six code levels of 0 or 1 needed, got {levels!r}")
    lines = []
    for bit, level in zip(range(CODE_BITS - 1, -1, -1), levels):
        lines.append(f"Vc{bit} c{bit}_s 0 {level * vddq:.6g}")
        lines.append(f"Rc{bit} c{bit}_s code{bit} {PIN_R}")
    return "\n".join(lines)


def code_pwl(codes, vddq, dwell):
    """PWL code pins holding codes[j] from j*dwell on, with real edges."""
    lines = []
    for bit in range(CODE_BITS - 1, -1, -1):
        levels = [((c >> bit) & 1) * vddq for c in codes]
        points = [(0.0, levels[0])]
        for j in range(1, len(codes)):
            t = j * dwell
            points += [(t - SOURCE_EDGE / 2, levels[j - 1]), (t + SOURCE_EDGE / 2, levels[j])]
        body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
        lines.append(f"Vc{bit} c{bit}_s 0 PWL({body})")
        lines.append(f"Rc{bit} c{bit}_s code{bit} {PIN_R}")
    return "\n".join(lines)


def receiver(corner, slicers=True):
    """vref_div, the preamp on its own supply, and its slicer load.

    The DC and VREF-step decks leave the slicers out. Their inputs are gates
    that draw no DC current and do not load vref, and their latches, which
    an operating point leaves balanced, cost each sweep seconds of stepping.
    """
    loads = []
    for name in ("eh", "el", "oh", "ol") if slicers else ():
        loads.append(f"Xdac_{name} 0 0 0 0 0 0 0 0 tp_{name} tn_{name} vdd 0 thresh_dac")
        loads.append(f"Xsl_{name} outp outn tp_{name} tn_{name} ck q_{name} qb_{name} 0 vdd 0 slicer")
    return f"""{corner.includes()}

* supplies, the preamp on its own
Vq vddq 0 {{vddq}}
Vdd vdd 0 {{vdd}}
Vpre vdd_pre 0 {{vdd}}

* reference
Ven en_s 0 {{vddq}}
Ren en_s en {PIN_R}
Xvref vref code5 code4 code3 code2 code1 code0 en vddq 0 vref_div

* preamp and four slicers in precharge
Xpre in vref 0 outp outn 0 vdd_pre 0 preamp
Vck ck_s 0 0
Rck ck_s ck {PIN_R}
{chr(10).join(loads)}
Cwp outp 0 {{1f*wire}}
Cwn outn 0 {{1f*wire}}
"""


def alter_code(code, vddq):
    return [f"alter vc{bit} dc={level * vddq:.6g}"
            for bit, level in zip(range(CODE_BITS - 1, -1, -1), code_bits(code))]


def gain_deck(corner, codes=GAIN_CODES):
    """DC sweep of the input around the ideal VREF of each code, one file a code."""
    lines = []
    for code in codes:
        lines += alter_code(code, corner.vddq)
        centre = ideal_vref(code, corner.vddq)
        lines.append(f"dc vin {centre - GAIN_SPAN:.6g} {centre + GAIN_SPAN:.6g} {GAIN_STEP:.6g}")
        lines.append(f"wrdata gain_{code:02d}.txt v(outp)-v(outn) v(vref) i(vpre)")
    return f"""* preamp bench gain {corner.name}
{receiver(corner, slicers=False)}
{code_sources(code_bits(codes[0]), corner.vddq)}
Vin in_s 0 {ideal_vref(codes[0], corner.vddq):.6g}
Rin in_s in {PAD_R}

.control
{chr(10).join(lines)}
echo end_of_run
.endc
.end
"""


def ac_deck(corner, balance):
    return f"""* preamp bench ac {corner.name}
{receiver(corner)}
{code_sources(code_bits(RESET_CODE), corner.vddq)}
Vin in_s 0 dc {balance:.6g} ac 1
Rin in_s in {PAD_R}

.control
ac dec {AC_POINTS} {AC_START:.6g} {AC_STOP:.6g}
wrdata ac.txt vm(outp,outn)
echo end_of_run
.endc
.end
"""


def sequence_deck(corner):
    """Codes 0 to 63 in turn, a dwell each, then the divider with en low."""
    return f"""* preamp bench vref sequence {corner.name}
{receiver(corner, slicers=False)}
{code_pwl(range(CODES), corner.vddq, DWELL)}
Vin in_s 0 {ideal_vref(RESET_CODE, corner.vddq):.6g}
Rin in_s in {PAD_R}

.control
tran {TAU_PRINT} {CODES * DWELL:.6e}
wrdata sequence.txt v(vref) i(vq)
alter ven dc=0
op
echo vref_supply_off = $&i(vq)
echo end_of_run
.endc
.end
"""


def tau_codes(starts):
    return [code for start in starts for code in (start, start + 1)]


def tau_deck(corner, starts):
    """One-code steps from each start, with a long dwell on every code."""
    codes = tau_codes(starts)
    return f"""* preamp bench vref steps {corner.name}
{receiver(corner, slicers=False)}
{code_pwl(codes, corner.vddq, TAU_DWELL)}
Vin in_s 0 {ideal_vref(RESET_CODE, corner.vddq):.6g}
Rin in_s in {PAD_R}

.control
tran {TAU_PRINT} {len(codes) * TAU_DWELL:.6e}
wrdata tau.txt v(vref)
echo end_of_run
.endc
.end
"""


def step_deck(corner):
    low, high = 0.0, corner.vddq
    points = [(0.0, low), (PAD_LOW_UNTIL - SOURCE_EDGE / 2, low), (PAD_LOW_UNTIL + SOURCE_EDGE / 2, high),
              (PAD_HIGH_UNTIL - SOURCE_EDGE / 2, high), (PAD_HIGH_UNTIL + SOURCE_EDGE / 2, low)]
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"""* preamp bench pad step {corner.name}
{receiver(corner)}
{code_sources(code_bits(RESET_CODE), corner.vddq)}

* The driver's source sits at vss while it pulls down and at VDDQ while it is
* off, so the pad moves between the divider level and VDDQ.
Vdrv drv_s 0 PWL({body})
Rdrv drv_s in {DRIVER_R}
Xpad in 0 pad_esd
Xterm in 0 vddq rx_term

.control
tran {STEP_PRINT} {PAD_STOP:.6e}
wrdata step.txt v(outp)-v(outn) v(vref) v(in)
echo end_of_run
.endc
.end
"""


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def check_cells(corner):
    text = corner.netlist.read_text().lower()
    missing = [cell for cell in CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M)]
    if missing:
        raise SimulationError("netlist lacks " + " ".join(missing))


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} missing")
    return table[name]


def first_column(table):
    return next(iter(table.values()))


def read_sequence(work, log):
    """Level and VDDQ current of every code, and a rough time constant of each step."""
    table = spice.read_table(work / "sequence.txt")
    time, vref, supply = first_column(table), column(table, "v(vref)"), -column(table, "i(vq)")
    levels, currents, taus = [], [], []
    for code in range(CODES):
        end = (code + 1) * DWELL
        window = (time > end - LEVEL_WINDOW) & (time <= end - GUARD)
        levels.append(float(vref[window].mean()))
        currents.append(float(supply[window].mean()))
        if code:
            taus.append(settling_tau(time, vref, code * DWELL, end, moving=None))
    found = spice.values(log)
    if "vref_supply_off" not in found:
        raise MeasureError("divider current with en low not printed")
    return np.array(levels), np.array(currents), np.array(taus), -found["vref_supply_off"]


def read_taus(work, starts):
    """Time constant of the step from each start code to the next."""
    table = spice.read_table(work / "tau.txt")
    time, vref = first_column(table), column(table, "v(vref)")
    return {start: settling_tau(time, vref, (2 * j + 1) * TAU_DWELL, (2 * j + 2) * TAU_DWELL)
            for j, start in enumerate(starts)}


def read_gains(work):
    """Gain, input at balance and preamp supply current for each code swept."""
    found = {}
    for code in GAIN_CODES:
        table = spice.read_table(work / f"gain_{code:02d}.txt")
        x0, gain = balance_gain(first_column(table), column(table, "v(outp)-v(outn)"))
        found[code] = (gain, x0, -float(np.mean(column(table, "i(vpre)"))))
    return found


def main(corner):
    check_cells(corner)
    folder = corner.dir / "preamp"
    jobs = min(3, corner.jobs)

    results = spice.run_all(jobs, folder, [("gain", gain_deck(corner)), ("sequence", sequence_deck(corner)),
                                           ("step", step_deck(corner))])
    (_, gain_work), (sequence_log, sequence_work), (_, step_work) = results
    found = read_gains(gain_work)
    levels, divider, taus, off = read_sequence(sequence_work, sequence_log)
    starts = sorted(int(k) for k in np.argsort(taus)[-TAU_PICKS:])
    (_, ac_work), (_, tau_work) = spice.run_all(jobs, folder, [("ac", ac_deck(corner, found[RESET_CODE][1])),
                                                               ("tau", tau_deck(corner, starts))])
    timed = read_taus(tau_work, starts)

    # gain against VREF
    gains = np.array([found[code][0] for code in GAIN_CODES])
    nominal = found[RESET_CODE][0]
    emit("preamp_gain_low", found[0][0], "{:.4f}")
    emit("preamp_gain_reset", nominal, "{:.4f}")
    emit("preamp_gain_high", found[CODES - 1][0], "{:.4f}")
    emit("preamp_gain_dev_pct", largest_deviation_pct(gains, nominal), "{:.2f}")
    emit("preamp_gain_min", gains.min(), "{:.4f}")
    emit("preamp_gain_max", gains.max(), "{:.4f}")

    # VREF levels and steps
    largest, smallest = steps(levels)
    emit("vref_code0_v", levels[0], "{:.5f}")
    emit(f"vref_code{RESET_CODE}_v", levels[RESET_CODE], "{:.5f}")
    emit("vref_code63_v", levels[-1], "{:.5f}")
    emit("vref_error_max_mv", 1e3 * float(np.max(np.abs(
        levels - np.array([ideal_vref(c, corner.vddq) for c in range(CODES)])))), "{:.3f}")
    emit("vref_step_max_mv", 1e3 * largest, "{:.3f}")
    emit("vref_step_min_mv", 1e3 * smallest, "{:.3f}")
    emit("vref_current_ua", 1e6 * divider.max(), "{:.2f}")
    emit("vref_off_current_ua", 1e6 * off, "{:.4f}")

    # VREF settling of the slowest one-code steps
    slowest = max(timed, key=timed.get)
    emit("vref_tau_ns", 1e9 * timed[slowest], "{:.3f}")
    emit("vref_tau_from_code", slowest, "{:d}")

    # small-signal response at the reset code
    table = spice.read_table(ac_work / "ac.txt")
    low, peak, peak_freq, bandwidth = ac_figures(first_column(table), column(table, "vm(outp,outn)"))
    emit("preamp_ac_gain", low, "{:.4f}")
    emit("preamp_peak_gain", peak, "{:.4f}")
    emit("preamp_peak_ghz", peak_freq / 1e9, "{:.2f}")
    emit("preamp_bw_ghz", bandwidth / 1e9, "{:.2f}")

    # pad step at the reset code
    table = spice.read_table(step_work / "step.txt")
    time = first_column(table)
    rise, swing = rise_time(time, column(table, "v(outp)-v(outn)"), PAD_LOW_UNTIL, PAD_HIGH_UNTIL)
    emit("step_rise_ps", 1e12 * rise, "{:.2f}")
    emit("step_swing_v", swing, "{:.4f}")
    ref = column(table, "v(vref)")
    settled = float(ref[time < PAD_LOW_UNTIL][-1])
    emit("vref_kick_mv", 1e3 * float(np.max(np.abs(ref[time >= PAD_LOW_UNTIL] - settled))), "{:.3f}")

    # power of the preamp and the divider at the reset code
    power = corner.vdd * found[RESET_CODE][2] + corner.vddq * divider[RESET_CODE]
    emit("preamp_vref_mw", 1e3 * power, "{:.4f}")
    print(f"slowest VREF step: code {slowest} to {slowest + 1}", flush=True)
