# ------------------------------------------------------------------------------
# test_zq_measure.py   ZQ bench measurements without ngspice
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import zq_decks as zb  # noqa: E402
from zq_decks import MeasureError  # noqa: E402

VDDQ = 0.7


def replica_table(unit=7680.0, external=240.0, vddq=VDDQ):
    """zq against the external resistor for a replica of code / unit siemens."""
    codes = np.arange(zb.CODES, dtype=float)
    resistance = unit / np.maximum(codes, 1e-6)
    return vddq * resistance / (resistance + external)


# ------------------------------------------------------------------------------
# Leg codes and resistance
# ------------------------------------------------------------------------------

def test_leg_bits_put_leg5_first():
    assert zb.leg_bits(37) == (1, 0, 0, 1, 0, 1)
    assert zb.leg_bits(1) == (0, 0, 0, 0, 0, 1)
    assert zb.leg_bits(32) == (1, 0, 0, 0, 0, 0)


@pytest.mark.parametrize("code", [-1, 64, 3.0, None])
def test_leg_bits_reject_bad_codes(code):
    with pytest.raises(MeasureError):
        zb.leg_bits(code)


def test_driver_resistance_from_sink_current():
    current = -np.linspace(0.35 / 400, 0.35 / 20, zb.CODES)
    resistance = zb.driver_resistance(0.35, current)
    assert resistance[0] == pytest.approx(400)
    assert resistance[-1] == pytest.approx(20)


def test_driver_resistance_rejects_sourced_current():
    current = -np.full(zb.CODES, 0.35 / 40)
    current[5] = 1e-6
    with pytest.raises(MeasureError):
        zb.driver_resistance(0.35, current)


@pytest.mark.parametrize("current", [np.full(63, -1e-3), np.full(zb.CODES, np.nan), "garbled"])
def test_driver_resistance_rejects_garbled_tables(current):
    with pytest.raises((MeasureError, ValueError)):
        zb.driver_resistance(0.35, current)


def test_resistor_value():
    assert zb.resistor_value(VDDQ, 0.35, -0.35 / 240) == pytest.approx(240)
    with pytest.raises(MeasureError):
        zb.resistor_value(VDDQ, 0.35, 0.0)
    with pytest.raises(MeasureError):
        zb.resistor_value(VDDQ, 0.35, float("nan"))


def test_step_pct_max_sees_a_step_either_way():
    resistance = 7680.0 / np.arange(1, zb.CODES + 1)
    smooth = zb.step_pct_max(resistance, 32)
    rising, falling = resistance.copy(), resistance.copy()
    rising[33] *= 1.2
    falling[33] /= 1.2
    assert zb.step_pct_max(rising, 32) > 15 > smooth
    assert zb.step_pct_max(falling, 32) > 15


def test_step_pct_max_ignores_codes_far_from_the_result():
    resistance = 7680.0 / np.arange(1, zb.CODES + 1)
    far = resistance.copy()
    far[50] *= 1.5
    assert zb.step_pct_max(far, 32) == pytest.approx(zb.step_pct_max(resistance, 32))
    # codes 30 and 31 hold 7680/31 and 7680/32, a step of 1/31
    assert zb.step_pct_max(resistance, 32) == pytest.approx(100 / 31, rel=1e-9)


def test_step_pct_max_rejects_non_positive():
    resistance = np.ones(zb.CODES)
    resistance[10] = 0
    with pytest.raises(MeasureError):
        zb.step_pct_max(resistance, 12)


# ------------------------------------------------------------------------------
# Comparator offset
# ------------------------------------------------------------------------------

def test_threshold_between_last_zero_and_first_one():
    levels = np.arange(-10, 11) * 1e-3
    decisions = (levels > 3.5e-3).astype(int)
    assert zb.threshold(levels, decisions) == pytest.approx(3.5e-3)
    decisions = (levels > -6.5e-3).astype(int)
    assert zb.threshold(levels, decisions) == pytest.approx(-6.5e-3)


