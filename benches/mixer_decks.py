# ------------------------------------------------------------------------------
# mixer_decks.py   mixer decks, code pins and phase measurements
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

import mixer_lines
import spice

PERIOD = 1e-9 / 7                  # 7 GHz quadrature clocks
CODES = 256
STEP = PERIOD / CODES              # 0.558 ps a code
I_EDGE = 50e-12                    # I rises through mid-rail here, then every PERIOD
PIN_EDGE = 10e-12                  # edges of the code pins
SETTLE = 1.5e-9                    # shaper, tails and converter after the operating point
DUTY_SETTLE = 14e-9                # duty loop from its initial condition
START_SETTLE = 14e-9               # short run that gives a lane its filter start values
HOLD = 2                           # cycles a code, the last one measured
PIN_LEAD = 60e-12                  # converter and buffer delay from the interpolator to ck
PIN_GUARD = 35e-12                 # least time from a measured crossing to the next pin change
CHOP_CYCLES = 8                    # ck cycles in one chop period of the duty amplifier
CHOP_PERIOD = CHOP_CYCLES * PERIOD
STATE_FILE = "state.raw"           # every node of a start run over its last chop period
DUTY_CYCLES = 2 * CHOP_CYCLES      # cycles averaged for duty, whole chop periods
FILTER_NODES = ("pin_p", "pin_n", "sense_p", "sense_n", "ctrl")

# ck delay after I at code 0, a first guess that places the code changes half a
# cycle away from the edges; every run checks the real edges against it
DELAY_GUESS = {"tt": 103e-12, "ss": 123e-12, "ff": 90e-12}

# gate fins on each clock pin, estimated from the receive and transmit loads
RX_LOAD_FINS = 88                  # 2 slicer clk pins (32), dfe_mux latches (6), deser flops (50)
TX_LOAD_FINS = 60                  # tx_ser final 2:1, divider and retiming latches
LOAD_WIRE = "2f"                   # clock route across the blocks it feeds

SEEDS = ("alder", "birch", "cedar", "dogwood", "elm", "fir", "ginkgo", "hazel")
MISMATCH_SIGMA = 0.010
MISMATCH_PARAMS = ("dvt_a", "dvt_b", "dvt_conv_p", "dvt_conv_n", "dvt_load_p", "dvt_load_n",
                   "dvt_ota", "dvt_mirror")
BOUNDARIES = (64, 128, 192, 0)
PAIR_OFFSET = 0.030


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Code pins
# ------------------------------------------------------------------------------

LINES = mixer_lines.read_table()


def mixer_pins(code):
    """Level (0 or 1) of each quadrant and unit pin for a phase code, as the
    slice logic's phase_decode drives it (benches/mixer_lines.txt)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"phase code must be an integer from 0 to 255, not {code!r}")
    return dict(LINES[int(code)])


PIN_NAMES = tuple(mixer_pins(0))


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    return time, value


def rising_edges(time, value, level):
    """Times where value rises through level, linearly interpolated."""
    time, value = _waveform(time, value)
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def edges_in_slots(edges, expected, period=PERIOD):
    """The one edge within half a period of each expected time."""
    edges = np.asarray(edges, dtype=float)
    chosen = []
    for when in np.asarray(expected, dtype=float):
        near = edges[np.abs(edges - when) < period / 2]
        if near.size != 1:
            raise MeasureError(f"{near.size} edges near {when * 1e12:.1f} ps, expected one")
        chosen.append(near[0])
    return np.array(chosen)


def phase_of(edges, period=PERIOD, reference=I_EDGE):
    """Edge times as phase after the last I edge, from 0 up to one period."""
    return np.mod(np.asarray(edges, dtype=float) - reference, period)


def unwrap(phase, period=PERIOD):
    """Phase by code made continuous by adding whole periods."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 2 or not np.all(np.isfinite(phase)):
        raise MeasureError("phase table must hold two or more finite values")
    steps = np.diff(phase)
    steps -= period * np.round(steps / period)
    return np.concatenate(([phase[0]], phase[0] + np.cumsum(steps)))


def code_steps(phase, period=PERIOD):
    """Steps between adjacent codes of an unwrapped full-circle table, 255 to 0 last."""
    phase = np.asarray(phase, dtype=float)
    if phase.shape != (CODES,):
        raise MeasureError(f"a full table holds {CODES} codes, not {phase.shape}")
    return np.append(np.diff(phase), phase[0] + period - phase[-1])


def monotonic(phase, period=PERIOD):
    """1 if the phase rises with every code, the wrap included, else 0."""
    return int(np.all(code_steps(phase, period) > 0))


