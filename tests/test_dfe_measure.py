# ------------------------------------------------------------------------------
# test_dfe_measure.py   known answers for the DFE bench measurements
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dfe_bench as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
P = bench.PERIOD
STEP = 0.5e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def square(time, rises, width, edge=4e-12):
    """0 to VDD pulses of the given width starting at rises, with linear edges."""
    v = np.zeros_like(time)
    for t0 in rises:
        up = np.clip((time - t0 + edge / 2) / edge, 0, 1)
        down = np.clip((time - t0 - width + edge / 2) / edge, 0, 1)
        v += up - down
    return VDD * v


def levels(time, changes, initial):
    """A logic waveform that steps to each (time, bit) in changes."""
    v = np.full_like(time, VDD * initial)
    for t0, bit in changes:
        v[time >= t0] = VDD * bit
    return v


def ideal_deser(bits, first_cycle, cycles, load_delay=30e-12, shift_words=0):
    """Waveforms of a deser that follows the start rule, optionally a word off."""
    time = np.arange(0, (cycles + 1) * P, STEP)
    ck_rises = 20e-12 + P * np.arange(cycles)
    table = {"time": time, "ck": square(time, ck_rises, P / 2)}
    first = first_cycle + 4 * shift_words
    div_rises = [ck_rises[m] + load_delay for m in range(first, cycles, 4)]
    table["ck_div"] = square(time, div_rises, 2 * P)
    for i in range(8):
        changes = []
        for t0 in div_rises:
            m = int(round((t0 - load_delay - 20e-12) / P))
            start = 2 * (m - 4)
            if 0 <= start and start + 8 <= len(bits):
                changes.append((t0 + (P / 2 if i % 2 else 0) + 10e-12, bits[start + i]))
        table[f"q{i}"] = levels(time, changes, 0)
    return table, ck_rises


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def test_prbs7_period_and_balance():
    bits = bench.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_raw_decisions_transition_between_thresholds():
    assert bench.raw_decisions([1, 1, 0, 0, 1], previous=0) == [(0, 1), (1, 1), (0, 1), (0, 0), (0, 1)]


def test_raw_decisions_refuses_garbage():
    with pytest.raises(MeasureError):
        bench.raw_decisions([0, 2, 1])


def test_triplets_keyed_by_middle_bit():
    bits = [0, 0, 1, 1, 0, 0]
    found = bench.triplets_covered(bits, 0)
    assert found == {((0, 1, 1), 0), ((1, 0, 0), 0)}
    assert bench.triplets_covered([1] + bits, 0) == {((0, 1, 1), 1), ((1, 0, 0), 1)}
    assert bench.triplets_covered(bits, 2) == {((1, 0, 0), 0)}


def test_bench_pattern_covers_both_parities():
    bits = bench.pattern()
    assert len(bits) == 2 * bench.CYCLES


# ------------------------------------------------------------------------------
# Start rule and words
# ------------------------------------------------------------------------------

def test_first_load_cycle_counts_three_edges():
    ck = 20e-12 + P * np.arange(12)
    # sync falls half way between edges 5 and 6: edge 6 samples it low, two flops later edge 8 starts
    assert bench.first_load_cycle(ck[5] + P / 2, ck) == 8
    assert bench.first_load_cycle(ck[2] + P / 2, ck) == 5
    # a quarter cycle before edge 6 still waits for edge 6
    assert bench.first_load_cycle(ck[6] - P / 4, ck) == 8


def test_first_load_cycle_refuses_bad_edges():
    with pytest.raises(MeasureError):
        bench.first_load_cycle(1e-9, [0.0, 1e-10])
    with pytest.raises(MeasureError):
        bench.first_load_cycle(0.0, [2e-10, 1e-10])
    with pytest.raises(MeasureError):
        bench.first_load_cycle(float("nan"), [0.0, 1e-10])


def test_first_load_cycle_refuses_sync_on_an_edge():
    ck = 20e-12 + P * np.arange(12)
    with pytest.raises(MeasureError):
        bench.first_load_cycle(ck[4] + 1e-12, ck)


def test_expected_words_order():
    bits = list(range(40))
    words = bench.expected_words(bits, 7, 2)
    assert words[0].tolist() == list(range(6, 14))
    assert words[1].tolist() == list(range(14, 22))


def test_expected_words_outside_pattern_raises():
    with pytest.raises(MeasureError):
        bench.expected_words([0] * 16, 3, 2)


def test_bit_errors_counts_and_refuses_mismatch():
    a = np.zeros((2, 8), dtype=int)
    b = a.copy()
    b[1, 3] = 1
    b[0, 0] = 1
    assert bench.bit_errors(a, b) == 2
    with pytest.raises(MeasureError):
        bench.bit_errors(a, b[:1])
    with pytest.raises(MeasureError):
        bench.bit_errors([], [])


