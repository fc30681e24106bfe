# ------------------------------------------------------------------------------
# lane_bench.py   transistor lane: PRBS7 reads and write through the channel
# ------------------------------------------------------------------------------
"""Codes are found inside the run: the receive phase from the channel's pulse
peak through the mixer's measured phase table, the DFE tap from the pulse's
first post-cursor, and the slicer trims from a transistor search with the
preamp in cal. The long read (DFE on), the short read (DFE off) and the long
write then run side by side.

Mismatch and data seeds are those of rx_deck.py.
"""

import math

import numpy as np

import mixer_decks
import spice
import zq_decks
from measure import MeasureError, compare_bits, crossings, energy_per_bit, eye_width, sample
from rx_deck import (AGGRESSOR_SEEDS, BITS, DATA_START, DCC_NODES, DCC_PATH, I_RISE,
                     MISMATCH, PERIOD, PIN_EDGE, RATE, SLICER_NODES, SYNC_FALL, SYNC_FALL_TX,
                     UI, VICTIM_SEED, WRITE_SEED, RX_MIXER_PINS, aggressor_bits, cpu_seconds,
                     dac_bits, data_pwl, deck, draw_mismatch, mixer_levels, pin_sources,
                     run_decks, run_one, rx_pins, saturate, word_sources, write_deck, zero_codes)
from spice import emit
from model.prbs import named_prbs

# ------------------------------------------------------------------------------
# Lane settings
# ------------------------------------------------------------------------------
MIN_COMPARED = 254
WRITE_FLIGHT = 2.0e-9           # first written bit reaches the DRAM pad after this
WRITE_TAIL   = 2.0e-9           # serializer and long channel delay after the last word
PULSE_AT     = 0.3e-9           # the one low bit of the pulse run
PULSE_STOP   = 2.0e-9           # past the long channel's first post-cursor
MAX_SHIFT    = 96
DAC_LSB      = 1.25e-3          # at the slicer input, typical
STAIR        = 16               # codes a trim staircase
STAIR_WARMUP = 2                # clock cycles before the first code is judged
CK_DELAY_GUESS = 70e-12         # ck after I at code 0, before the sweep has measured it
GAIN_SPAN    = 0.05             # preamp DC sweep either side of VREF
GAIN_FIT     = 0.02             # fitted either side of VREF


# ------------------------------------------------------------------------------
# Codes and pins
# ------------------------------------------------------------------------------


def pick_code(table, target):
    """Code whose ck edge lies nearest target, both taken modulo the period."""
    codes = np.array(sorted(table))
    delays = np.array([table[c] for c in codes])
    distance = np.abs((delays - target + PERIOD / 2) % PERIOD - PERIOD / 2)
    return int(codes[int(np.argmin(distance))])


def pulse_cursors(time, value, start, stop, bit_start):
    """Peak time after bit_start and the cursor one UI later, from a one-bit pulse.

    The pulse is taken against its level just before bit_start, so its sign
    does not matter. Returns (peak delay, main cursor, first post-cursor), the
    cursors in the waveform's units and signed alike when they agree.
    """
    base = float(sample(time, value, [bit_start - 0.05e-9])[0])
    grid = np.arange(start, stop, 0.1e-12)
    pulse = sample(time, value, grid) - base
    k = int(np.argmax(np.abs(pulse)))
    peak = grid[k]
    main = pulse[k]
    post = float(sample(time, value, [peak + UI])[0]) - base
    return peak - bit_start, abs(main), post * math.copysign(1.0, main)


# ------------------------------------------------------------------------------
# Deck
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


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------


def pulse_deck(corner, channel, mixer_code, ic):
    """One low bit after idle high data, from the settled operating point."""
    # its corners fall on clock corners, so they must be written exactly
    data = data_pwl(corner, [1, 0, 1], start=PULSE_AT - UI)
    probes = ["v(xrx.sp)", "v(xrx.sn)", "v(ctrl)"]
    return deck(corner, f"pulse {channel}", channel, data, PULSE_STOP,
                rx_pins(mixer_code, zero_codes(), 0, 1), probes, ic)