def largest_step(phase, period=PERIOD):
    """Largest step in size between adjacent codes, the wrap included."""
    return float(np.max(np.abs(code_steps(phase, period))))


def inl_degrees(phase, period=PERIOD):
    """Largest distance from the 1.40625-degree line after the mean offset."""
    phase = np.asarray(phase, dtype=float)
    if phase.shape != (CODES,):
        raise MeasureError(f"a full table holds {CODES} codes, not {phase.shape}")
    error = phase - np.arange(CODES) * period / CODES
    error -= error.mean()
    return float(np.max(np.abs(error)) / period * 360)


def cycle_spacing(time, ck, ckb, level, cycles=DUTY_CYCLES, period=PERIOD):
    """Time from each ck rise to the next ckb rise over the last cycles, in %."""
    rise_ck = rising_edges(time, ck, level)
    rise_ckb = rising_edges(time, ckb, level)
    if rise_ck.size < cycles + 1 or rise_ckb.size < cycles:
        raise MeasureError("too few clock edges for a duty measurement")
    spacing = []
    for edge in rise_ck[-cycles - 1:-1]:
        later = rise_ckb[rise_ckb > edge]
        if later.size == 0:
            raise MeasureError("ckb does not rise after ck")
        spacing.append(later[0] - edge)
    spacing = np.array(spacing)
    if np.any(spacing > period):
        raise MeasureError("ckb edge missing within one cycle of ck")
    return spacing / period * 100


def even_odd_duty(time, ck, ckb, level, cycles=DUTY_CYCLES, period=PERIOD):
    """Mean time from each ck rise to the next ckb rise over the last cycles, in %."""
    return float(np.mean(cycle_spacing(time, ck, ckb, level, cycles, period)))


def window_mean(time, value, start, length):
    """Mean of value over [start, start + length], from a fine linear resample."""
    time, value = _waveform(time, value)
    if length <= 0 or start < time[0] or start + length > time[-1] * (1 + 1e-12):
        raise MeasureError("averaging window outside the waveform")
    grid = np.linspace(start, min(start + length, time[-1]), 2001)
    return float(np.mean(np.interp(grid, time, value)))


def start_error(time, value, at, length=CHOP_CYCLES * PERIOD):
    """Mean over one window from at, less the mean over the last window.

    A filter node carries the 7 GHz triangle and the chop triangle, so single
    samples differ by their ripple even when the loop has settled; whole chop
    periods average both out.
    """
    time, value = _waveform(time, value)
    return window_mean(time, value, at, length) - window_mean(time, value, time[-1] - length, length)