def test_capture_matches_ideal_deser():
    bits = bench.prbs7(64)
    table, ck = ideal_deser(bits, 7, 30)
    captured, rises = bench.capture_words(table, VDD, 5)
    assert bench.bit_errors(captured, bench.expected_words(bits, 7, 5)) == 0
    assert rises[0] == pytest.approx(ck[7] + 30e-12, abs=1e-12)


def test_capture_one_word_late_is_caught():
    bits = bench.prbs7(80)
    table, _ = ideal_deser(bits, 7, 34, shift_words=1)
    captured, _ = bench.capture_words(table, VDD, 4)
    assert bench.bit_errors(captured, bench.expected_words(bits, 7, 4)) > 8


def test_score_passes_ideal_and_refuses_wrong_start():
    bits = bench.prbs7(64)
    table, ck = ideal_deser(bits, 8, 30)
    sync_fall = ck[5] + P / 2
    errors, compared = bench.score(table, bits, sync_fall, VDD)
    assert errors == 0 and compared == 40
    late, _ = ideal_deser(bits, 9, 30)
    with pytest.raises(MeasureError):
        bench.score(late, bits, sync_fall, VDD)


def test_capture_without_divider_raises():
    time = np.arange(0, 2e-9, STEP)
    table = {"time": time, "ck_div": np.zeros_like(time), **{f"q{i}": np.zeros_like(time) for i in range(8)}}
    with pytest.raises(MeasureError):
        bench.capture_words(table, VDD, 2)


# ------------------------------------------------------------------------------
# Toggles and delays
# ------------------------------------------------------------------------------

def test_toggles_after_start_only():
    time = np.arange(0, 2e-9, STEP)
    v = square(time, [0.2e-9, 1.2e-9], 0.3e-9)
    assert bench.toggles(time, v, VDD / 2, 0.0) == 4
    assert bench.toggles(time, v, VDD / 2, 0.4e-9) == 3
    assert bench.toggles(time, np.zeros_like(time), VDD / 2, 0.1e-9) == 0


def test_toggles_window_outside_raises():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasureError):
        bench.toggles(time, np.zeros_like(time), VDD / 2, 2e-9)


def test_worst_delay_either_order():
    launch = [100e-12, 300e-12]
    assert bench.worst_delay(launch, [112e-12, 305e-12], 30e-12) == pytest.approx(12e-12)
    assert bench.worst_delay(launch, [105e-12, 312e-12], 30e-12) == pytest.approx(12e-12)


def test_worst_delay_takes_latest_launch():
    assert bench.worst_delay([100e-12, 110e-12], [115e-12], 30e-12) == pytest.approx(5e-12)


def test_worst_delay_without_launch_raises():
    with pytest.raises(MeasureError):
        bench.worst_delay([100e-12], [200e-12], 30e-12)
    with pytest.raises(MeasureError):
        bench.worst_delay([100e-12], [], 30e-12)


def test_measure_timing_known_delays():
    time = np.arange(0, 5 * P, STEP)
    ck = square(time, bench.FIRST_EDGE + 19e-12 + P * np.arange(4), P / 2)
    ckb = square(time, bench.FIRST_EDGE + P / 2 + 21e-12 + P * np.arange(4), P / 2)
    src = levels(time, [(2 * P, 0)], 1)
    q = levels(time, [(2 * P + 6e-12, 1)], 0)
    table = {"time": time, "ck": ck, "ckb": ckb, "even_hi_n": src, "even_hi": q}
    ck_delay, ckb_delay, driver = bench.measure_timing(table, VDD)
    assert ck_delay == pytest.approx(19e-12, abs=0.5e-12)
    assert ckb_delay == pytest.approx(21e-12, abs=0.5e-12)
    assert driver == pytest.approx(6e-12, abs=0.5e-12)


def test_measure_timing_dead_clock_raises():
    time = np.arange(0, 5 * P, STEP)
    flat = np.zeros_like(time)
    table = {"time": time, "ck": flat, "ckb": flat, "even_hi_n": flat, "even_hi": flat}
    with pytest.raises(MeasureError):
        bench.measure_timing(table, VDD)


def test_supply_power_known_current():
    time = np.arange(0, 1e-9, STEP)
    current = np.where(time < 0.5e-9, -1e-3, -3e-3)
    table = {"time": time, "i(vdut)": current}
    assert bench.supply_power(table, 0.7, 0.1e-9, 0.4e-9) == pytest.approx(0.7e-3, rel=1e-3)
    assert bench.supply_power(table, 0.7, 0.0, 1e-9 - STEP) == pytest.approx(1.4e-3, rel=1e-2)


def test_supply_power_missing_current_raises():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasureError):
        bench.supply_power({"time": time}, 0.7, 0.1e-9, 0.4e-9)
    with pytest.raises(MeasureError):
        bench.supply_power({"time": time, "i(vdut)": time * 0}, 0.7, 0.5e-9, 2e-9)
