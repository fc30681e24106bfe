# ------------------------------------------------------------------------------
# lane_bench.py   transistor lane with the codes the logic trained
# ------------------------------------------------------------------------------
"""The lane is bit 3 of the byte. Its codes are those the logic found on the
model of this corner (training.py): the receive phase, the VREF code, the four
DAC codes (trim plus or minus the tap, with the VREF residue), the DFE enable
and the ZQ code. Its data leaves the DRAM driver with bit 3's board skew, so
that a code means the same instant in the model and in the lane. A cal run at
the read's codes checks each trim within one code and settles the duty loop,
whose filter nodes then start the reads. The long read (DFE on) and the short
read (DFE off) run side by side, with the long write at tt.

Mismatch and data seeds are those of rx_deck.py.
"""

import re

import numpy as np

import mixer_decks
import spice
import training
from measure import MeasureError, compare_bits, crossings, energy_per_bit, eye_width, sample
from rx_deck import (AGGRESSOR_SEEDS, BITS, DCC_NODES, DCC_PATH, I_RISE, MISMATCH, PERIOD, PIN_EDGE,
                     RATE, SEED, SLICER_NODES, SYNC_FALL, SYNC_FALL_TX, UI, VICTIM_SEED, WRITE_SEED,
                     RX_MIXER_PINS, VREF_PINS, aggressor_bits, cpu_seconds, dac_bits, data_pwl, deck,
                     draw_mismatch, mixer_ic, mixer_levels, pin_sources, run_decks, vref_levels,
                     word_sources, write_deck)
from spice import emit
from model.agreement import lane_eye_width
from model.prbs import named_prbs

# ------------------------------------------------------------------------------
# Lane settings
# ------------------------------------------------------------------------------
MIN_COMPARED  = 254
MAX_SHIFT     = 96
LEAD_UI       = 4               # data starts this many UI after the first I edge
WRITE_FLIGHT  = 2.0e-9          # first written bit reaches the DRAM pad after this
WRITE_TAIL    = 2.0e-9          # serializer and long channel delay after the last word
WRITE_CORNERS = ("tt",)         # the write is a stretch row, run at typical only
WRITE_CODE    = 0               # transmit phase; the DRAM sampler searches its own phase
CAL_SETTLE    = 2               # cycles at the trained trims before the check
CAL_HOLD      = 4               # cycles at each checked code
CAL_WAIT      = 2               # periods from a code change to the first judged edge
CAL_BELOW     = 1               # checked code under the trim, which must read 1
CAL_ABOVE     = 2               # checked code over the trim, which must read 0
CAL_MARGIN    = 0.2e-9          # from the end of cal to the fall of sync


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def lane_codes(trained):
    """Pins of the lane's bit from one channel's training."""
    bit = trained["bits"][training.LANE_BIT]
    return {"phase": bit["rx"] & 0xFF, "vref": bit["vref"], "dac": dict(bit["dac"]),
            "trims": dict(bit["trims"]), "dfe_en": trained["dfe"], "zq": trained["zq"]}


def data_start(skew):
    """First bit of the DRAM driver: whole UI after I, plus the lane bit's skew.

    The model launches bit n at n*UI after an I edge, so the lane's data must
    start a whole number of UI after the deck's I edge for a phase code to
    mean the same instant in both.
    """
    return I_RISE + LEAD_UI * UI + skew


# ------------------------------------------------------------------------------
# Cal prefix
# ------------------------------------------------------------------------------
# A read starts with the preamp in cal while the channel's first bits are still
# in flight: each slicer holds its trim, then trim - 1 and trim + 2, and the
# read's own codes follow before sync falls. Training loads the last code that
# reads 1, so the null lies between trim and trim + 1, and the two checked
# codes pass a null up to one code either side of that interval. trim + 1 is
# not checked, because a null a fraction of a code under it reads 1 and 0 by
# turns on transistors (lane note 9).

def cal_schedule(trims, read):
    """Codes and change times of each slicer's DAC, and the end of cal.

    Codes change half a period after an I edge, away from every slicer edge
    the table can place.
    """
    plan = {}
    change = [I_RISE + (n + 0.5) * PERIOD for n in (CAL_SETTLE, CAL_SETTLE + CAL_HOLD,
                                                    CAL_SETTLE + 2 * CAL_HOLD)]
    for name, trim in trims.items():
        plan[name] = ([trim, trim - CAL_BELOW, trim + CAL_ABOVE, read[name]], [0.0] + change)
    end = change[-1]
    if end + CAL_MARGIN > SYNC_FALL:
        raise ValueError("the cal prefix runs into sync")
    return plan, end