def worst_from_half(values):
    """The value farthest from 50."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no duty values")
    return float(values[np.argmax(np.abs(values - 50))])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _quad_sources():
    """The project's quadrature source, which starts each phase in its own state.

    Clocks that start complementary leave the phase mux and interpolator near
    their running point after the operating point.
    """
    return [f".include {spice.ROOT / 'channel/bench.param'}",
            f".include {spice.ROOT / 'channel/quad_clock.sp'}",
            "Xclk i q ib qb 0 quad_clock"]


def _schedule(codes, delay, settle):
    """Expected ck edge of each code slot, one cycle apart plus the phase move."""
    start = np.ceil(settle / PERIOD - 1e-9) * PERIOD
    expected, when = [], start + I_EDGE + delay + codes[0] * STEP
    previous = codes[0]
    for code in codes:
        when += PERIOD + ((code - previous) % CODES) * STEP
        expected.append(when)
        previous = code
    return np.array(expected)


def _pin_sources(codes, changes, vdd):
    lines = []
    for pin in PIN_NAMES:
        level = [mixer_pins(code)[pin] for code in codes]
        points = [(0.0, level[0])]
        for when, before, after in zip(changes[1:], level[:-1], level[1:]):
            if before != after:
                points += [(when - PIN_EDGE / 2, before), (when + PIN_EDGE / 2, after)]
        text = " ".join(f"{t:.6e} {v * vdd:g}" for t, v in points)
        lines.append(f"V{pin:<6} {pin} 0 pwl({text})")
    return lines


def _load(node, fins):
    half = fins // 2
    geometry = f"asej={{{half}*fin_a}} adej={{{half}*fin_a}} psej={{{half}*fin_p}} pdej={{{half}*fin_p}}"
    return [f"Nld_{node}_p ld_{node} {node} vload vload pmos_lvt l=20n nfin={half} {geometry}",
            f"Nld_{node}_n ld_{node} {node} 0 0 nmos_lvt l=20n nfin={half} {geometry}",
            f"Cld_{node} {node} 0 {{{LOAD_WIRE}*wire}}"]


def default_start(vdd):
    """Filter node levels that the duty loop starts from in a cold run."""
    return {"pin_p": 0.5 * vdd, "pin_n": 0.5 * vdd, "sense_p": 0.5 * vdd, "sense_n": 0.5 * vdd,
            "ctrl": 0.6 * vdd}


def _initial(start):
    unknown = set(start) - set(FILTER_NODES)
    if unknown or not start:
        raise ValueError(f"start values must name filter nodes, not {sorted(unknown)}")
    return ".ic " + " ".join(f"v(xmix.xdcc.{node})={value:.5f}" for node, value in sorted(start.items()))


def mixer_deck(corner, codes, fins, mismatch=None, tail=2e-9, hold=HOLD, settle=SETTLE, start=None,
               state=False):
    """A deck that holds each code for hold cycles after settling at the first.

    The pins change half a cycle before the interpolator crossing that makes the
    expected ck edge, and only the last cycle of each code is measured, because
    a carry of all six weight bits moves the first edge by up to 1 ps. A code
    that changes the quadrant gets one cycle more, because the re-selected pair
    is still settling at its second edge at ss. Returns the deck, the expected
    measured edges and the pin change that started each code.
    """
    mismatch = mismatch or {}
    unknown = set(mismatch) - set(MISMATCH_PARAMS)
    if unknown:
        raise ValueError(f"unknown mismatch parameters {sorted(unknown)}")
    delay = DELAY_GUESS.get(corner.name, DELAY_GUESS["tt"])
    codes = [int(code) for code in codes]
    holds = [hold + (index > 0 and code >> 6 != codes[index - 1] >> 6)
             for index, code in enumerate(codes)]
    slots = [code for code, count in zip(codes, holds) for _ in range(count)]
    expected = _schedule(slots, delay, settle)
    changes = expected - PERIOD / 2 - PIN_LEAD
    changes[0] = 0.0
    stop = expected[-1] + tail
    record = 0
    if state:
        # end on a chop boundary, which is also a clock boundary, and keep
        # little more than the last chop period
        stop = float(np.floor(stop / CHOP_PERIOD) * CHOP_PERIOD)
        record = stop - CHOP_PERIOD - PERIOD / 4
    vdd = corner.vdd
    params = " ".join(f"{name}={value:.6g}" for name, value in sorted(mismatch.items()))
    lines = [f"* mixer bench, corner {corner.name}",
             corner.includes("mixer.sp"),
             "* The duty loop closes through ck and ckb, which sit at mid-rail in the",
             "* operating point. Holding its filter nodes and a small shunt on every node",
             "* let Newton converge at every corner and seed.",
             ".option rshunt=1e9",
             _initial(start or default_start(vdd)),
             f"Vdd    vdd   0 {vdd:g}",
             f"Vload  vload 0 {vdd:g}",
             *_quad_sources(),
             *_pin_sources(slots, changes, vdd),
             f"Xmix i ib q qb {' '.join(PIN_NAMES)} ck ckb vdd 0 mixer {params}",
             *_load("ck", fins), *_load("ckb", fins),
             f".tran 1p {float(stop)!r} {float(record)!r} 1p",
             ".control",
             "run",
             "wrdata wave.txt v(ck) v(ckb) v(xmix.outp) v(xmix.outn) i(vdd) "
             + " ".join(f"v(xmix.xdcc.{node})" for node in FILTER_NODES),
             *(["set filetype=ascii", f"write {STATE_FILE}"] if state else []),
             "echo end_of_run",
             ".endc",
             ".end", ""]
    last = np.cumsum(holds) - 1
    first = last - np.array(holds) + 1
    return "\n".join(lines), expected[last], np.maximum(changes[first], 0.0)


def strictly_rising(table):
    """Drops the repeated time points that ngspice writes at breakpoints."""
    keep = np.concatenate(([True], np.diff(table["time"]) > 0))
    return {name: column[keep] for name, column in table.items()}


def read_run(work, expected, changes, vdd):
    """Edges of one run, checked against its pin changes.

    The pins for the next code may change shortly after a measured ck edge, but
    never before the interpolator crossing that made it, PIN_LEAD earlier.
    """
    table = strictly_rising(spice.read_table(work / "wave.txt"))
    time = table["time"]
    edges = edges_in_slots(rising_edges(time, table["v(ck)"], vdd / 2), expected)
    if len(edges) > 1:
        slack = np.min(changes[1:] - edges[:-1] + PIN_LEAD)
        if slack < PIN_GUARD:
            raise MeasureError(f"a code change comes {slack * 1e12:.1f} ps after the crossing "
                               f"of the edge before it, less than {PIN_GUARD * 1e12:.0f} ps")
    return table, edges


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Sweep:
    """Phase by code of one full-circle run, with its swing, filter nodes and supply."""

    def __init__(self, work, expected, changes, vdd):
        table, edges = read_run(work, expected, changes, vdd)
        self.phase = unwrap(phase_of(edges))
        time = table["time"]
        swing = table["v(xmix.outp)"] - table["v(xmix.outn)"]
        cycles = [(time > edge - PERIOD) & (time <= edge) for edge in edges]
        self.swing_min = float(min(np.ptp(swing[cycle]) for cycle in cycles))
        self.settled = settled_nodes(table)
        swept = time > expected[0] - HOLD * PERIOD
        self.supply_ma = float(-np.mean(table["i(vdd)"][swept]) * 1e3)

    def table(self):
        return {code: float(self.phase[code] * 1e12) for code in range(CODES)}


def sweep_deck(corner, which):
    fins = {"rx": RX_LOAD_FINS, "tx": TX_LOAD_FINS}[which]
    return mixer_deck(corner, range(CODES), fins)


def phase_table(corner, which="rx", folder=None):
    """Measured code to phase table (ps after the I edge) of one mixer at a corner."""
    folder = folder or corner.dir / "mixer"
    deck, expected, changes = sweep_deck(corner, which)
    _, work = spice.run(f"{which}_sweep", deck, folder)
    return Sweep(work, expected, changes, corner.vdd).table()


def settled_nodes(table, length=CHOP_CYCLES * PERIOD, path="xmix.xdcc."):
    """Each filter node's mean over the last chop period of a run, path giving the instance."""
    missing = [node for node in FILTER_NODES if f"v({path}{node})" not in table]
    if missing or "time" not in table:
        raise MeasureError(f"run lacks {missing or ['time']}")
    time = table["time"]
    return {node: window_mean(time, table[f"v({path}{node})"], time[-1] - length, length)
            for node in FILTER_NODES}