def gain_deck(corner):
    """DC transfer of the preamp round the reference, with the lane's mismatch."""
    mismatch = draw_mismatch()
    vref = 0.7 * corner.vddq
    return f"""* lane preamp gain {corner.name}
{corner.includes()}
Vq        vddq 0 {{vddq}}
Vdd       vdd  0 {{vdd}}
Ven       en   0 {{vdd}}
Vin       in   0 {vref:.6g}
Xvref     vref en vddq 0 vref_div
Xpre      in vref 0 outp outn 0 vdd 0 preamp dvt_in={mismatch['mm_pre_in']:.6e} dvt_tail={mismatch['mm_pre_tail']:.6e}
.control
set noaskquit
dc Vin {vref - GAIN_SPAN:.6g} {vref + GAIN_SPAN:.6g} 1m
wrdata gain.txt v(outp)-v(outn) v(vref)
echo end_of_run
.endc
.end
"""


def preamp_gain(table):
    """Slope of the preamp's transfer across VREF."""
    x = next(iter(table.values()))
    y = table["v(outp)-v(outn)"]
    vref = float(np.mean(table["v(vref)"]))
    inside = np.abs(x - vref) <= GAIN_FIT
    if np.count_nonzero(inside) < 5:
        raise MeasureError("preamp sweep does not reach VREF")
    return float(np.polyfit(x[inside], y[inside], 1)[0])


def stair_sources(name, codes, changes, vdd):
    """PWL sources holding codes[j] from changes[j] on, one for each DAC pin."""
    lines = []
    for bit, pin in zip(range(7, -1, -1), [f"{name}{b}" for b in range(7, -1, -1)]):
        levels = [dac_bits(c)[7 - bit] * vdd for c in codes]
        points = [(0.0, levels[0])]
        for t, before, after in zip(changes[1:], levels[:-1], levels[1:]):
            points += [(t - PIN_EDGE / 2, before), (t + PIN_EDGE / 2, after)]
        body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
        lines.append(f"Vd{pin} {pin} 0 PWL({body})")
    return "\n".join(lines)


def stair_deck(corner, mixer_code, stairs, changes, ic, stop):
    """Preamp in cal, every slicer stepping its DAC through its own codes."""
    lines = [pin_sources("m", RX_MIXER_PINS, mixer_levels(mixer_code))]
    for name in SLICER_NODES:
        lines.append(stair_sources(name, stairs[name], changes[name], corner.vdd))
    lines.append(pin_sources("c", ["cal", "dfe_en", "pd_lo", "sel_force", "sel", "term_en_n", "vref_en"],
                             [1, 1, 0, 0, 0, 0, 1]))
    probes = ["v(xrx.ck)", "v(xrx.ckb)"] + [f"v({n})" for n in SLICER_NODES.values()]
    data = f"dc {corner.vddq:.6g}"
    return deck(corner, "trim", None, data, stop, "\n".join(lines), probes, ic)


def stair_decisions(table, vdd, stairs, changes):
    """(code, decision) for each step of each slicer's staircase.

    Step j is judged at the last clock edge that falls a quarter period or
    more after its code was set and before the next code is; the decision is
    read just before the slicer's following edge.
    """
    t = table["time"]
    found = {}
    for name, node in SLICER_NODES.items():
        clock_node = "v(xrx.ck)" if name[0] == "e" else "v(xrx.ckb)"
        edges = crossings(t, table[clock_node], vdd / 2, "rise")
        starts = list(changes[name]) + [np.inf]
        pairs = []
        for j, code in enumerate(stairs[name]):
            inside = np.nonzero((edges > starts[j] + PERIOD / 4) & (edges < starts[j + 1] - PERIOD / 4))[0]
            if len(inside) == 0 or inside[-1] + 1 >= len(edges):
                continue
            k = inside[-1]
            level = float(sample(t, table[f"v({node})"], [edges[k + 1] - 2e-12])[0])
            pairs.append((code, int(level > vdd / 2)))
        if len(pairs) < len(stairs[name]) - 1:
            raise MeasureError(f"slicer {name}: staircase steps without a clock edge")
        found[name] = pairs
    return found