def stepped_pwl(prefix, pins, levels, changes, vdd):
    """PWL sources for a bus, levels[j] (one per pin) held from changes[j] on."""
    lines = []
    for position, pin in enumerate(pins):
        steps = [level[position] * vdd for level in levels]
        points = [(0.0, steps[0])]
        for when, before, after in zip(changes[1:], steps[:-1], steps[1:]):
            points += [(when - PIN_EDGE / 2, before), (when + PIN_EDGE / 2, after)]
        lines.append(f"V{prefix}{pin} {pin} 0 PWL({' '.join(f'{t:.6e} {v:.6g}' for t, v in points)})")
    return "\n".join(lines)


def read_pins(codes, vdd):
    """Register pins of a read: the cal prefix, then the trained codes."""
    dfe = codes["dfe_en"]
    plan, end = cal_schedule(codes["trims"], codes["dac"])
    lines = [pin_sources("m", RX_MIXER_PINS, mixer_levels(codes["phase"])),
             pin_sources("r", VREF_PINS, vref_levels(codes["vref"]))]
    for name in SLICER_NODES:
        dac_codes, changes = plan[name]
        lines.append(stepped_pwl("d", [f"{name}{b}" for b in range(7, -1, -1)],
                                 [dac_bits(code) for code in dac_codes], changes, vdd))
    lines.append(stepped_pwl("c", ["cal"], [[1], [0]], [0.0, end], vdd))
    lines.append(pin_sources("c", ["dfe_en", "pd_lo", "sel_force", "sel", "term_en_n", "vref_en"],
                             [dfe, 0 if dfe else 1, 0, 0, 0, 1]))
    return "\n".join(lines), plan, end


def cal_decisions(table, vdd, plan):
    """Decisions of each slicer at its lower and upper checked code.

    A code is judged at every edge of the slicer's clock that falls CAL_WAIT
    periods or more after the code was set and a quarter period before the next
    change, read just before the following edge. The wait covers the DAC's
    output, which settles with a time constant of about 100 ps at tt (lane
    note 9). Returns {slicer: (lower reads, upper reads)}.
    """
    t = table["time"]
    found = {}
    for name, node in SLICER_NODES.items():
        clock = table["v(xrx.ck)"] if name[0] == "e" else table["v(xrx.ckb)"]
        edges = crossings(t, clock, vdd / 2, "rise")
        codes, changes = plan[name]
        bounds = list(changes) + [t[-1]]
        reads = []
        for step in (1, 2):
            inside = edges[(edges > bounds[step] + CAL_WAIT * PERIOD) & (edges < bounds[step + 1] - PERIOD / 4)]
            inside = inside[inside + PERIOD < t[-1]]
            if len(inside) < 1:
                raise MeasureError(f"cal check of {name}: {len(inside)} edges at code {codes[step]}")
            level = sample(t, table[f"v({node})"], inside + PERIOD - 2e-12)
            reads.append([int(v > vdd / 2) for v in level])
        found[name] = tuple(reads)
    return found


def cal_misses(found, slicers=tuple(SLICER_NODES)):
    """Slicers of those named that do not decide 1 below and 0 above their trim in every read."""
    missed = []
    for name in slicers:
        lower, upper = found[name]
        if not lower or not upper:
            raise MeasureError(f"cal check of {name} has no reads")
        if any(r != 1 for r in lower) or any(r != 0 for r in upper):
            missed.append(name)
    return missed


def preamp_offset(table, plan, end):
    """Mean of sp - sn over the checked codes in cal, the preamp's own output offset."""
    t = table["time"]
    after = max(changes[1] for _, changes in plan.values())
    window = (t > after) & (t < end)
    if np.count_nonzero(window) < 10:
        raise MeasureError("the run holds no cal window to read the preamp's offset")
    return float(np.mean((table["v(xrx.sp)"] - table["v(xrx.sn)"])[window]))


