# ------------------------------------------------------------------------------
# slicer_bench.py   slicer path offset and resolve time over seeds
# ------------------------------------------------------------------------------
"""Mismatch: every delvtrand below is drawn with 10 mV sigma from numpy's
default_rng, seeded by a SHA-256 hash of "seed/instance", in the order the
parameters are listed. The value goes to the one device of the pair that
carries it, and a positive value lowers that device's threshold.
"""

import hashlib
import re

import numpy as np

import spice
from lane_bench import dac_bits
from measure import MeasureError, bracket
from spice import SimulationError, emit

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
PERIOD           = 142.857e-12     # 7 GHz half-rate clock
FIRST_EDGE       = 50e-12          # I rises through mid-rail
SOURCE_EDGE      = 20e-12          # 0 to 100 %
INPUT_MOVE       = 60e-12          # input steps this long after a ck edge
SAMPLE_AFTER     = 100e-12         # decision read this long after a ck edge
STEP             = "1p"
SEARCH_STEP      = "2p"            # largest step of the offset searches
SIGMA            = 10e-3
OVERDRIVE        = 20e-3           # beyond the offset, at the slicer input
DAC_STEP         = 1.25e-3         # thresh_dac, referred to the slicer input
DAC_CODES        = 127             # largest trim either way

# The searches only read decisions. On a fine run at ss a 2 ps step limit gave
# the same decisions as 1 ps and output crossings within 0.1 ps, for half the
# CPU time. The resolve runs keep 1 ps.

SEEDS = ("alder", "basalt", "cobalt", "dune", "ember", "flint", "garnet", "harbor")

# offset search, at the preamp input
COARSE_SPAN      = 16e-3           # either side of the preamp's own offset
SEARCH_LEVELS    = 6
FINE_LEVELS      = 6
SEARCH_SHIFTS    = 2               # coarse retries when the offset is out of range
FINE_MARGIN      = 0.2             # of a coarse step, either side of the bracket
WARMUP           = 1               # cycles before the first judged one
GAIN_SPAN        = 80e-3
GAIN_STEP        = 2e-3

SLICERS = ("xeh", "xel", "xoh", "xol")             # even_hi is measured
TRIM_CODES = {"eh": 0, "el": 0, "oh": 0, "ol": 0}
MISMATCH = {
    "xpre": ("dvt_in",),
    **{name: ("dvt_in", "dvt_th", "dvt_latch", "dvt_latchp") for name in SLICERS},
}

