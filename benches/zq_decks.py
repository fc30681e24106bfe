# ------------------------------------------------------------------------------
# zq_decks.py   ZQ leg sweeps, comparator offset and code search
# ------------------------------------------------------------------------------
"""The leg sweeps and the comparator offsets are transistor runs. The ZQ search
itself is run in Python on the measured tables, not as a transistor transient:
each of its six decisions is read from the replica's zq voltage at the trial
code against VDDQ/2 and the comparator threshold measured for that mode.

Mismatch: dvt_in of zq_comp is drawn with 10 mV sigma from numpy's default_rng,
seeded by a SHA-256 hash of "zq/xcomp". It sits on Nin_p, the cp side of the
pair, and a positive value lowers that device's threshold. The offset maps
about one to one onto dvt_in: with swap low, q then goes high with inp about
dvt_in below inn, and with swap high the shift reverses. The forced cases put
+30 mV and -30 mV (3 sigma) on dvt_in.
"""

import hashlib
import re

import numpy as np

import spice
from measure import MeasureError, bracket
from spice import SimulationError

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
CODES            = 64
LEG_BITS         = 6
RESET_CODE       = 32
NEAR_CODES       = 2               # either side of the result, for the step figure

SEED             = "zq"
SIGMA            = 10e-3
FORCED_OFFSET    = 30e-3           # 3 sigma on dvt_in

PERIOD           = 400e-12         # comparator clock
FIRST_EDGE       = 100e-12
SOURCE_EDGE      = 20e-12          # 0 to 100 %
CLOCK_R          = 100
PIN_R            = 120             # 240 ohm against the replica at balance
INPUT_MOVE       = 30e-12          # after the falling clock edge
READ_AFTER       = 0.85            # of a period after the rising edge
STEP             = "1p"
STAIR_SPAN       = 24e-3           # either side of the expected threshold
STAIR_STEP       = 1.5e-3
WARMUP           = 2