def threshold_code(pairs):
    """First code that decides 0, the codes rising; a 1 above a 0 raises."""
    if not pairs:
        raise MeasureError("no judged decisions")
    by_code = {}
    for code, decision in pairs:
        by_code.setdefault(code, set()).add(decision)
    codes = sorted(by_code)
    zeros = [c for c in codes if by_code[c] == {0}]
    ones = [c for c in codes if by_code[c] == {1}]
    if len(zeros) + len(ones) != len(codes):
        raise MeasureError("a code decided both ways")
    if ones and zeros and max(ones) > min(zeros):
        raise MeasureError("decisions do not fall with the threshold code")
    if not zeros:
        return None, max(ones)
    return min(zeros), max(ones) if ones else None


def trim_stage(corner, coarse, delay, ic=None):
    """Staircase deck of one trim stage at mixer code 0.

    With coarse None it is the coarse stage, 16 codes 16 apart over the range;
    otherwise the 16 codes above each slicer's last coarse code deciding 1.
    """
    if coarse is None:
        name = "trim_coarse"
        stairs = {n: [-120 + 16 * j for j in range(STAIR)] for n in SLICER_NODES}
    else:
        name = "trim_fine"
        stairs = {}
        for slicer, (_, one) in coarse.items():
            low = one if one is not None else -128
            stairs[slicer] = [saturate(low + j) for j in range(1, STAIR + 1)]
    changes = {}
    for slicer in SLICER_NODES:
        first_edge = I_RISE + delay + (UI if slicer[0] == "o" else 0.0)
        changes[slicer] = [0.0] + [first_edge + (STAIR_WARMUP + j - 0.5) * PERIOD for j in range(1, STAIR)]
    stop = I_RISE + delay + UI + (STAIR_WARMUP + STAIR + 1) * PERIOD
    return name, stair_deck(corner, 0, stairs, changes, ic, stop), (stairs, changes)


def trim_read(corner, folder, stage):
    stairs, changes = stage
    found = stair_decisions(spice.read_table(folder / "waves.txt"), corner.vdd, stairs, changes)
    return {name: threshold_code(pairs) for name, pairs in found.items()}


def trim_codes(found):
    """Trim of each slicer: the first code that decides 0, or 127 if none does."""
    return {name: 127 if zero is None else zero for name, (zero, _) in found.items()}


def read_codes(trims, tap_code, dfe_on):
    if not dfe_on:
        return {"eh": trims["eh"], "el": trims["el"], "oh": trims["oh"], "ol": trims["ol"]}
    return {"eh": saturate(trims["eh"] + tap_code), "el": saturate(trims["el"] - tap_code),
            "oh": saturate(trims["oh"] + tap_code), "ol": saturate(trims["ol"] - tap_code)}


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


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def write_zq_code(corner, log):
    """ZQ code from the transistor leg sweep, searched as the logic does."""
    zq, _, _ = zq_decks.sweep_tables(corner, log)
    code = zq_decks.table_search(zq, corner.vddq / 2, 0.0)
    loaded, flag = zq_decks.zq_result(code, code)
    if flag:
        raise MeasureError("ZQ search ended on an end code")
    return loaded


def word_loads(table, vdd):
    """Falling edges of the serializer's ck_div after sync, where it takes d7..d0."""
    edges = crossings(table["time"], table["v(ck_div)"], vdd / 2, "fall")
    edges = edges[edges > SYNC_FALL_TX]
    if len(edges) < 2:
        raise MeasureError("serializer ck_div hardly toggles")
    if abs(edges[1] - edges[0] - 4 * PERIOD) > 5e-12:
        raise MeasureError("serializer ck_div is not a quarter of the clock")
    return edges