def test_threshold_tolerates_one_level_reading_either_way():
    levels = np.arange(-10, 11) * 1e-3
    decisions = (levels > 3.5e-3).astype(int)
    decisions[12] = 1
    # 2 mV reads 1 and 3 mV reads 0, so the bracket widens to 1 to 4 mV
    assert zb.threshold(levels, decisions) == pytest.approx(2.5e-3)


@pytest.mark.parametrize("decisions", [
    (np.arange(-10, 11) < 0).astype(int),        # falling staircase
    np.zeros(21, dtype=int),                      # never toggles
    np.ones(21, dtype=int),
    np.array([0, 0, 0, 1, 0, 1, 0, 1, 0, 1] + [1] * 11),
    np.array([0] * 10 + [2] + [1] * 10),
    np.zeros(20, dtype=int),
])
def test_threshold_rejects_bad_staircases(decisions):
    with pytest.raises(MeasureError):
        zb.threshold(np.arange(-10, 11) * 1e-3, decisions)


def square_clock(edges, period, vdd, step=1e-12):
    time = np.arange(0, edges[-1] + period, step)
    # 20 ps linear edges around each instant
    clock = np.zeros_like(time)
    for edge in edges:
        clock += np.clip((time - edge + 10e-12) / 20e-12, 0, 1)
        clock -= np.clip((time - edge - period / 2 + 10e-12) / 20e-12, 0, 1)
    return time, vdd * clock


def test_rising_edges_found_at_mid_rail():
    edges = 100e-12 + 400e-12 * np.arange(5)
    time, clock = square_clock(edges, 400e-12, 0.7)
    found = zb.rising_edges(time, clock, 0.35, 5)
    assert found == pytest.approx(edges, abs=0.5e-12)
    with pytest.raises(MeasureError):
        zb.rising_edges(time, clock, 0.35, 6)


def test_read_decisions_and_rail_check():
    time = np.linspace(0, 1e-9, 1001)
    q = np.where(time < 0.5e-9, 0.0, 0.7)
    assert list(zb.read_decisions(time, q, [0.1e-9, 0.6e-9], 0.7, 0.2e-9)) == [0, 1]
    q_mid = np.full_like(time, 0.35)
    with pytest.raises(MeasureError):
        zb.read_decisions(time, q_mid, [0.1e-9], 0.7, 0.2e-9)
    with pytest.raises(MeasureError):
        zb.read_decisions(time, q, [0.9e-9], 0.7, 0.2e-9)


class Stub:
    vdd = 0.7


def write_transient(path, levels, limit, swap):
    """A tran.txt whose q follows inp - inn against limit, inverted when swapped."""
    count = len(levels) + zb.WARMUP
    edges = zb.FIRST_EDGE + zb.PERIOD * np.arange(count)
    time, clock = square_clock(edges, zb.PERIOD, Stub.vdd)
    applied = [levels[0]] * zb.WARMUP + list(levels)
    q = np.zeros_like(time)
    for edge, level in zip(edges, applied):
        high = level > limit
        if swap:
            high = not high
        q[time >= edge + 50e-12] = Stub.vdd if high else 0.0
    with open(path / "tran.txt", "w") as handle:
        handle.write("time v(clk) v(q)\n")
        for row in zip(time, clock, q):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


@pytest.mark.parametrize("swap", [0, 1])
@pytest.mark.parametrize("limit", [-12.2e-3, 7.9e-3])
def test_read_threshold_inverts_q_when_swapped(tmp_path, swap, limit):
    levels = np.arange(-20, 21) * 1.5e-3
    write_transient(tmp_path, levels, limit, swap)
    assert zb.read_threshold(Stub, tmp_path, levels, swap) == pytest.approx(limit, abs=0.75e-3)


def test_read_threshold_rejects_wrong_polarity(tmp_path):
    levels = np.arange(-20, 21) * 1.5e-3
    write_transient(tmp_path, levels, 3e-3, 1)
    with pytest.raises(MeasureError):
        zb.read_threshold(Stub, tmp_path, levels, 0)


