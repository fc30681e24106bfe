# ------------------------------------------------------------------------------
# zq_bench.py   ZQ leg sweeps, comparator offset and code search
# ------------------------------------------------------------------------------
import spice
from spice import emit
from zq_decks import (FORCED_OFFSET, WARMUP, check_cells, draw_mismatch, offset_deck,
                      read_threshold, resistor_value, staircase, step_pct_max, sweep_deck,
                      sweep_tables, table_search, zq_result)


def main(corner):
    check_cells(corner)
    folder = corner.dir / "zq"
    draws = {"seed": draw_mismatch(), "pos": FORCED_OFFSET, "neg": -FORCED_OFFSET}

    # The decision turns at inp - inn near -dvt_in straight and +dvt_in swapped.
    cases = [(name, swap) for name in draws for swap in (0, 1)]
    levels = {(name, swap): staircase(draws[name] if swap else -draws[name]) for name, swap in cases}
    decks = [("sweep", sweep_deck(corner))]
    for name, swap in cases:
        title = f"{name}_{'swapped' if swap else 'straight'}"
        stairs = [levels[name, swap][0]] * WARMUP + list(levels[name, swap])
        decks.append((title, offset_deck(corner, title, draws[name], swap, stairs)))
    results = spice.run_all(min(2, corner.jobs), folder, decks)

    # leg tables
    zq, driver, external = sweep_tables(corner, results[0][0])
    limits = {case: read_threshold(corner, work, levels[case], case[1])
              for case, (_, work) in zip(cases, results[1:])}

    # search on the tables, each draw
    reference = corner.vddq / 2
    found = {}
    for name in draws:
        straight = table_search(zq, reference, limits[name, 0])
        swapped = table_search(zq, reference, limits[name, 1])
        code, flag = zq_result(straight, swapped)
        found[name] = (straight, swapped, code, flag)

    straight, swapped, code, flag = found["seed"]
    emit("driver_ohm", driver[code])
    emit("zq_code", code)
    emit("zq_code_straight", straight)
    emit("zq_code_swapped", swapped)
    emit("zq_flag", flag)
    resistor = resistor_value(corner.vddq, zq[code], external[code])
    emit("zq_resistor_ohm", resistor)
    emit("zq_step_pct_max", step_pct_max(driver, code))
    emit("zq_replica_ohm", resistor * zq[code] / (corner.vddq - zq[code]))
    emit("zq_dvt_seed_mv", 1e3 * draws["seed"])
    for name in draws:
        emit(f"zq_offset_{name}_straight_mv", -1e3 * limits[name, 0])
        emit(f"zq_offset_{name}_swapped_mv", -1e3 * limits[name, 1])
    for name in ("pos", "neg"):
        straight, swapped, code, flag = found[name]
        emit(f"driver_ohm_offset_{name}", driver[code])
        emit(f"zq_code_offset_{name}", code)
        emit(f"zq_code_straight_offset_{name}", straight)
        emit(f"zq_code_swapped_offset_{name}", swapped)
        emit(f"zq_flag_offset_{name}", flag)
