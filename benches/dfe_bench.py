# ------------------------------------------------------------------------------
# dfe_bench.py   DFE mux and deserializer capture bench
# ------------------------------------------------------------------------------
"""dfe_mux and deser driven with raw slicer decisions at the slow-corner delay.

Transition bits are placed between the thresholds (hi says 0, lo says 1), so
every one of them is right only if the selection and holding work.
"""

import re

import numpy as np

import spice
from measure import MeasureError, crossings, sample
from model.deser import first_load_edge
from spice import emit

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
PERIOD        = 142.857e-12    # 7 GHz half-rate clock
FIRST_EDGE    = 50e-12         # I through mid-rail
SOURCE_EDGE   = 20e-12         # 0 to 100 %
SLICER_DELAY  = 50e-12         # slicer clk to q at ss
SWEEP_DELAYS  = (60e-12, 65e-12)
SYNC_CYCLE    = 5              # sync falls half a cycle after this ck edge
MODE_SYNC     = 0.25           # mode runs: sync falls this part of a cycle before an edge
CYCLES        = 32
SETTLE_BITS   = 6
ZERO_CYCLES   = 24
MODE_CYCLES   = 24
STEP          = "1p"

DECISION_NODES = ("even_hi", "even_lo", "odd_hi", "odd_lo")
WORD_NODES = tuple(f"q{i}" for i in range(8))


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def raw_decisions(bits, previous=0):
    """(hi, lo) slicer decisions of a channel whose h1 is twice the cursor.

    A repeated bit lands beyond both thresholds, so both slicers agree. A
    transition lands between them, so hi says 0 and lo says 1.
    """
    out = []
    for bit in bits:
        if bit not in (0, 1):
            raise MeasureError(f"bit {bit!r} is not 0 or 1")
        out.append((bit, bit) if bit == previous else (0, 1))
        previous = bit
    return out


def triplets_covered(bits, first):
    """(triple, parity of its middle bit) for each 0,1,1 and 1,0,0 from index first on."""
    found = set()
    for k in range(max(first, 0), len(bits) - 2):
        triple = tuple(bits[k:k + 3])
        if triple in ((0, 1, 1), (1, 0, 0)):
            found.add((triple, (k + 1) % 2))
    return found


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def first_load_cycle(sync_fall, ck_rises):
    """Index of the ck rising edge after which ck_div first rises, by the shared rule."""
    ck_rises = np.asarray(ck_rises, dtype=float)
    if ck_rises.ndim != 1:
        raise MeasureError("ck rising edges must be one list")
    try:
        return first_load_edge(float(sync_fall), ck_rises.tolist())
    except ValueError as exc:
        raise MeasureError(str(exc)) from exc


def expected_words(bits, first_cycle, count):
    """Words loaded after ck edges first_cycle, first_cycle + 4, ... as q0..q7.

    The word loaded after ck edge m holds bits 2(m - 4) to 2(m - 4) + 7, where
    bit 2j is sampled on ck edge j and bit 2j + 1 on the ckb edge after it.
    """
    words = []
    for w in range(count):
        start = 2 * (first_cycle + 4 * w - 4)
        if start < 0 or start + 8 > len(bits):
            raise MeasureError(f"word {w} falls outside the sent bits")
        words.append(list(bits[start:start + 8]))
    return np.array(words, dtype=int)


def capture_words(table, vdd, count):
    """q0..q7 sampled at the first count falling edges of ck_div."""
    falls = crossings(table["time"], table["ck_div"], vdd / 2, "fall")
    rises = crossings(table["time"], table["ck_div"], vdd / 2, "rise")
    if rises.size == 0:
        raise MeasureError("ck_div never rises")
    falls = falls[falls > rises[0]]
    if falls.size < count:
        raise MeasureError(f"only {falls.size} ck_div falling edges, {count} needed")
    columns = [sample(table["time"], table[name], falls[:count]) > vdd / 2 for name in WORD_NODES]
    return np.array(columns, dtype=int).T, rises


def bit_errors(captured, expected):
    captured = np.asarray(captured)
    expected = np.asarray(expected)
    if captured.shape != expected.shape or captured.size == 0:
        raise MeasureError(f"captured {captured.shape} against expected {expected.shape}")
    return int(np.count_nonzero(captured != expected))


def toggles(time, value, level, start):
    """Transitions of value through level after start."""
    times = np.concatenate([crossings(time, value, level, "rise"),
                            crossings(time, value, level, "fall")])
    if start < time[0] or start >= time[-1]:
        raise MeasureError("toggle window outside the waveform")
    return int(np.count_nonzero(times > start))