def test_missing_transient_raises(tmp_path):
    with pytest.raises(zb.SimulationError):
        zb.read_threshold(Stub, tmp_path, np.arange(5) * 1e-3, 0)


def test_mismatch_draw_is_fixed_and_scaled():
    assert zb.draw_mismatch() == zb.draw_mismatch()
    assert zb.draw_mismatch(sigma=20e-3) == pytest.approx(2 * zb.draw_mismatch())
    assert zb.draw_mismatch("other") != zb.draw_mismatch()


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def test_binary_search_trial_order_and_result():
    trials = []

    def reads_high(code):
        trials.append(code)
        return code <= 41

    assert zb.binary_search(reads_high) == 41
    assert trials == [32, 48, 40, 44, 42, 41]


def test_binary_search_rejects_garbled_decision():
    with pytest.raises(MeasureError):
        zb.binary_search(lambda code: 0.5)


def test_table_search_highest_code_reading_above_reference():
    zq = replica_table()
    # replica 240 ohm at code 32 exactly, which reads equal and so low
    assert zb.table_search(zq, VDDQ / 2, 0.0) == 31
    assert zb.table_search(zq, VDDQ / 2, -1e-4) == 32


def test_table_search_threshold_sign():
    zq = replica_table()
    # a positive limit needs zq further above the reference: fewer legs
    assert zb.table_search(zq, VDDQ / 2, 20e-3) < 31 < zb.table_search(zq, VDDQ / 2, -20e-3)


def test_straight_and_swapped_offsets_cancel():
    zq = replica_table()
    straight = zb.table_search(zq, VDDQ / 2, -18e-3)
    swapped = zb.table_search(zq, VDDQ / 2, 18e-3)
    code, flag = zb.zq_result(straight, swapped)
    assert straight > 32 > swapped
    assert flag == 0 and abs(code - 32) <= 1


def test_comparator_that_never_toggles_flags_and_keeps_reset():
    zq = replica_table()
    for limit in (1.0, -1.0):
        code = zb.table_search(zq, VDDQ / 2, limit)
        assert code in (0, 63)
        assert zb.zq_result(code, code) == (zb.RESET_CODE, 1)


def test_search_ending_on_an_end_code_flags():
    # a replica far too strong reads below the reference at every code
    strong = replica_table(unit=200.0)
    straight = zb.table_search(strong, VDDQ / 2, 0.0)
    assert straight == 0
    assert zb.zq_result(straight, 30) == (zb.RESET_CODE, 1)
    # and far too weak reads above it everywhere
    weak = replica_table(unit=1e6)
    assert zb.table_search(weak, VDDQ / 2, 0.0) == 63
    assert zb.zq_result(30, 63) == (zb.RESET_CODE, 1)


def test_zq_result_average_rounds_half_up_in_either_order():
    assert zb.zq_result(28, 35) == (32, 0)
    assert zb.zq_result(35, 28) == (32, 0)
    assert zb.zq_result(30, 34) == (32, 0)
    assert zb.zq_result(1, 62) == (32, 0)


@pytest.mark.parametrize("pair", [(-1, 30), (30, 64), (30.0, 30), (None, 30)])
def test_zq_result_rejects_bad_codes(pair):
    with pytest.raises(MeasureError):
        zb.zq_result(*pair)


@pytest.mark.parametrize("zq", [replica_table()[:63], np.full(zb.CODES, np.nan)])
def test_table_search_rejects_garbled_tables(zq):
    with pytest.raises(MeasureError):
        zb.table_search(zq, VDDQ / 2, 0.0)


def test_sweep_tables_need_every_code():
    class Corner:
        vddq = VDDQ
    lines = [f"zq_{c} = 3.5e-01\npad_{c} = -8.75e-03\next_{c} = -1.45e-03" for c in range(zb.CODES)]
    zq, driver, external = zb.sweep_tables(Corner, "\n".join(lines))
    assert driver == pytest.approx(np.full(zb.CODES, 40.0))
    with pytest.raises(MeasureError):
        zb.sweep_tables(Corner, "\n".join(lines[:-1]))