TRACES = ("v(ck)", "v(q_eh)", "v(qb_eh)", "v(xeh.sa_p)", "v(xeh.sa_n)", "v(outp)", "v(outn)")
CELLS = ("preamp", "thresh_dac", "slicer", "dfe_mux", "clk_buf")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("waveform missing or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    return time, value


def crossing(time, value, level, edge, after):
    """First time after `after` at which value crosses level on the given edge.

    The instant is interpolated linearly between the two samples around it.
    """
    time, value = _waveform(time, value)
    if edge == "rise":
        hits = (value[:-1] < level) & (value[1:] >= level)
    elif edge == "fall":
        hits = (value[:-1] > level) & (value[1:] <= level)
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    hits &= time[1:] > after
    index = np.flatnonzero(hits)
    if index.size == 0:
        raise MeasureError(f"no {edge} through {level:.4g} after {after:.4g} s")
    k = index[0]
    t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
    return max(t0 + (level - v0) * (t1 - t0) / (v1 - v0), after)


def later_of(first, second):
    """The later of two instants; a missing or non-finite one raises."""
    for t in (first, second):
        if t is None or not np.isfinite(t):
            raise MeasureError("an output never crossed")
    return max(first, second)


def worst(cases):
    """The case with the longest resolve time; cases is a list of dicts."""
    if not cases:
        raise MeasureError("no resolve cases")
    for case in cases:
        if not np.isfinite(case.get("resolve", np.nan)):
            raise MeasureError("a resolve case has no time")
    return max(cases, key=lambda case: case["resolve"])


def local_gain(inputs, outputs, at):
    """Slope of outputs against inputs at `at`, from the two samples around it."""
    inputs, outputs = _waveform(inputs, outputs)
    if not inputs[0] < at < inputs[-1]:
        raise MeasureError("gain point outside the sweep")
    k = int(np.searchsorted(inputs, at)) - 1
    k = min(max(k, 1), len(inputs) - 3)
    return (outputs[k + 2] - outputs[k - 1]) / (inputs[k + 2] - inputs[k - 1])


def draw_mismatch(seed, instances=MISMATCH, sigma=SIGMA):
    """delvtrand values for every instance of the bench from a named seed."""
    values = {}
    for instance, params in instances.items():
        key = int.from_bytes(hashlib.sha256(f"{seed}/{instance}".encode()).digest()[:8], "little")
        draws = np.random.default_rng(key).normal(0.0, sigma, len(params))
        values[instance] = dict(zip(params, draws))
    return values


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def edge_time(n):
    return FIRST_EDGE + n * PERIOD


def input_pwl(levels):
    """PWL points holding levels[n] over the ck edge of cycle n."""
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        start = edge_time(n - 1) + INPUT_MOVE
        points += [(start, levels[n - 1]), (start + SOURCE_EDGE, levels[n])]
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def clock_source(name, node, inverted):
    low, high = ("vdd", "0") if inverted else ("0", "vdd")
    start = FIRST_EDGE - SOURCE_EDGE / 2
    width = PERIOD / 2 - SOURCE_EDGE
    return (f"V{name} {node}_s 0 PULSE({{{low}}} {{{high}}} {start:.6e} {SOURCE_EDGE:.6e} "
            f"{SOURCE_EDGE:.6e} {width:.6e} {PERIOD:.6e})\n"
            f"R{name} {node}_s {node} 100")


def instance_params(values):
    return " ".join(f"{name}={value:.6e}" for name, value in values.items())


MUX_LOAD = """.subckt mux_load in ck ckb vdd vss
Ntn  x   ck  in  vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}
Ntp  x   ckb in  vdd pmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}
Nxp  xb  x   vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}
Nxn  xb  x   vss vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}
Nop  ob  x   vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}
Non  ob  x   vss vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}
Cw1  x   vss {cw_local}
Cw2  xb  vss {cw_local}
Cw3  ob  vss {cw_local}
.ends mux_load"""


def dac_pins(code):
    """Code pins of a thresh_dac instance, code7 first, as vdd and 0 nodes."""
    return ["vdd" if bit else "0" for bit in dac_bits(code)]


def circuit(corner, seed, levels, codes=TRIM_CODES):
    """Everything but the analysis, for one seed and one input sequence."""
    dvt = draw_mismatch(seed)
    dacs, slicers = [], []
    for name, clock in zip(SLICERS, ("ck", "ck", "ckb", "ckb")):
        tag = name[1:]
        dacs.append(f"Xdac_{tag} {' '.join(dac_pins(codes[tag]))} thp_{tag} thn_{tag} vdd 0 thresh_dac")
        slicers.append(f"{name} outp outn thp_{tag} thn_{tag} {clock} q_{tag} qb_{tag} 0 vdd 0 slicer "
                       f"{instance_params(dvt[name])}")
    return f"""{corner.includes()}

* qb of the measured slicer gets a mux_load, the path from a dfe_mux input
* through its selected gate (open while ck is high) to the storage and
* output inverters.
{MUX_LOAD}

* supplies and reference
Vvdd vdd 0 {{vdd}}
Vref vref_s 0 {{0.7*vddq}}
Rref vref_s vref 100

* data at the preamp input, 50 ohm like the terminated pad
Vdc in_dc 0 {{0.7*vddq}}
Vstep in_s in_dc PWL({input_pwl(levels)})
Rin in_s in 50

* quadrature source and clock buffers
{clock_source("i", "ci", False)}
{clock_source("ib", "cib", True)}
Xcbe ci ck vdd 0 clk_buf
Xcbo cib ckb vdd 0 clk_buf
Cck ck 0 {{cw_clock}}
Cckb ckb 0 {{cw_clock}}

* preamp and its route to four slicers, taken as long as a clock net
Xpre in vref 0 outp outn 0 vdd 0 preamp {instance_params(dvt["xpre"])}
Cwp outp 0 {{cw_clock}}
Cwn outn 0 {{cw_clock}}

* each slicer has its own threshold DAC, as in the receive slice, and even_hi
* is the one measured
{chr(10).join(dacs)}
{chr(10).join(slicers)}

* dfe_mux passes the hi slicers (sel_force and sel high)
Xmux q_eh q_el q_oh q_ol ck ckb vdd vdd vdd d_even d_odd vdd 0 dfe_mux
Cde d_even 0 1f
Cdo d_odd 0 1f
Xqbl qb_eh ck ckb vdd 0 mux_load

* Every output latch starts from a 0. With both sides of a slicer alike, gmin
* stepping gave up on the keeper pairs, and the fallback left them balanced.
.option noopiter
.ic {" ".join(f"v(q_{name[1:]})=0 v(qb_{name[1:]})={{vdd}}" for name in SLICERS)}
"""


def transient_deck(corner, seed, levels, title, largest_step=STEP):
    stop = edge_time(len(levels) - 1) + SAMPLE_AFTER + 40e-12
    return f"""* slicer bench {title} {seed} {corner.name}
{circuit(corner, seed, levels)}
.control
tran {STEP} {stop:.6e} 0 {largest_step}
wrdata tran.txt {" ".join(TRACES)}
echo end_of_run
.endc
.end
"""


def sweep_deck(corner, seed):
    """DC transfer of the preamp alone; its capacitive load plays no part."""
    dvt = draw_mismatch(seed)
    return f"""* slicer bench preamp sweep {seed} {corner.name}
{corner.includes()}

Vvdd vdd 0 {{vdd}}
Vref vref_s 0 {{0.7*vddq}}
Rref vref_s vref 100
Vdc in_dc 0 {{0.7*vddq}}
Vstep in_s in_dc 0
Rin in_s in 50
Xpre in vref 0 outp outn 0 vdd 0 preamp {instance_params(dvt["xpre"])}

.control
dc vstep {-GAIN_SPAN:.6e} {GAIN_SPAN:.6e} {GAIN_STEP:.6e}
wrdata sweep.txt v(outp)-v(outn)
echo end_of_run
.endc
.end
"""


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def ck_edges(table, vdd, count):
    edges, after = [], 0.0
    for _ in range(count):
        t = crossing(table["time"], table["v(ck)"], vdd / 2, "rise", after)
        edges.append(t)
        after = t + PERIOD / 2
    return np.array(edges)


def decisions(table, vdd, count, strict=True):
    """Decision at each ck edge, read SAMPLE_AFTER later.

    A search step can sit within microvolts of the offset, where the slicer is
    still resolving when read; with strict False such a read takes the sign of
    q - qb and is left to the bracket's ambiguous zone.
    """
    edges = ck_edges(table, vdd, count)
    q = np.interp(edges + SAMPLE_AFTER, table["time"], table["v(q_eh)"]) / vdd
    qb = np.interp(edges + SAMPLE_AFTER, table["time"], table["v(qb_eh)"]) / vdd
    settled = (np.abs(q - 0.5) > 0.3) & (np.abs(qb - 0.5) > 0.3) & ((q > 0.5) != (qb > 0.5))
    if strict and not np.all(settled):
        raise MeasureError("q and qb not at opposite rails when read")
    return (q > qb).astype(int)


def resolve_case(table, vdd, edge, positive):
    """Resolve time and its three parts for the decision at one ck edge.

    resolve is the ck edge (vdd/2) to the later of q and qb crossing vdd/2.
    integration runs from the edge until the mean of sa_p and sa_n falls to
    0.8 vdd, regeneration from there until the falling one of them crosses
    vdd/2, and latch from there until the later of q and qb crosses vdd/2.
    """
    time = table["time"]
    falling_sa = table["v(xeh.sa_p)"] if positive else table["v(xeh.sa_n)"]
    q_edge, qb_edge = ("rise", "fall") if positive else ("fall", "rise")
    t_q = crossing(time, table["v(q_eh)"], vdd / 2, q_edge, edge)
    t_qb = crossing(time, table["v(qb_eh)"], vdd / 2, qb_edge, edge)
    t_out = later_of(t_q, t_qb)
    common = (table["v(xeh.sa_p)"] + table["v(xeh.sa_n)"]) / 2
    t_int = crossing(time, common, 0.8 * vdd, "fall", edge)
    t_reg = crossing(time, falling_sa, vdd / 2, "fall", edge)
    return {"resolve": t_out - edge, "integration": t_int - edge,
            "regeneration": t_reg - t_int, "latch": t_out - t_reg}


def run_decks(corner, folder, decks):
    results = spice.run_all(min(2, corner.jobs), folder, decks)
    return [work for _, work in results]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def check_cells(corner):
    text = corner.netlist.read_text().lower()
    missing = [cell for cell in CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M)]
    if missing:
        raise SimulationError("netlist lacks " + " ".join(missing))