def worst_delay(launch, arrive, window):
    """Largest delay from each arrival back to the latest launch within window."""
    launch = np.sort(np.asarray(launch, dtype=float))
    arrive = np.asarray(arrive, dtype=float)
    if arrive.size == 0:
        raise MeasureError("no arrivals to time")
    worst = None
    for t in arrive:
        before = launch[(launch <= t) & (launch > t - window)]
        if before.size == 0:
            continue
        delay = t - before[-1]
        worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise MeasureError("no arrival follows a launch")
    return worst


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def clock_sources(corner, cycles):
    """Bench quadrature I and Ib through 100 ohm into one clk_buf each."""
    stop = (cycles + 2) * PERIOD
    high = PERIOD / 2 - SOURCE_EDGE
    start = FIRST_EDGE - SOURCE_EDGE / 2
    return f"""
* bench clocks: I and Ib, 100 ohm source
Vi      ci     0 PULSE(0 {corner.vdd} {start:.6g} {SOURCE_EDGE:.6g} {SOURCE_EDGE:.6g} {high:.6g} {PERIOD:.6g})
Vib     cib    0 PULSE({corner.vdd} 0 {start:.6g} {SOURCE_EDGE:.6g} {SOURCE_EDGE:.6g} {high:.6g} {PERIOD:.6g})
Ri      ci     ci_r  100
Rib     cib    cib_r 100
Xbi     ci_r   ck    vdd vss clk_buf
Xbib    cib_r  ckb   vdd vss clk_buf
* two slicers and their wire on each clock
Cck     ck     0 4f
Cckb    ckb    0 4f
""", stop


BENCH_CELLS = """
.subckt bench_inv a y vdd vss n=2
Np y a vdd vdd pmos_lvt l=20n nfin={n} asej={n*fin_a} adej={n*fin_a} psej={n*fin_p} pdej={n*fin_p}
Nn y a vss vss nmos_lvt l=20n nfin={n} asej={n*fin_a} adej={n*fin_a} psej={n*fin_p} pdej={n*fin_p}
.ends bench_inv
"""


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def decision_source(name, edges, initial, vdd):
    """Slicer q through a bench inverter; edges are (time, level) of q."""
    points = [(0.0, vdd * (1 - initial))]
    for t, level in edges:
        now = points[-1][1]
        points += [(t - 5e-12, now), (t + 5e-12, vdd * (1 - level))]
    return f"V{name} {name}_n 0 PWL({pwl(points)})\nXd{name} {name}_n {name} vdd vss bench_inv n=6\n"


def deck(corner, title, body, probes, stop):
    return f"""{title}
{corner.includes()}
{BENCH_CELLS}
Vdd     vdd    0 {corner.vdd}
Vss     vss    0 0
{body}
* A shunt of 1 Tohm on every node stops the singular-matrix warnings that the
* ss cards give on a buffer node at the first time points.
.options rshunt=1e12
.tran {STEP} {stop:.6g} 0 {STEP}
.control
run
wrdata waves.txt {' '.join(p if p.startswith('i(') else f'v({p})' for p in probes)}
echo end_of_run
.endc
.end
"""


def timing_deck(corner):
    clocks, stop = clock_sources(corner, 4)
    body = clocks + decision_source("even_hi", [(2 * PERIOD, 1)], 0, corner.vdd)
    body += "Cl even_hi 0 1f\n"
    return deck(corner, "* dfe bench clock and driver timing", body,
                ("ck", "ckb", "even_hi", "even_hi_n"), stop)


def measure_timing(table, vdd):
    """Clock insertion delays and the decision driver's delay."""
    ck = crossings(table["time"], table["ck"], vdd / 2, "rise")
    ckb = crossings(table["time"], table["ckb"], vdd / 2, "rise")
    if ck.size < 2 or ckb.size < 2:
        raise MeasureError("clocks do not run")
    ck_delay = float(np.median((ck - FIRST_EDGE) % PERIOD))
    ckb_delay = float(np.median((ckb - FIRST_EDGE - PERIOD / 2) % PERIOD))
    q = crossings(table["time"], table["even_hi"], vdd / 2, "rise")
    src = crossings(table["time"], table["even_hi_n"], vdd / 2, "fall")
    if q.size != 1 or src.size != 1:
        raise MeasureError("decision driver edge missing")
    return ck_delay, ckb_delay, float(q[0] - src[0])