def path_thresholds(parity, previous, dac, nulls, lsb, dfe_en, offset=0.0):
    """Each slicer path's effective threshold at the slicer input, one per instant.

    The even instants use eh or el and the odd ones oh or ol, hi after a 1 and
    lo after a 0 with the DFE on, hi alone with it off. A path decides 1 where
    sp - sn exceeds offset + (dac - null) * lsb, null being the code that
    balances it in cal, where the preamp's input is at VREF and sp - sn sits
    at its own offset.
    """
    parity = np.asarray(parity)
    previous = np.asarray(previous)
    if parity.shape != previous.shape:
        raise MeasureError("one previous bit for each instant is needed")
    out = np.empty(parity.shape)
    for side in ("e", "o"):
        for level, chosen in (("h", previous == 1 if dfe_en else np.ones(previous.shape, bool)),
                              ("l", previous == 0 if dfe_en else np.zeros(previous.shape, bool))):
            path = side + level
            mask = (parity == side) & chosen
            out[mask] = offset + (dac[path] - nulls[path]) * lsb
    return out


# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------

def received_bits(table, vdd):
    """Deser words read at the falling edges of ck_div, q0 first."""
    t = table["time"]
    edges = crossings(t, table["v(ck_div)"], vdd / 2, "fall")
    edges = edges[edges > SYNC_FALL]
    if len(edges) < 4:
        raise MeasureError("ck_div hardly toggles")
    # the first word may hold bits from before the divider started
    edges = edges[1:]
    words = np.array([sample(t, table[f"v(q{b})"], edges) > vdd / 2 for b in range(8)])
    return words.T.reshape(-1).astype(int), edges


def sampling_instants(table, vdd, start, count, cursor, after):
    """Rising edges of ck and ckb after `after`, the bit each decides, and its parity.

    The bit is the one whose main cursor, `cursor` after its leading boundary,
    lies nearest the edge. Parity is "e" for a ck edge and "o" for a ckb edge.
    """
    t = table["time"]
    even = crossings(t, table["v(xrx.ck)"], vdd / 2, "rise")
    odd = crossings(t, table["v(xrx.ckb)"], vdd / 2, "rise")
    instants = np.concatenate([even, odd])
    parity = np.array(["e"] * len(even) + ["o"] * len(odd))
    order = np.argsort(instants)
    instants, parity = instants[order], parity[order]
    index = np.rint((instants - start - cursor) / UI).astype(int)
    keep = (index >= 1) & (index < count) & (instants > after) & (instants < t[-1] - UI)
    return instants[keep], index[keep], parity[keep]


def analysis_seconds(log):
    """ngspice's own analysis time of a run, from its rusage line."""
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", log, re.M)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} analysis time lines in a run's log, expected one")
    return float(found[0])


def eye_error_pct(model, lane):
    if not lane > 0:
        raise MeasureError(f"lane eye {lane} is not open, no agreement figure")
    return abs(model - lane) / lane * 100


# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

