# ------------------------------------------------------------------------------
# mixer_bench.py   phase sweep, boundary offsets and duty of the mixers
# ------------------------------------------------------------------------------
import numpy as np

import spice
from mixer_decks import (BOUNDARIES, DUTY_CYCLES, DUTY_SETTLE, PAIR_OFFSET, PERIOD,
                         RX_LOAD_FINS, SEEDS, Sweep, boundary_codes, seed_mismatch,
                         strictly_rising, sweep_deck, cycle_spacing, inl_degrees,
                         largest_step, mixer_deck, monotonic, phase_of, read_run,
                         worst_from_half)


def main(corner):
    folder = corner.dir / "mixer"
    vdd = corner.vdd
    runs, checks = [], {}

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