def dut(corner, sync_fall, mode):
    dfe_en, sel_force, sel = mode
    level = {0: 0, 1: corner.vdd}
    return f"""
Vsync   sync   0 PWL(0 {corner.vdd} {sync_fall - 10e-12:.6g} {corner.vdd} {sync_fall + 10e-12:.6g} 0)
Vdfe    dfe_en 0 {level[dfe_en]}
Vforce  sel_force 0 {level[sel_force]}
Vsel    sel    0 {level[sel]}
Vdut    vdd_dut 0 {corner.vdd}
Xmux    even_hi even_lo odd_hi odd_lo ck ckb dfe_en sel_force sel d_even d_odd vdd_dut vss dfe_mux
Xdes    d_even d_odd ck ckb sync q7 q6 q5 q4 q3 q2 q1 q0 ck_div vdd_dut vss deser
* The synchroniser flops start in reset, as sync holds them, because with
* static clocks their keepers left the operating point of the zero run
* without a solution.
.ic v(xdes.s0)={corner.vdd} v(xdes.s1)={corner.vdd}
* next stage: logic 2:1 inputs and wire
{''.join(f'Cq{i}    q{i} 0 1f{chr(10)}' for i in range(8))}Cdiv    ck_div 0 2f
"""


def data_deck(corner, bits, timing, slicer_delay, title, mode=(1, 0, 0), cycles=CYCLES, sync_phase=0.5):
    ck_delay, ckb_delay, driver = timing
    clocks, stop = clock_sources(corner, cycles)
    edges = {name: [] for name in DECISION_NODES}
    decisions = raw_decisions(bits)
    last = {name: 0 for name in DECISION_NODES}
    for k, (hi, lo) in enumerate(decisions):
        j, odd = divmod(k, 2)
        clock = FIRST_EDGE + j * PERIOD + (PERIOD / 2 + ckb_delay if odd else ck_delay)
        at = clock + slicer_delay - driver
        phase = "odd" if odd else "even"
        for name, value in ((f"{phase}_hi", hi), (f"{phase}_lo", lo)):
            if value != last[name]:
                edges[name].append((at, value))
                last[name] = value
    body = clocks
    for name in DECISION_NODES:
        body += decision_source(name, edges[name], 0, corner.vdd)
    sync_fall = FIRST_EDGE + ck_delay + (SYNC_CYCLE + sync_phase) * PERIOD
    body += dut(corner, sync_fall, mode)
    probes = ("ck", "ckb", "d_even", "d_odd", "xmux.x_e", "ck_div", *WORD_NODES, *DECISION_NODES,
              "i(vdut)")
    return deck(corner, title, body, probes, stop), sync_fall


def supply_power(table, vdd, start, stop):
    """Mean power drawn from the DUT supply over [start, stop]."""
    names = [name for name in ("i(vdut)", "vdut#branch") if name in table]
    if not names:
        raise MeasureError("no DUT supply current in the table")
    time, current = table["time"], table[names[0]]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window outside the waveform")
    keep = (time >= start) & (time <= stop)
    return -vdd * np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def zero_deck(corner, timing):
    ck_delay = timing[0]
    clocks, stop = clock_sources(corner, ZERO_CYCLES)
    body = clocks
    for name in DECISION_NODES:
        body += decision_source(name, [], 1 if name.endswith("_lo") else 0, corner.vdd)
    sync_fall = FIRST_EDGE + ck_delay + (SYNC_CYCLE + 0.5) * PERIOD
    body += dut(corner, sync_fall, (1, 0, 0))
    return deck(corner, "* dfe bench zero input", body, ("ck", "d_even", "d_odd"), stop)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def pattern():
    bits = [0, 0, 0, 0, 1, 1] + prbs7(2 * CYCLES - 6)
    covered = triplets_covered(bits, SETTLE_BITS)
    needed = {(t, p) for t in ((0, 1, 1), (1, 0, 0)) for p in (0, 1)}
    if not needed <= covered:
        raise MeasureError(f"pattern lacks {sorted(needed - covered)}")
    return bits