def start_deck(corner, code, fins, mismatch=None):
    """Short run at one code whose settled state starts a longer run.

    The run ends on a chop boundary and writes every node over its last chop
    period, so that a deck at the same code, load and mismatch can start the
    whole mixer where this one ended (start_state).
    """
    deck, _, _ = mixer_deck(corner, [code], fins, mismatch, hold=1, settle=START_SETTLE,
                            tail=(CHOP_CYCLES + 2) * PERIOD, state=True)
    return deck


def raw_last_point(path):
    """Every vector of an ascii ngspice raw file at its last point, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as exc:
        raise MeasureError(f"{path}: not an ascii raw file") from exc
    names = [line.split()[1] for line in lines[first:first + count]]
    body = [line for line in lines[values:] if line.strip()]
    if points < 1 or len(names) != count or len(body) != count * points:
        raise MeasureError(f"{path}: garbled, {len(body)} values for {count} vectors at {points} points")
    last = body[-count:]
    if last[0].split()[0] != str(points - 1):
        raise MeasureError(f"{path}: the last point is not numbered {points - 1}")
    try:
        return {name: float(line.split()[-1]) for name, line in zip(names, last)}
    except ValueError as exc:
        raise MeasureError(f"{path}: unreadable value") from exc


def start_state(work, path="xmix."):
    """Node voltages of the mixer instance at the end of a start_deck run.

    Keyed by node below the instance (xdcc.ctrl, xbufp.mid, ...); device
    internal nodes are left out. The run ends on a clock and chop boundary,
    so a deck whose clocks start at t = 0 continues from this state.
    """
    last = raw_last_point(Path(work) / STATE_FILE)
    if abs(last["time"] / CHOP_PERIOD - round(last["time"] / CHOP_PERIOD)) > 1e-6:
        raise MeasureError(f"start run ends at {last['time']:.6e} s, off a chop boundary")
    prefix = f"v({path}"
    state = {name[len(prefix):-1]: value for name, value in last.items()
             if name.startswith(prefix) and name.endswith(")") and "#" not in name}
    missing = [node for node in FILTER_NODES if f"xdcc.{node}" not in state]
    if missing:
        raise MeasureError(f"start state lacks {' '.join(missing)}")
    return state


def boundary_codes():
    codes = []
    for boundary in BOUNDARIES:
        codes += [(boundary + k) % CODES for k in (-2, -1, 0, 1)]
    return codes


def seed_mismatch(seed):
    """Threshold offsets of one named seed; a positive value lowers that threshold."""
    rng = np.random.default_rng(SEEDS.index(seed) + 1)
    return {name: float(rng.normal(0.0, MISMATCH_SIGMA)) for name in MISMATCH_PARAMS}
