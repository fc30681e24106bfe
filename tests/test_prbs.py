# ------------------------------------------------------------------------------
# test_prbs.py   PRBS generators, named seeds and PWL stimulus
# ------------------------------------------------------------------------------
import hashlib
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model.prbs import named_prbs, named_state, period, prbs  # noqa: E402
from stimulus import aggressor_pwl, prbs_pwl, pwl, pwl_points  # noqa: E402

UI = 71.43e-12
EDGE = 20e-12


# ------------------------------------------------------------------------------
# PRBS
# ------------------------------------------------------------------------------

def test_prbs7_first_bits_from_all_ones():
    assert "".join(map(str, prbs(7, 21))) == "000000100000110000101"


def test_prbs15_first_bits_from_all_ones():
    assert "".join(map(str, prbs(15, 17))) == "00000000000000100"


@pytest.mark.parametrize("order, tap", [(7, 6), (15, 14)])
def test_recurrence(order, tap):
    bits = prbs(order, 400, state=5)
    assert all(bits[n] == bits[n - order] ^ bits[n - tap] for n in range(order, 400))


def test_prbs7_period_and_balance():
    bits = prbs(7, 3 * 127)
    assert period(7) == 127
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert len(set(bits[:127])) == 2


def test_prbs15_period_and_balance():
    bits = prbs(15, 2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert bits[:127] != bits[127:254]


def test_every_start_state_gives_a_shift_of_one_sequence():
    reference = "".join(map(str, prbs(7, 254)))
    for state in (1, 2, 64, 100, 127):
        window = "".join(map(str, prbs(7, 127, state)))
        assert window in reference


@pytest.mark.parametrize("order, state", [(7, 0), (7, 128), (15, 0), (9, 1)])
def test_bad_state_or_order_raises(order, state):
    with pytest.raises(ValueError):
        prbs(order, 10, state)


def test_named_state_is_a_stable_sha256():
    expected = int.from_bytes(hashlib.sha256(b"agg1").digest()[:8], "big") % 127 + 1
    assert named_state("agg1") == expected == 48
    assert named_state("agg2") == 98
    assert named_state("agg1", 15) == 26874
    assert named_prbs("agg1", 30) == prbs(7, 30, 48)


def test_named_states_differ_and_are_never_zero():
    states = {named_state(f"bit{k}") for k in range(40)}
    assert 0 not in states and len(states) > 30
    assert all(1 <= s <= 127 for s in states)


@pytest.mark.parametrize("name", ["", None, 7])
def test_bad_seed_name_raises(name):
    with pytest.raises(ValueError):
        named_state(name)


# ------------------------------------------------------------------------------
# PWL
# ------------------------------------------------------------------------------

def test_points_of_a_short_pattern():
    points = pwl_points([0, 1, 1, 0], UI, 0.0, 0.7, 100e-12)
    boundary_1, boundary_3 = 100e-12 + UI, 100e-12 + 3 * UI
    expected = [(0.0, 0.0),
                (boundary_1 - EDGE / 2, 0.0), (boundary_1 + EDGE / 2, 0.7),
                (boundary_3 - EDGE / 2, 0.7), (boundary_3 + EDGE / 2, 0.0)]
    assert len(points) == len(expected)
    for (t, v), (t0, v0) in zip(points, expected):
        assert t == pytest.approx(t0, abs=1e-16) and v == v0


def test_levels_follow_the_bits_not_their_complement():
    points = pwl_points([1, 0], UI, 0.1, 0.6, 50e-12, initial=0)
    assert [v for _, v in points] == [0.1, 0.1, 0.6, 0.6, 0.1]
    assert points[2][0] - points[1][0] == pytest.approx(EDGE)


def pwl_pairs(text):
    """(time, level) pairs read back from PWL(...) text."""
    assert text.startswith("PWL(") and text.endswith(")")
    fields = [float(x) for x in text[4:-1].split()]
    assert len(fields) % 2 == 0
    return list(zip(fields[0::2], fields[1::2]))


def test_pwl_text_is_in_seconds():
    pairs = pwl_pairs(pwl([1, 0], UI, 0, 1, 60e-12, initial=0))
    expected = [(0.0, 0), (50e-12, 0), (70e-12, 1), (121.43e-12, 1), (141.43e-12, 0)]
    assert len(pairs) == len(expected)
    for (t, v), (t0, v0) in zip(pairs, expected):
        assert t == pytest.approx(t0, abs=1e-18) and v == v0


def test_pwl_times_survive_the_text_exactly():
    # the lane's data corners, 0.3 ns on, each UI of 14 Gb/s
    bits = [0, 1] * 200
    points = pwl_points(bits, 1 / 14e9, 0.0, 0.7, 0.3e-9)
    pairs = pwl_pairs(pwl(bits, 1 / 14e9, 0.0, 0.7, 0.3e-9))
    assert [t for t, _ in pairs] == [t for t, _ in points]
    assert [v for _, v in pairs] == pytest.approx([v for _, v in points], abs=1e-9)


def test_prbs_pwl_returns_the_bits_it_drives():
    text, bits = prbs_pwl("agg2", 20, UI, 0, 0.7, 50e-12)
    assert bits == named_prbs("agg2", 20)
    assert len(pwl_pairs(text)) == len(pwl_points(bits, UI, 0, 0.7, 50e-12))


def test_aggressors_take_prbs15_from_their_own_seeds():
    _, first = aggressor_pwl("agg1", 200, UI, 0, 0.7, 50e-12)
    _, second = aggressor_pwl("agg2", 200, UI, 0, 0.7, 50e-12)
    assert first == named_prbs("agg1", 200, 15)
    assert second == named_prbs("agg2", 200, 15)
    assert first != second
    with pytest.raises(ValueError):
        aggressor_pwl("", 10, UI, 0, 0.7, 50e-12)


@pytest.mark.parametrize("kwargs", [
    dict(bits=[]), dict(bits=[0, 2]), dict(edge=UI), dict(edge=0.0),
    dict(start=5e-12), dict(ui=float("nan")), dict(initial=3),
])
def test_garbled_stimulus_raises(kwargs):
    args = dict(bits=[0, 1], ui=UI, low=0.0, high=0.7, start=50e-12)
    args.update(kwargs)
    with pytest.raises(ValueError):
        pwl_points(**args)