def score(table, bits, sync_fall, vdd):
    """Bit errors and bits compared over every whole word the run holds."""
    ck_rises = crossings(table["time"], table["ck"], vdd / 2, "rise")
    first = first_load_cycle(sync_fall, ck_rises)
    count = (len(ck_rises) - 3 - first) // 4 + 1
    count = min(count, (len(bits) - 2 * (first - 4)) // 8)
    if count < 4:
        raise MeasureError(f"only {count} words to compare")
    expected = expected_words(bits, first, count)
    captured, div_rises = capture_words(table, vdd, count)
    load_cycle = int(np.searchsorted(ck_rises, div_rises[0]) - 1)
    if load_cycle != first:
        raise MeasureError(f"ck_div started after ck edge {load_cycle}, the rule gives {first}")
    return bit_errors(captured, expected), expected.size


def read_waves(work):
    """The wrdata table of a run with v(node) columns renamed to node."""
    table = spice.read_table(work / "waves.txt")
    return {re.sub(r"^v\((.*)\)$", r"\1", name): column for name, column in table.items()}


def main(corner):
    folder = corner.dir / "dfe"
    _, work = spice.run("timing", timing_deck(corner), folder)
    timing = measure_timing(read_waves(work), corner.vdd)
    bits = pattern()

    runs = [("zero", zero_deck(corner, timing))]

    # dfe_en low must pass the hi slicer, sel_force with sel low the lo slicer; sync
    # falls late in the cycle here, so the start rule is held at both phases
    modes = {}
    for name, mode, side in (("dfe_off", (0, 0, 0), 0), ("force_lo", (1, 1, 0), 1)):
        text, sync_fall = data_deck(corner, bits[:2 * MODE_CYCLES], timing, SLICER_DELAY,
                                    f"* dfe bench, {name}", mode, MODE_CYCLES, 1 - MODE_SYNC)
        modes[name] = ([pair[side] for pair in raw_decisions(bits)], sync_fall)
        runs.append((name, text))

    data = {}
    for delay in (SLICER_DELAY, *SWEEP_DELAYS):
        name = f"data_{delay * 1e12:.0f}ps"
        text, sync_fall = data_deck(corner, bits, timing, delay, f"* dfe bench, slicer at {delay * 1e12:.0f} ps")
        data[name] = (delay, sync_fall)
        runs.append((name, text))
    results = spice.run_all(min(corner.jobs, 2), folder, runs)
    tables = {name: read_waves(work) for (name, _), (_, work) in zip(runs, results)}

    main_name = f"data_{SLICER_DELAY * 1e12:.0f}ps"
    table = tables[main_name]
    errors, compared = score(table, bits, data[main_name][1], corner.vdd)

    # slicer q to the even latch node, on bits whose selected input moves while the latch is open
    t = table["time"]
    launches = np.concatenate([crossings(t, table[n], corner.vdd / 2, e)
                               for n in ("even_hi", "even_lo") for e in ("rise", "fall")])
    arrivals = np.concatenate([crossings(t, table["xmux.x_e"], corner.vdd / 2, e) for e in ("rise", "fall")])
    mux_delay = worst_delay(launches, arrivals, PERIOD / 4)

    passing = SLICER_DELAY
    for name, (delay, sync_fall) in sorted(data.items(), key=lambda item: item[1][0]):
        if name == main_name:
            continue
        if score(tables[name], bits, sync_fall, corner.vdd)[0] != 0:
            break
        passing = delay

    # whole cycles after the divider starts, so dividers and chains all run
    ck_rises = crossings(t, table["ck"], corner.vdd / 2, "rise")
    power = supply_power(table, corner.vdd, ck_rises[SYNC_CYCLE + 5], ck_rises[-1])

    mode_errors = 0
    for name, (expected_bits, sync_fall) in modes.items():
        mode_errors += score(tables[name], expected_bits, sync_fall, corner.vdd)[0]

    zero = tables["zero"]
    start = FIRST_EDGE + timing[0] + 3 * PERIOD
    flips = sum(toggles(zero["time"], zero[n], corner.vdd / 2, start) for n in ("d_even", "d_odd"))

    # score() has already held every run's first ck_div edge to the rule
    sync_fall = data[main_name][1]
    latency = first_load_cycle(sync_fall, ck_rises) - int(np.count_nonzero(ck_rises < sync_fall))

    emit("dfe_errors", errors)
    emit("dfe_bits", compared)
    emit("dfe_toggles", flips)
    emit("dfe_mode_errors", mode_errors)
    emit("dfe_slicer_ps", SLICER_DELAY * 1e12)
    emit("dfe_mux_ps", mux_delay * 1e12, "{:.2f}")
    emit("dfe_max_slicer_ps", passing * 1e12, "{:.0f}")
    emit("dfe_clock_delay_ps", timing[0] * 1e12, "{:.2f}")
    emit("dfe_power_uw", power * 1e6, "{:.1f}")
    emit("dfe_start_edges", latency)
