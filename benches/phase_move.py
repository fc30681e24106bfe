#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phase_move.py   receive phase moved by one UI on transistors
# ------------------------------------------------------------------------------
"""The receive slice with the DRAM driver straight on the pad (no channel)
loads a phase code, takes sync once and settles, then moves the code by 128
either in writes of 16 codes or in one write. The received words before and
after the move are compared with the bits sent.

Usage: phase_move.py CORNER [CORNER ...]. Results go to runs/phase_move/.
"""

import os
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

import mixer_decks  # noqa: E402
import rx_deck  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError, crossings, sample  # noqa: E402
from model.prbs import named_prbs  # noqa: E402

ROOT = spice.ROOT
RESULTS = ROOT / "runs/phase_move"
PERIOD = rx_deck.PERIOD
UI = rx_deck.UI
STEP = mixer_decks.STEP

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------
MOVE = 128                      # one UI of codes
WRITE = 16                      # codes a register write
WRITE_GAP = 0.75e-9             # between writes, about five duty-loop chop periods
MOVE_AT = 5.0e-9                # first write, four words after the divider starts
AFTER = 1.0e-9                  # settling after the last write before words count
WORDS_AFTER = 4
SAMPLE_AT = 0.75 * UI           # ck edge after the DRAM bit starts, pad and preamp delay included
START_CHECK = 2.0e-9            # filter nodes judged this long after t = 0
MAX_SHIFT = 64


# ------------------------------------------------------------------------------
# Corner context
# ------------------------------------------------------------------------------