def main(corner):
    start = cpu_seconds()
    work = corner.dir / "lane"
    work.mkdir(parents=True, exist_ok=True)
    # first batch side by side: mixer sweep, pulses, preamp gain, ZQ legs,
    # serializer start and the coarse trim staircase
    lane_mismatch = draw_mismatch()
    mix = {f"dvt_{p}": lane_mismatch[f"mm_mix_{p}"] for p in MISMATCH["mix"]}
    sweep_text, expected, changes = mixer_decks.mixer_deck(
        corner, range(mixer_decks.CODES), mixer_decks.RX_LOAD_FINS, mix)
    coarse_name, coarse_deck, coarse = trim_stage(corner, None, CK_DELAY_GUESS)
    decks = [("rx_sweep", sweep_text)]
    decks += [(f"pulse_{c}", pulse_deck(corner, c, 0, None)) for c in ("long", "short")]
    decks.append(("gain", gain_deck(corner)))
    decks.append(("zq", zq_decks.sweep_deck(corner)))
    decks.append(("tx_start", write_deck(corner, "serializer start", 32, word_sources([[1] * 8], [0.0], corner.vdd),
                                         SYNC_FALL_TX + 1.5e-9, ["v(ck_div)"], None, channel=None)))
    decks.append((coarse_name, coarse_deck))
    results = run_decks(corner, work, decks)

    sweep = mixer_decks.Sweep(results["rx_sweep"][1], expected, changes, corner.vdd)
    table = {code: ps * 1e-12 for code, ps in sweep.table().items()}
    ic = {f"{DCC_PATH}{node}": value for node, value in sweep.settled.items()}
    emit("mixer_codes_measured", len(table))

    zq_code = write_zq_code(corner, results["zq"][0])
    loads = word_loads(spice.read_table(results["tx_start"][1] / "waves.txt"), corner.vdd)
    emit("zq_code", zq_code)

    gain = preamp_gain(spice.read_table(results["gain"][1] / "gain.txt"))
    emit("preamp_gain", gain)
    cursors = {}
    for channel in ("long", "short"):
        waves = spice.read_table(results[f"pulse_{channel}"][1] / "waves.txt")
        t = waves["time"]
        diff = waves["v(xrx.sp)"] - waves["v(xrx.sn)"]
        peak, _, _ = pulse_cursors(t, diff, PULSE_AT, PULSE_STOP - UI - 1e-12, PULSE_AT)
        pad_peak, main_cursor, post = pulse_cursors(t, waves["v(ctrl)"], PULSE_AT,
                                                    PULSE_STOP - UI - 1e-12, PULSE_AT)
        cursors[channel] = (peak, main_cursor, post)
    for channel, (delay, main_cursor, post) in cursors.items():
        emit(f"pulse_{channel}_peak_ps", delay * 1e12)
        emit(f"pulse_{channel}_pad_main_mv", main_cursor * 1e3)
        emit(f"pulse_{channel}_pad_post_mv", post * 1e3)

    # phase and tap
    codes = {}
    for channel, (delay, _, _) in cursors.items():
        target = (DATA_START + delay - I_RISE) % PERIOD
        codes[channel] = pick_code(table, target)
        emit(f"rx_code_{channel}", codes[channel])
    # a one-bit pulse is twice the swing of a symbol about the midpoint
    tap = gain * cursors["long"][2] / 2
    tap_code = saturate(round(tap / DAC_LSB))
    emit("tap_mv", tap * 1e3)
    emit("tap_code", tap_code)

    # fine trim staircase with cal asserted
    coarse_found = trim_read(corner, results[coarse_name][1], coarse)
    fine_name, fine_deck, fine = trim_stage(corner, coarse_found, table[0])
    _, folder = run_one(work, fine_name, fine_deck)
    trims = trim_codes(trim_read(corner, folder, fine))
    for name, code in trims.items():
        emit(f"trim_{name}", code)

    # reads side by side
    sent = named_prbs(VICTIM_SEED, BITS)
    aggressors = tuple(data_pwl(corner, aggressor_bits(s)) for s in AGGRESSOR_SEEDS)
    stop = DATA_START + (BITS + 4) * UI
    probes = (["v(xrx.sp)", "v(xrx.sn)", "v(xrx.ck)", "v(xrx.ckb)", "v(ck_div)", "i(vrx)", "i(vref)"]
              + [f"v(q{b})" for b in range(8)] + [f"v({DCC_PATH}{n})" for n in DCC_NODES])
    runs = {}
    for channel, dfe_on in (("long", True), ("short", False)):
        pins = rx_pins(codes[channel], read_codes(trims, tap_code, dfe_on), 0, int(dfe_on))
        runs[channel] = deck(corner, f"read {channel}", channel, data_pwl(corner, sent), stop,
                             pins, probes, ic, aggressors)
    written = named_prbs(WRITE_SEED, BITS)
    words = [written[8 * m:8 * m + 8] for m in range(BITS // 8)]
    word_times = [loads[0] + m * 4 * PERIOD for m in range(len(words))]
    write_stop = word_times[-1] + WRITE_TAIL
    tx_aggressors = tuple(data_pwl(corner, aggressor_bits(s), start=word_times[0]) for s in AGGRESSOR_SEEDS)
    write = write_deck(corner, "write long", zq_code, word_sources(words, word_times, corner.vdd), write_stop,
                       ["v(dram)"], ic, "long", tx_aggressors)
    results = run_decks(corner, work, [(f"read_{c}", d) for c, d in runs.items()] + [("write_long", write)])

    waves = spice.read_table(results["write_long"][1] / "waves.txt")
    errors, compared, open_share = sampled_write(waves["time"], waves["v(dram)"], 0.7 * corner.vddq,
                                                 written, word_times[0] + WRITE_FLIGHT)
    emit("errors_write", errors)
    emit("bits_write", compared)
    emit("eye_write_sampled_ui", open_share)
    for channel in runs:
        log, folder = results[f"read_{channel}"]
        waves = spice.read_table(folder / "waves.txt")
        received, word_edges = received_bits(waves, corner.vdd)
        errors, compared, shift = compare_bits(sent, received, MAX_SHIFT, MIN_COMPARED)
        emit(f"errors_{channel}", errors)
        emit(f"bits_{channel}", compared)
        emit(f"bits_simulated_{channel}", BITS)
        emit(f"shift_{channel}", shift)

        t = waves["time"]
        diff = waves["v(xrx.sp)"] - waves["v(xrx.sn)"]
        even = crossings(t, waves["v(xrx.ck)"], corner.vdd / 2, "rise")
        odd = crossings(t, waves["v(xrx.ckb)"], corner.vdd / 2, "rise")
        instants = np.sort(np.concatenate([even, odd]))
        delay = cursors[channel][0]
        index = np.rint((instants - DATA_START - delay) / UI).astype(int)
        keep = (index >= 1) & (index < BITS) & (instants > word_edges[0]) & (instants < t[-1] - UI)
        instants, index = instants[keep], index[keep]
        bits = np.asarray(sent)[index]
        previous = np.asarray(sent)[index - 1]
        threshold = np.where(previous == 1, tap, -tap) if channel == "long" else 0.0
        width = eye_width(t, diff, instants, bits, threshold, UI)
        emit(f"eye_{channel}_ui", width)

        window = (instants[0], instants[-1])
        if channel == "long":
            rx = energy_per_bit(t, -waves["i(vrx)"], corner.vdd, *window, RATE)
            ref = energy_per_bit(t, -waves["i(vref)"], corner.vddq, *window, RATE)
            emit("rx_energy_pj", (rx + ref) * 1e12)
            first = instants[0]
            for n in DCC_NODES:
                trace = waves[f"v({DCC_PATH}{n})"]
                emit(f"dcc_{n}_start_error_mv",
                     (float(sample(t, trace, [first])[0]) - float(trace[-1])) * 1e3)

    seconds = cpu_seconds() - start
    emit("cpu_s_per_bit", seconds / (2 * BITS))