def staircase(levels):
    return [levels[0]] * WARMUP + list(levels)


def conditioned(levels, low):
    """Each level judged right after a decision at low."""
    sequence = [low] * WARMUP
    for level in levels:
        sequence += [low, level]
    return sequence


def judged(read):
    """Decisions on the levels of a conditioned staircase.

    read holds every decision of the run, warm-up included. The levels that set
    the history must all read 0, or the run says nothing about the others.
    """
    read = np.asarray(read)
    if read.ndim != 1 or read.size <= WARMUP or (read.size - WARMUP) % 2:
        raise MeasureError("decisions do not fit a conditioned staircase")
    read = read[WARMUP:]
    if np.any(read[0::2] != 0):
        raise MeasureError("a level that sets the history read 1")
    return read[1::2]


def zero_crossing(inputs, outputs):
    """Input at which the swept output passes zero, interpolated."""
    inputs, outputs = _waveform(inputs, outputs)
    t = crossing(inputs, outputs, 0.0, "rise", inputs[0])
    return t


def search(corner, folder, kind, ranges):
    """One staircase a seed over its range; returns the bracketing pair or the shift to try."""
    decks = [(f"{kind}_{seed}", transient_deck(corner, seed, staircase(ranges[seed]), kind, SEARCH_STEP))
             for seed in ranges]
    found = {}
    for seed, work in zip(ranges, run_decks(corner, folder, decks)):
        table = spice.read_table(work / "tran.txt")
        read = decisions(table, corner.vdd, len(ranges[seed]) + WARMUP, strict=False)[WARMUP:]
        if np.all(read == 1) or np.all(read == 0):
            found[seed] = int(np.all(read == 0)) * 2 - 1
        else:
            found[seed] = bracket(ranges[seed], read)
    return found