CELLS = ("tx_driver", "zq_replica", "zq_comp")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def leg_bits(code):
    """Leg enables of a code, leg5 first."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
        raise MeasureError(f"code {code!r} outside 0 to {CODES - 1}")
    return tuple((int(code) >> bit) & 1 for bit in range(LEG_BITS - 1, -1, -1))


def _table(values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (CODES,):
        raise MeasureError(f"{name} needs {CODES} codes, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinity")
    return values


def driver_resistance(pad_voltage, pad_current):
    """Driver resistance a code from the pad voltage and the source current.

    The pad source delivers the current that the legs sink, so ngspice reports
    it negative. A current of the other sign means a wrong connection and raises.
    """
    current = _table(pad_current, "pad current")
    sink = -current
    if np.any(sink <= 0):
        raise MeasureError("driver does not sink current at every code")
    return float(pad_voltage) / sink


def threshold(levels, decisions):
    """Input difference (inp - inn) at which the search decision turns to 1."""
    low, high = bracket(levels, decisions)
    return (low + high) / 2


def rising_edges(time, clock, level, count):
    """The first `count` rising crossings of the clock through level."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or time.shape != clock.shape or len(time) < 2:
        raise MeasureError("clock trace missing or of unequal length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    index = np.flatnonzero((clock[:-1] < level) & (clock[1:] >= level))
    if index.size < count:
        raise MeasureError(f"{index.size} clock edges, {count} needed")
    index = index[:count]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_decisions(time, q, edges, vdd, after):
    """q read `after` each edge, as 0 or 1; a level off the rails raises."""
    time = np.asarray(time, dtype=float)
    q = np.asarray(q, dtype=float)
    if time.shape != q.shape:
        raise MeasureError("q trace of unequal length")
    instants = np.asarray(edges) + after
    if np.any(instants > time[-1]):
        raise MeasureError("run ends before the last read")
    level = np.interp(instants, time, q) / vdd
    if np.any(np.abs(level - 0.5) < 0.3):
        raise MeasureError("q not at a rail when read")
    return (level > 0.5).astype(int)


def binary_search(reads_high):
    """Six-step binary search; reads_high(code) is the decision at a trial code.

    A high decision means the replica still reads above the reference, so its
    resistance is above the external resistor and the trial bit is kept. The
    result is the highest code whose replica reads high.
    """
    code = 0
    for bit in range(LEG_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        decision = reads_high(trial)
        if decision not in (0, 1, True, False):
            raise MeasureError(f"decision {decision!r} is not 0 or 1")
        if decision:
            code = trial
    return code


def table_search(zq, reference, limit):
    """Search on a zq table; the decision is zq - reference above limit."""
    zq = _table(zq, "zq voltage")
    if not np.isfinite(reference) or not np.isfinite(limit):
        raise MeasureError("reference or threshold is not a number")
    return binary_search(lambda code: bool(zq[code] - reference > limit))


def zq_result(straight, swapped):
    """(loaded code, flag) from the two searches.

    A search that ends on 0 or 63 flags the step and leaves the reset code.
    The average rounds half up.
    """
    for code in (straight, swapped):
        if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
            raise MeasureError(f"search code {code!r} outside 0 to {CODES - 1}")
    if straight in (0, CODES - 1) or swapped in (0, CODES - 1):
        return RESET_CODE, 1
    return (int(straight) + int(swapped) + 1) // 2, 0


def step_pct_max(resistance, code, near=NEAR_CODES):
    """Largest relative step between adjacent codes within `near` of code, in %."""
    resistance = _table(resistance, "resistance")
    if np.any(resistance <= 0):
        raise MeasureError("resistance not positive")
    low = max(int(code) - near, 0)
    high = min(int(code) + near, CODES - 1)
    if high <= low:
        raise MeasureError("no adjacent codes")
    span = resistance[low:high + 1]
    steps = np.abs(np.diff(span)) / np.minimum(span[:-1], span[1:])
    return 100 * float(np.max(steps))


def draw_mismatch(seed=SEED, sigma=SIGMA):
    key = int.from_bytes(hashlib.sha256(f"{seed}/xcomp".encode()).digest()[:8], "little")
    return float(np.random.default_rng(key).normal(0.0, sigma))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def sweep_deck(corner):
    """Replica against the external resistor and the driver at half VDDQ, all codes.

    Both share the leg sources. The resistor has its own VDDQ source so that
    its current, and from it its value, can be read.
    """
    control = []
    for code in range(CODES):
        for bit, level in zip(range(LEG_BITS - 1, -1, -1), leg_bits(code)):
            control.append(f"alter @vleg{bit}[dc] = {level * corner.vddq:.6g}")
        control += ["op",
                    f"let zq_{code} = v(zq)",
                    f"let pad_{code} = i(vpad)",
                    f"let ext_{code} = i(vext)",
                    f"print zq_{code} pad_{code} ext_{code}"]
    legs = "\n".join(f"Vleg{bit} leg{bit} 0 0" for bit in range(LEG_BITS - 1, -1, -1))
    return f"""* zq bench leg sweep {corner.name}
{corner.includes()}
.include {spice.ROOT / 'channel/channel.inc'}

Vvddq vddq 0 {{vddq}}
Vext  vddq_ext 0 {{vddq}}
{legs}

* replica against the external resistor
Xrep leg5 leg4 leg3 leg2 leg1 leg0 zq vddq 0 zq_replica
Xext zq vddq_ext zq_resistor

* driver enabled and pulling down, pad held at half VDDQ
Vin   in 0 0
Voe   oe 0 {{vddq}}
Vpad  pad 0 {{vddq/2}}
Xdrv in leg5 leg4 leg3 leg2 leg1 leg0 oe pad vddq 0 tx_driver

.control
{chr(10).join(control)}
echo end_of_run
.endc
.end
"""


def edge_time(n):
    return FIRST_EDGE + n * PERIOD


def pin_pwl(reference, levels):
    """PWL of inp: levels[n] (above the reference) held over clock edge n."""
    points = [(0.0, reference + levels[0])]
    for n in range(1, len(levels)):
        start = edge_time(n - 1) + PERIOD / 2 + INPUT_MOVE
        points += [(start, reference + levels[n - 1]), (start + SOURCE_EDGE, reference + levels[n])]
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def offset_deck(corner, title, dvt, swap, levels):
    start = FIRST_EDGE - SOURCE_EDGE / 2
    width = PERIOD / 2 - SOURCE_EDGE
    stop = edge_time(len(levels) - 1) + READ_AFTER * PERIOD + 20e-12
    reference = corner.vddq / 2
    return f"""* zq bench comparator offset {title} {corner.name}
{corner.includes()}

Vvdd  vdd 0 {{vdd}}
Vswap swap 0 {'{vdd}' if swap else 0}
Vref  inn 0 {reference:.6g}

* clock through the bench source resistance
Vclk clk_s 0 PULSE(0 {{vdd}} {start:.6e} {SOURCE_EDGE:.6e} {SOURCE_EDGE:.6e} {width:.6e} {PERIOD:.6e})
Rclk clk_s clk {CLOCK_R}
Cclk clk 0 {{cw_clock}}

* inp through the Thevenin resistance of the ZQ pin
Vpin inp_s 0 PWL({pin_pwl(reference, levels)})
Rpin inp_s inp {PIN_R}

Xcomp inp inn swap clk q vdd 0 zq_comp dvt_in={dvt:.6e}
Cq q 0 {{cw_local}}

.option noopiter
.control
tran {STEP} {stop:.6e}
wrdata tran.txt v(clk) v(q)
echo end_of_run
.endc
.end
"""


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def check_cells(corner):
    text = corner.netlist.read_text().lower()
    missing = [cell for cell in CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M)]
    if missing:
        raise SimulationError("netlist lacks " + " ".join(missing))


def sweep_tables(corner, log):
    found = spice.values(log)
    try:
        zq = np.array([found[f"zq_{code}"] for code in range(CODES)])
        pad = np.array([found[f"pad_{code}"] for code in range(CODES)])
        ext = np.array([found[f"ext_{code}"] for code in range(CODES)])
    except KeyError as exc:
        raise MeasureError(f"sweep lacks {exc.args[0]}") from None
    return zq, driver_resistance(corner.vddq / 2, pad), _table(ext, "resistor current")


def resistor_value(vddq, zq, current):
    """External resistor from its voltage and the current its VDDQ source delivers."""
    if not current < 0:
        raise MeasureError("no current through the external resistor")
    return (vddq - zq) / -current


def staircase(centre):
    count = int(round(2 * STAIR_SPAN / STAIR_STEP)) + 1
    return centre + np.linspace(-STAIR_SPAN, STAIR_SPAN, count)


def read_threshold(corner, work, levels, swap):
    table = spice.read_table(work / "tran.txt")
    count = len(levels) + WARMUP
    edges = rising_edges(table["time"], table["v(clk)"], corner.vdd / 2, count)
    q = read_decisions(table["time"], table["v(q)"], edges, corner.vdd, READ_AFTER * PERIOD)
    decisions = q[WARMUP:]
    if swap:
        decisions = 1 - decisions
    return threshold(levels, decisions)