def sampled_write(time, pad, vref, sent, start, ui=UI, step=1e-12, min_bits=MIN_COMPARED):
    """Errors of an ideal DRAM sampler at the centre of its error-free phases.

    Bits are read at start + k*ui + phase against vref, for phases one step
    apart over one UI, each at its best shift into sent. Returns (errors,
    bits, open share of the UI); with no error-free phase, the fewest errors.
    """
    phases = np.arange(0.0, ui, step)
    count = int((time[-1] - start - ui) / ui)
    results = []
    for phase in phases:
        at = start + phase + ui * np.arange(count)
        read = (sample(time, pad, at) > vref).astype(int)
        results.append(compare_bits(sent, read, MAX_SHIFT, min_bits))
    clean = np.array([r[0] == 0 for r in results])
    if not clean.any():
        best = min(results, key=lambda r: r[0])
        return best[0], best[1], 0.0
    # longest clean run round the UI's ends, and its middle
    doubled = np.concatenate([clean, clean])
    best_len, best_end, run = 0, 0, 0
    for k, ok in enumerate(doubled):
        run = run + 1 if ok else 0
        if run > best_len:
            best_len, best_end = run, k
    best_len = min(best_len, len(clean))
    middle = (best_end - best_len // 2) % len(clean)
    errors, bits, _ = results[middle]
    return errors, bits, best_len * step / ui


def word_loads(table, vdd):
    """Falling edges of the serializer's ck_div after sync, where it takes d7..d0."""
    edges = crossings(table["time"], table["v(ck_div)"], vdd / 2, "fall")
    edges = edges[edges > SYNC_FALL_TX]
    if len(edges) < 2:
        raise MeasureError("serializer ck_div hardly toggles")
    if abs(edges[1] - edges[0] - 4 * PERIOD) > 5e-12:
        raise MeasureError("serializer ck_div is not a quarter of the clock")
    return edges


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(corner):
    start = cpu_seconds()
    work = corner.dir / "lane"
    work.mkdir(parents=True, exist_ok=True)

    # characterisation and training on the model, as the model bench does
    params, trained, skew = training.characterise_and_train(corner, work)
    codes = {channel: lane_codes(trained[channel]) for channel in ("long", "short")}
    begin = data_start(skew)
    emit("lane_bit_skew_ps", skew * 1e12)
    for channel, found in codes.items():
        emit(f"rx_code_{channel}", found["phase"])
        emit(f"vref_code_{channel}", found["vref"])
        for name in SLICER_NODES:
            emit(f"dac_{name}_{channel}", found["dac"][name])
            emit(f"trim_{name}_{channel}", found["trims"][name])
    emit("tap_code", trained["long"]["tap"])
    emit("zq_code", codes["long"]["zq"])

    # duty loop start values at each read code, serializer start
    mismatch = draw_mismatch()
    mix = {f"dvt_{p}": mismatch[f"mm_mix_{p}"] for p in MISMATCH["mix"]}
    decks = [(f"start_{channel}", mixer_decks.start_deck(corner, found["phase"], mixer_decks.RX_LOAD_FINS, mix))
             for channel, found in codes.items()]
    write = corner.name in WRITE_CORNERS
    if write:
        transmit = {f"dvt_{p}": value for p, value in
                    zip(MISMATCH["mix"], draw_mismatch(f"{SEED}-tx", "mt").values())}
        decks.append(("start_write", mixer_decks.start_deck(corner, WRITE_CODE, mixer_decks.TX_LOAD_FINS,
                                                            transmit)))
        decks.append(("tx_start", write_deck(corner, "serializer start", codes["long"]["zq"],
                                             word_sources([[1] * 8], [0.0], corner.vdd),
                                             SYNC_FALL_TX + 1.5e-9, ["v(ck_div)"], None, channel=None)))
    results = run_decks(corner, work, decks)
    ics = {channel: mixer_ic(mixer_decks.start_state(results[f"start_{channel}"][1]), corner.vdd)
           for channel in codes}
    if write:
        ics["write"] = mixer_ic(mixer_decks.start_state(results["start_write"][1]), corner.vdd,
                                path="xtx.", sync=None)

    # reads side by side, and the write at typical
    sent = named_prbs(VICTIM_SEED, BITS)
    neighbours = [aggressor_bits(seed) for seed in AGGRESSOR_SEEDS]
    aggressors = tuple(data_pwl(corner, bits, start=begin) for bits in neighbours)
    stop = begin + (BITS + 4) * UI
    probes = (["v(xrx.sp)", "v(xrx.sn)", "v(xrx.ck)", "v(xrx.ckb)", "v(ck_div)", "i(vrx)", "i(vref)"]
              + [f"v({node})" for node in SLICER_NODES.values()]
              + [f"v(q{b})" for b in range(8)] + [f"v({DCC_PATH}{n})" for n in DCC_NODES])
    runs, plans = [], {}
    for channel in codes:
        pins, plan, end = read_pins(codes[channel], corner.vdd)
        plans[channel] = (plan, end)
        runs.append((f"read_{channel}", deck(corner, f"read {channel}", channel, data_pwl(corner, sent, start=begin),
                                             stop, pins, probes, ics[channel], aggressors)))
    if write:
        loads = word_loads(spice.read_table(results["tx_start"][1] / "waves.txt"), corner.vdd)
        written = named_prbs(WRITE_SEED, BITS)
        words = [written[8 * m:8 * m + 8] for m in range(BITS // 8)]
        word_times = [loads[0] + m * 4 * PERIOD for m in range(len(words))]
        tx_aggressors = tuple(data_pwl(corner, bits, start=word_times[0]) for bits in neighbours)
        runs.append(("write_long", write_deck(corner, "write long", codes["long"]["zq"],
                                              word_sources(words, word_times, corner.vdd),
                                              word_times[-1] + WRITE_TAIL, ["v(dram)"], ics["write"],
                                              "long", tx_aggressors, tx_code=WRITE_CODE)))
    results = run_decks(corner, work, runs)

    if write:
        waves = spice.read_table(results["write_long"][1] / "waves.txt")
        errors, compared, open_share = sampled_write(waves["time"], waves["v(dram)"], 0.7 * corner.vddq,
                                                     written, word_times[0] + WRITE_FLIGHT)
        emit("errors_write", errors)
        emit("bits_write", compared)
        emit("eye_write_sampled_ui", open_share)

    dac_lsb = params["dac_lsb"]
    misses = 0
    offsets = {}
    for channel in codes:
        waves = spice.read_table(results[f"read_{channel}"][1] / "waves.txt")

        # cal prefix: each null near its trim, and the preamp's offset;
        # with the DFE off the lo slicers are powered down and never trimmed
        plan, end = plans[channel]
        trimmed = tuple(SLICER_NODES) if codes[channel]["dfe_en"] else ("eh", "oh")
        missed = cal_misses(cal_decisions(waves, corner.vdd, plan), trimmed)
        for name in missed:
            print(f"cal check: slicer {name} does not read 1 at trim - {CAL_BELOW} and 0 at trim + {CAL_ABOVE} "
                  f"({channel} read)", flush=True)
        misses += len(missed)
        offsets[channel] = preamp_offset(waves, plan, end)
        emit(f"preamp_offset_{channel}_mv", offsets[channel] * 1e3)

        received, word_edges = received_bits(waves, corner.vdd)
        errors, compared, shift = compare_bits(sent, received, MAX_SHIFT, MIN_COMPARED)
        emit(f"errors_{channel}", errors)
        emit(f"bits_{channel}", compared)
        emit(f"bits_simulated_{channel}", BITS)
        emit(f"shift_{channel}", shift)

        # conditioned eye at the slicer input over the compared bits, at each
        # path's own threshold; the model's waveform carries no preamp offset
        response = training.slicer_response(params, channel)
        instants, index, parity = sampling_instants(waves, corner.vdd, begin, BITS,
                                                    response.victim.cursor_time, word_edges[0])
        bits = np.asarray(sent)[index]
        previous = np.asarray(sent)[index - 1]
        nulls = {name: params[f"trim_{name}"] for name in SLICER_NODES}
        found = codes[channel]
        lane_threshold = path_thresholds(parity, previous, found["dac"], nulls, dac_lsb, found["dfe_en"],
                                         offsets[channel])
        model_threshold = path_thresholds(parity, previous, found["dac"], nulls, dac_lsb, found["dfe_en"])
        t = waves["time"]
        width = eye_width(t, waves["v(xrx.sp)"] - waves["v(xrx.sn)"], instants, bits, lane_threshold, UI)
        emit(f"eye_{channel}_ui", width)
        model = lane_eye_width(params, channel, sent, neighbours, begin, instants, model_threshold,
                               bits=bits, vref=found["vref"], response=response)
        emit(f"eye_{channel}_model_ui", model)
        emit(f"eye_{channel}_model_error_pct", eye_error_pct(model, width))
        if channel == "long":
            emit("eye_model_error_pct", eye_error_pct(model, width))

        # filter start, each node's chop-period mean at the first compared
        # bit against its mean over the last chop period
        for node in DCC_NODES:
            error = mixer_decks.start_error(t, waves[f"v({DCC_PATH}{node})"], instants[0])
            emit(f"dcc_{node}_start_error_mv_{channel}", error * 1e3)
        emit(f"read_cpu_s_per_bit_{channel}", analysis_seconds(results[f"read_{channel}"][0]) / BITS)
        if channel == "long":
            window = (instants[0], instants[-1])
            rx = energy_per_bit(t, -waves["i(vrx)"], corner.vdd, *window, RATE)
            ref = energy_per_bit(t, -waves["i(vref)"], corner.vddq, *window, RATE)
            emit("rx_energy_pj", (rx + ref) * 1e12)

    emit("cal_check_misses", misses)
    seconds = cpu_seconds() - start
    emit("cpu_s_per_bit", seconds / (2 * BITS))