def fine_search(corner, folder, ranges, before):
    """Bracket of the threshold after a clean 0, for every seed.

    Every level is judged right after a level well below the threshold, so no
    judged decision follows one that was still resolving when clk fell, and
    the staircase must read clean.
    """
    decks = [(f"fine_{seed}", transient_deck(corner, seed, conditioned(ranges[seed], before[seed]), "fine",
                                             SEARCH_STEP))
             for seed in ranges]
    found = {}
    for seed, work in zip(ranges, run_decks(corner, folder, decks)):
        table = spice.read_table(work / "tran.txt")
        count = WARMUP + 2 * len(ranges[seed])
        try:
            found[seed] = bracket(ranges[seed], judged(decisions(table, corner.vdd, count, strict=False)), zone=1)
        except MeasureError as exc:
            raise MeasureError(f"{seed}: {exc}") from exc
    return found


def main(corner):
    check_cells(corner)
    vdd = corner.vdd
    folder = corner.dir / "slicer"

    # preamp transfer and its own offset
    works = run_decks(corner, folder, [(f"sweep_{seed}", sweep_deck(corner, seed)) for seed in SEEDS])
    sweeps, centre = {}, {}
    for seed, work in zip(SEEDS, works):
        table = spice.read_table(work / "sweep.txt")
        sweeps[seed] = (table["v-sweep"], table["v(outp)-v(outn)"])
        centre[seed] = zero_crossing(*sweeps[seed])

    # coarse search, moved by a whole span while the offset lies outside it
    ranges = {seed: centre[seed] + np.linspace(-COARSE_SPAN, COARSE_SPAN, SEARCH_LEVELS) for seed in SEEDS}
    spacing = 2 * COARSE_SPAN / (SEARCH_LEVELS - 1)
    brackets, below, above = {}, {}, {}
    for attempt in range(SEARCH_SHIFTS + 1):
        pending = {seed: ranges[seed] for seed in SEEDS if seed not in brackets}
        if not pending:
            break
        for seed, result in search(corner, folder, f"coarse{attempt}", pending).items():
            if isinstance(result, tuple):
                brackets[seed] = result
                continue
            if result > 0:
                below[seed] = ranges[seed][-1]
            else:
                above[seed] = ranges[seed][0]
            # Two ranges that meet at one level can read it both ways, so a
            # reversal brackets the offset around the level they share.
            if seed in below and seed in above:
                low, high = sorted((below[seed], above[seed]))
                brackets[seed] = (low - spacing, high + spacing)
            else:
                ranges[seed] = ranges[seed] + result * 2 * COARSE_SPAN
    lost = [seed for seed in SEEDS if seed not in brackets]
    if lost:
        raise MeasureError("offset not found within the search for " + " ".join(lost))

    # Fine search, each level judged after a 0 at a coarse step below the range.
    # The range reaches past the coarse bracket, because the coarse staircase
    # judged each level after the one below it.
    fine, before = {}, {}
    for seed in SEEDS:
        bottom, top = brackets[seed]
        margin = FINE_MARGIN * (top - bottom)
        fine[seed] = np.linspace(bottom - margin, top + margin, FINE_LEVELS)
        before[seed] = fine[seed][0] - spacing
    offset, gain, fine_brackets = {}, {}, fine_search(corner, folder, fine, before)
    for seed in SEEDS:
        offset[seed] = sum(fine_brackets[seed]) / 2
        gain[seed] = local_gain(*sweeps[seed], offset[seed])
        if not 1.0 < gain[seed] < 3.0:
            raise MeasureError(f"{seed}: preamp gain {gain[seed]:.3g} is not plausible")

    # 20 mV beyond the offset at the slicer input, both polarities. Each level
    # is taken from the near end of the fine bracket, so the true overdrive is
    # 20 mV at most and the figure errs on the slow side.
    sequence = {}
    for seed in SEEDS:
        step = OVERDRIVE / gain[seed]
        bottom, top = fine_brackets[seed]
        sequence[seed] = [bottom + step, top - step, bottom + step]
    decks = [(f"resolve_{seed}", transient_deck(corner, seed, sequence[seed], "resolve")) for seed in SEEDS]
    cases = []
    for seed, work in zip(SEEDS, run_decks(corner, folder, decks)):
        table = spice.read_table(work / "tran.txt")
        count = len(sequence[seed])
        read = decisions(table, vdd, count)
        if list(read) != [1, 0, 1]:
            raise MeasureError(f"{seed}: wrong decisions {list(read)} at 20 mV beyond the offset")
        edges = ck_edges(table, vdd, count)
        for n, positive in ((count - 2, False), (count - 1, True)):
            case = resolve_case(table, vdd, edges[n], positive)
            case.update(seed=seed, positive=positive)
            cases.append(case)

    slowest = worst(cases)
    emit("resolve_ps", slowest["resolve"] * 1e12, "{:.2f}")
    emit("integration_ps", slowest["integration"] * 1e12, "{:.2f}")
    emit("regeneration_ps", slowest["regeneration"] * 1e12, "{:.2f}")
    emit("latch_ps", slowest["latch"] * 1e12, "{:.2f}")
    emit("preamp_gain", float(np.mean(list(gain.values()))), "{:.3f}")
    for seed in SEEDS:
        emit(f"offset_{seed}_mv", offset[seed] * gain[seed] * 1e3, "{:.2f}")

    # level spacing of the fine search, at the slicer input
    emit("fine_step_mv", max((fine[seed][1] - fine[seed][0]) * gain[seed] for seed in SEEDS) * 1e3, "{:.2f}")

    # trim codes that null each path, before any DFE tap is added
    codes = max(abs(offset[seed] * gain[seed]) for seed in SEEDS) / DAC_STEP
    emit("trim_code_max", codes, "{:.1f}")
    if codes > DAC_CODES:
        raise MeasureError(f"a path offset needs {codes:.0f} DAC codes, beyond full scale")
    print(f"worst case: seed {slowest['seed']}, {'positive' if slowest['positive'] else 'negative'} input",
          flush=True)
