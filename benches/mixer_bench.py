# ------------------------------------------------------------------------------
# mixer_bench.py   phase sweep, boundary offsets and duty of the mixers
# ------------------------------------------------------------------------------
import subprocess
import sys

import numpy as np

import spice
from mixer_decks import (BOUNDARIES, DUTY_CYCLES, DUTY_SETTLE, PAIR_OFFSET, PERIOD, PIN_LEAD,
                         RX_LOAD_FINS, SEEDS, Sweep, boundary_codes, seed_mismatch,
                         strictly_rising, sweep_deck, cycle_spacing, inl_degrees,
                         largest_step, mixer_deck, monotonic, phase_of, read_run,
                         worst_from_half)
from mixer_lines import LinesError, deck_levels, differing_codes, simulate


def main(corner):
    folder = corner.dir / "mixer"
    vdd = corner.vdd
    runs, checks = [], {}

    # the slice logic's lines for every code, before the long runs
    try:
        block = simulate(folder / "lines")
    except (LinesError, OSError, subprocess.SubprocessError) as exc:
        block = None
        print(f"decode check could not run: {exc}", file=sys.stderr, flush=True)

    # full-circle sweeps
    for which in ("rx", "tx"):
        deck, expected, changes = sweep_deck(corner, which)
        runs.append((f"{which}_sweep", deck))
        checks[f"{which}_sweep"] = (expected, changes)

    # pair offsets at the quadrant boundaries
    for pair in ("a", "b"):
        for sign, label in ((1, "plus"), (-1, "minus")):
            name = f"offset_{pair}_{label}"
            deck, expected, changes = mixer_deck(corner, boundary_codes(), RX_LOAD_FINS,
                                                 {f"dvt_{pair}": sign * PAIR_OFFSET})
            runs.append((name, deck))
            checks[name] = (expected, changes)

    # duty over mismatch seeds
    for seed in SEEDS:
        deck, _, _ = mixer_deck(corner, [0], RX_LOAD_FINS, seed_mismatch(seed), hold=1,
                                settle=DUTY_SETTLE, tail=(DUTY_CYCLES + 2) * PERIOD)
        runs.append((f"duty_{seed}", deck))

    works = {name: work for (name, _), (_, work) in
             zip(runs, spice.run_all(min(corner.jobs, 2), folder, runs))}

    for which in ("rx", "tx"):
        sweep = Sweep(works[f"{which}_sweep"], *checks[f"{which}_sweep"], vdd)
        spice.emit(f"{which}_monotonic", monotonic(sweep.phase))
        spice.emit(f"{which}_step_ps", largest_step(sweep.phase) * 1e12)
        spice.emit(f"{which}_inl_deg", inl_degrees(sweep.phase))
        spice.emit(f"{which}_swing_min_v", sweep.swing_min)
        spice.emit(f"{which}_supply_ma", sweep.supply_ma)
        if which == "rx":
            for node, value in sweep.settled.items():
                spice.emit(f"rx_settled_{node}_v", value)

    # pins of the sweep decks, read back at each code's crossing
    if block is not None:
        errors = 0
        for which in ("rx", "tx"):
            expected, _ = checks[f"{which}_sweep"]
            deck = (works[f"{which}_sweep"] / "deck.sp").read_text()
            differing = differing_codes(deck_levels(deck, expected - PIN_LEAD, vdd), block[which])
            if differing:
                print(f"{which} codes whose pins differ from the slice's lines: {differing[:16]}",
                      file=sys.stderr, flush=True)
            errors += len(differing)
        spice.emit("decode_errors", errors)

    steps = {boundary: [] for boundary in BOUNDARIES}
    for pair in ("a", "b"):
        for label in ("plus", "minus"):
            name = f"offset_{pair}_{label}"
            _, edges = read_run(works[name], *checks[name], vdd)
            phase = phase_of(edges)
            for index, boundary in enumerate(BOUNDARIES):
                step = phase[4 * index + 2] - phase[4 * index + 1]
                steps[boundary].append(float(np.mod(step + PERIOD / 2, PERIOD) - PERIOD / 2))
    for boundary in BOUNDARIES:
        spice.emit(f"offset_step_{boundary}_max_ps", max(steps[boundary]) * 1e12)
        spice.emit(f"offset_step_{boundary}_min_ps", min(steps[boundary]) * 1e12)

    # duty at the clock pins, ck rise to ckb rise, over two chop periods
    duties, ripples = [], []
    for seed in SEEDS:
        table = strictly_rising(spice.read_table(works[f"duty_{seed}"] / "wave.txt"))
        spacing = cycle_spacing(table["time"], table["v(ck)"], table["v(ckb)"], vdd / 2)
        duties.append(float(np.mean(spacing)))
        ripples.append(float(np.ptp(spacing)))
        spice.emit(f"duty_{seed}_pct", duties[-1])
    spice.emit("duty_worst_pct", worst_from_half(duties))
    spice.emit("duty_spread_pct", max(duties) - min(duties))
    spice.emit("duty_ripple_pct", max(ripples))