def corner_context(name, folder, jobs):
    """Header and cell netlist of one corner, written as the sign-off command does for a bench."""
    limits = tomllib.loads((ROOT / "signoff/dq.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff/dq.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    if name not in corners:
        raise SystemExit(f"unknown corner {name}; known: {', '.join(corners)}")
    c = corners[name]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    card = pdk / f"asap7/models/ngspice/7nm_{c['process'].upper()}.pm"
    if not card.is_file():
        raise SystemExit(f"missing model card {card}")
    folder.mkdir(parents=True, exist_ok=True)
    params = {"vdd": c["vdd"], **c["params"]}
    header = [f"* {name}", f".include {card}", ".option seed=1", f".temp {c['temp']}"]
    header += [f".param {key}={value}" for key, value in params.items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = config["library"]["cells"]
    (folder / "cells.spice").write_text("\n".join((ROOT / f"blocks/{cell}.sp").read_text() for cell in cells))
    env = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
           "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(c["vdd"]),
           "SIGNOFF_TEMP": str(c["temp"]), "SIGNOFF_VDDQ": str(params["vddq"]),
           "SIGNOFF_RFAC": str(params["rfac"]), "SIGNOFF_CFAC": str(params["cfac"]),
           "SIGNOFF_WIRE": str(params["wire"]), "DQ_JOBS": str(jobs)}
    return spice.Corner(env)


# ------------------------------------------------------------------------------
# Codes and pins
# ------------------------------------------------------------------------------

def write_times(first, count, gap):
    return [first + k * gap for k in range(count)]


def code_steps(start, move, write):
    """Codes after each write of a move, never more than write codes apart."""
    if write <= 0 or move % write:
        raise ValueError(f"a move of {move} does not split into writes of {write}")
    return [(start + k * write) % mixer_decks.CODES for k in range(1, move // write + 1)]


def mixer_pwl(codes, changes, vdd):
    """PWL sources on the receive mixer pins: codes[0] from t = 0, codes[j] from changes[j - 1]."""
    if len(changes) != len(codes) - 1:
        raise ValueError("one change time for each code after the first")
    lines = []
    for pin, name in zip(rx_deck.RX_MIXER_PINS, mixer_decks.PIN_NAMES):
        levels = [mixer_decks.mixer_pins(code)[name] for code in codes]
        points = [(0.0, levels[0])]
        for when, before, after in zip(changes, levels[:-1], levels[1:]):
            points += [(when - rx_deck.PIN_EDGE / 2, before), (when + rx_deck.PIN_EDGE / 2, after)]
        body = " ".join(f"{t:.6e} {v * vdd:g}" for t, v in points)
        lines.append(f"Vm{pin} {pin} 0 PWL({body})")
    return "\n".join(lines)


def slice_pins(codes, changes, vdd):
    """Mixer pins as PWL and every other register pin as the lane's DC sources, DFE off."""
    fixed = rx_deck.rx_pins(codes[0], rx_deck.zero_codes(), 0, 0).splitlines()
    others = [line for line in fixed if not line.startswith("Vmr")]
    if len(fixed) - len(others) != len(rx_deck.RX_MIXER_PINS):
        raise ValueError("mixer pin sources not found in the lane's pin text")
    return mixer_pwl(codes, changes, vdd) + "\n" + "\n".join(others)


def sampling_code(ck_delay):
    """Code below 128 that puts ck SAMPLE_AT into a DRAM bit, so +128 stays in range."""
    target = rx_deck.DATA_START + SAMPLE_AT - rx_deck.I_RISE - ck_delay
    return int(round((target % UI) / STEP)) % MOVE


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def received_words(table, vdd, after):
    """Bits q0..q7 at each ck_div falling edge after 'after', and those edges."""
    edges = crossings(table["time"], table["v(ck_div)"], vdd / 2, "fall")
    edges = edges[edges > after]
    if edges.size < 2:
        raise MeasureError("ck_div hardly toggles after sync")
    bits = np.array([sample(table["time"], table[f"v(q{b})"], edges) > vdd / 2 for b in range(8)])
    return bits.T.astype(int), edges


def best_shift(sent, received, max_shift=MAX_SHIFT):
    """(errors, shift) with received[k] against sent[k + shift], fewest errors, lowest shift on a tie."""
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    if received.ndim != 1 or received.size == 0 or sent.ndim != 1:
        raise MeasureError("bits must be non-empty 1-D arrays")
    if not (np.all((sent == 0) | (sent == 1)) and np.all((received == 0) | (received == 1))):
        raise MeasureError("bits must be 0 or 1")
    best = None
    for shift in range(-max_shift, max_shift + 1):
        if shift < 0 or shift + received.size > sent.size:
            continue
        errors = int(np.count_nonzero(sent[shift:shift + received.size] != received))
        if best is None or errors < best[0]:
            best = (errors, shift)
    if best is None:
        raise MeasureError("received bits fall outside the sent bits at every shift")
    return best


def window_shift(words, edges, sent, start, stop):
    """Errors, shift into sent and bit count of the words loaded in [start, stop].

    Word m of the run holds bits 8m .. 8m+7 of the received stream, so its shift
    is taken against sent from 8m on and reported for bit 8m.
    """
    chosen = np.nonzero((edges > start) & (edges < stop))[0]
    if chosen.size < 2:
        raise MeasureError(f"fewer than two words between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    stream = np.concatenate([words[m] for m in chosen])
    first = 8 * int(chosen[0])
    errors, shift = best_shift(np.asarray(sent)[first:], stream)
    return errors, shift, stream.size


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_corner(name, jobs, log):
    begin = time.process_time() + sum(os.times()[2:4])
    work = ROOT / "build/phase_move" / name
    corner = corner_context(name, work, jobs)
    vdd = corner.vdd
    mismatch = rx_deck.draw_mismatch()
    mix = {f"dvt_{p}": mismatch[f"mm_mix_{p}"] for p in rx_deck.MISMATCH["mix"]}

    def emit(key, value, fmt="{:.6g}"):
        line = f"{key} = {fmt.format(value)}"
        print(f"{name}: {line}", flush=True)
        log.append(line)

    # ck delay at code 0, then the settled filter at the chosen code
    _, folder = spice.run("start_code0", mixer_decks.start_deck(corner, 0, mixer_decks.RX_LOAD_FINS, mix), work)
    table = mixer_decks.strictly_rising(spice.read_table(folder / "wave.txt"))
    rises = crossings(table["time"], table["v(ck)"], vdd / 2, "rise")
    ck_delay = float(np.median((rises[-4:] - rx_deck.I_RISE) % PERIOD))
    code = sampling_code(ck_delay)
    emit("ck_delay_code0_ps", ck_delay * 1e12, "{:.2f}")
    emit("code_start", code)
    _, folder = spice.run(f"start_code{code}", mixer_decks.start_deck(corner, code, mixer_decks.RX_LOAD_FINS, mix),
                          work)
    # the whole mixer starts where that run ended, the synchroniser in reset
    state = mixer_decks.start_state(folder)
    ic = rx_deck.mixer_ic(state, vdd)
    for node in mixer_decks.FILTER_NODES:
        emit(f"start_{node}_v", state[f"xdcc.{node}"], "{:.4f}")

    # stepped move and single jump side by side
    steps = code_steps(code, MOVE, WRITE)
    step_times = write_times(MOVE_AT, len(steps), WRITE_GAP)
    settled_at = step_times[-1] + AFTER
    stop_steps = settled_at + (WORDS_AFTER + 1) * 4 * PERIOD
    stop_jump = MOVE_AT + AFTER + (WORDS_AFTER + 1) * 4 * PERIOD
    sent = named_prbs(rx_deck.VICTIM_SEED, int(stop_steps / UI) + 8)
    data = rx_deck.data_pwl(corner, sent)
    probes = (["v(ck_div)", "v(xrx.ck)", "v(xrx.ckb)"] + [f"v(q{b})" for b in range(8)]
              + [f"v({rx_deck.DCC_PATH}{node})" for node in mixer_decks.FILTER_NODES])
    decks = [("steps", rx_deck.deck(corner, "phase move in steps", None, data, stop_steps,
                                    slice_pins([code] + steps, step_times, vdd), probes, ic)),
             ("jump", rx_deck.deck(corner, "phase move in one write", None, data, stop_jump,
                                   slice_pins([code, (code + MOVE) % mixer_decks.CODES], [MOVE_AT], vdd),
                                   probes, ic))]
    results = rx_deck.run_decks(corner, work, decks)

    figures = {}
    for run, stop_window in (("steps", settled_at), ("jump", MOVE_AT + AFTER)):
        table = spice.read_table(results[run][1] / "waves.txt")
        words, edges = received_words(table, vdd, rx_deck.SYNC_FALL)
        # the first word may hold bits from before the divider started
        before = window_shift(words, edges, sent, edges[0] + PERIOD, MOVE_AT)
        after = window_shift(words, edges, sent, stop_window, table["time"][-1])
        emit(f"{run}_errors_before", before[0])
        emit(f"{run}_bits_before", before[2])
        emit(f"{run}_shift_before", before[1])
        emit(f"{run}_errors_after", after[0])
        emit(f"{run}_bits_after", after[2])
        emit(f"{run}_shift_after", after[1])
        emit(f"{run}_shift_ui", after[1] - before[1])
        figures[run] = after[1] - before[1]
        if run == "steps":
            t = table["time"]
            for node in mixer_decks.FILTER_NODES:
                trace = table[f"v({rx_deck.DCC_PATH}{node})"]
                length = mixer_decks.CHOP_CYCLES * PERIOD
                settled = mixer_decks.window_mean(t, trace, MOVE_AT - length, length)
                early = mixer_decks.window_mean(t, trace, START_CHECK, length)
                emit(f"dcc_{node}_start_error_mv", (early - settled) * 1e3, "{:.2f}")
            spacing = mixer_decks.cycle_spacing(t, table["v(xrx.ck)"], table["v(xrx.ckb)"], vdd / 2,
                                                cycles=mixer_decks.DUTY_CYCLES)
            emit("duty_after_move_pct", float(np.mean(spacing)), "{:.3f}")
    cpu = time.process_time() + sum(os.times()[2:4]) - begin
    emit("cpu_minutes", cpu / 60, "{:.1f}")
    return figures


def main(argv):
    corners = argv[1:]
    if not corners:
        raise SystemExit("usage: phase_move.py CORNER [CORNER ...]")
    jobs = int(os.environ.get("DQ_JOBS", "2"))
    RESULTS.mkdir(parents=True, exist_ok=True)
    failed = False
    for name in corners:
        log = [f"# {' '.join(['python3', 'benches/phase_move.py'] + corners)}  (DQ_JOBS={jobs})",
               f"# corner {name}, schematic, seed {rx_deck.SEED}, run folder build/phase_move/{name}"]
        try:
            figures = run_corner(name, jobs, log)
            if figures["steps"] != 1:
                log.append(f"FAIL: the stepped move shifted the word by {figures['steps']} UI, not +1")
                failed = True
            else:
                log.append("PASS: the stepped move shifted the word by exactly +1 UI")
        except (spice.SimulationError, ValueError) as exc:
            log.append(f"FAIL: {exc}")
            failed = True
        (RESULTS / f"{name}.txt").write_text("\n".join(log) + "\n")
        print(log[-1], flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main(sys.argv)
