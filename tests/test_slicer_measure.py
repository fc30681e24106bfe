# ------------------------------------------------------------------------------
# test_slicer_measure.py   slicer bench measurements without ngspice
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import slicer_bench as sb  # noqa: E402
from slicer_bench import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Threshold crossing
# ------------------------------------------------------------------------------


def ramp(t0, t1, v0, v1, count=201, span=(0.0, 100e-12)):
    time = np.linspace(*span, count)
    value = np.interp(time, [t0, t1], [v0, v1])
    return time, value


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 10e-12, 20e-12])
    value = np.array([0.0, 0.2, 0.6])
    # 0.35 lies 3/8 of the way from 10 ps to 20 ps
    assert sb.crossing(time, value, 0.35, "rise", 0.0) == pytest.approx(13.75e-12, abs=1e-16)


def test_crossing_rise_and_fall_are_not_swapped():
    time, value = ramp(20e-12, 40e-12, 0.0, 0.7)
    assert sb.crossing(time, value, 0.35, "rise", 0.0) == pytest.approx(30e-12, abs=1e-14)
    with pytest.raises(MeasureError):
        sb.crossing(time, value, 0.35, "fall", 0.0)
    time, value = ramp(50e-12, 90e-12, 0.7, 0.0)
    assert sb.crossing(time, value, 0.35, "fall", 0.0) == pytest.approx(70e-12, abs=1e-14)


def test_crossing_skips_edges_before_after():
    time = np.linspace(0, 200e-12, 2001)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * time / 100e-12)
    # rising mid-rail crossings at 0, 100 and 200 ps
    assert sb.crossing(time, value, 0.35, "rise", 10e-12) == pytest.approx(100e-12, abs=1e-13)


def test_crossing_rejects_bad_input():
    time, value = ramp(20e-12, 40e-12, 0.0, 0.7)
    with pytest.raises(MeasureError):
        sb.crossing(time, value[:-1], 0.35, "rise", 0.0)
    with pytest.raises(MeasureError):
        sb.crossing(time[::-1], value, 0.35, "rise", 0.0)
    bad = value.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        sb.crossing(time, bad, 0.35, "rise", 0.0)
    with pytest.raises(MeasureError):
        sb.crossing(time, value, 0.35, "up", 0.0)
    with pytest.raises(MeasureError):
        sb.crossing([], [], 0.35, "rise", 0.0)


# ------------------------------------------------------------------------------
# Later of two and worst case
# ------------------------------------------------------------------------------


def test_later_of_both_orders():
    assert sb.later_of(30e-12, 42e-12) == 42e-12
    assert sb.later_of(42e-12, 30e-12) == 42e-12


def test_later_of_missing_output_raises():
    with pytest.raises(MeasureError):
        sb.later_of(30e-12, None)
    with pytest.raises(MeasureError):
        sb.later_of(np.nan, 30e-12)


def test_worst_picks_longest_in_both_orders():
    fast = {"resolve": 35e-12, "seed": "a"}
    slow = {"resolve": 47e-12, "seed": "b"}
    assert sb.worst([fast, slow])["seed"] == "b"
    assert sb.worst([slow, fast])["seed"] == "b"


def test_worst_rejects_empty_and_missing():
    with pytest.raises(MeasureError):
        sb.worst([])
    with pytest.raises(MeasureError):
        sb.worst([{"resolve": 40e-12}, {"seed": "x"}])


def test_resolve_case_parts_add_up():
    vdd = 0.7
    time = np.linspace(0, 100e-12, 1001)
    edge = 10e-12
    # sa_p falls through 0.56 V (0.8 vdd common mode with sa_n near vdd) and 0.35 V
    sa_p = np.interp(time, [20e-12, 40e-12], [vdd, 0.0])
    sa_n = np.full_like(time, vdd)
    q = np.interp(time, [40e-12, 50e-12], [0.0, vdd])
    qb = np.interp(time, [45e-12, 65e-12], [vdd, 0.0])
    table = {"time": time, "v(xeh.sa_p)": sa_p, "v(xeh.sa_n)": sa_n, "v(q_eh)": q, "v(qb_eh)": qb}
    case = sb.resolve_case(table, vdd, edge, positive=True)
    assert case["resolve"] == pytest.approx(45e-12, abs=0.1e-12)        # qb at 55 ps
    assert case["integration"] == pytest.approx(18e-12, abs=0.1e-12)    # common mode 0.56 V at 28 ps
    assert case["regeneration"] == pytest.approx(2e-12, abs=0.1e-12)    # sa_p 0.35 V at 30 ps
    assert case["latch"] == pytest.approx(25e-12, abs=0.1e-12)
    total = case["integration"] + case["regeneration"] + case["latch"]
    assert total == pytest.approx(case["resolve"], abs=1e-15)
    # the negative decision looks for q falling, which never happens here
    with pytest.raises(MeasureError):
        sb.resolve_case(table, vdd, edge, positive=False)


# ------------------------------------------------------------------------------
# Offset bracketing
# ------------------------------------------------------------------------------


def test_bracket_finds_the_flip():
    levels = [-6e-3, -2e-3, 2e-3, 6e-3]
    assert sb.bracket(levels, [0, 0, 1, 1]) == (-2e-3, 2e-3)
    assert sb.bracket(levels, [0, 1, 1, 1]) == (-6e-3, -2e-3)


def test_bracket_widens_over_a_short_mixed_zone():
    levels = [-6e-3, -2e-3, 2e-3, 6e-3, 10e-3]
    assert sb.bracket(levels, [0, 1, 0, 1, 1]) == (-6e-3, 6e-3)
    assert sb.bracket(levels, [0, 0, 1, 0, 1]) == (-2e-3, 10e-3)


def test_bracket_rejects_out_of_range_and_wide_mixes():
    levels = [-6e-3, -2e-3, 2e-3, 6e-3, 10e-3]
    with pytest.raises(MeasureError):
        sb.bracket(levels, [1, 1, 1, 1, 1])
    with pytest.raises(MeasureError):
        sb.bracket(levels, [0, 0, 0, 0, 0])
    with pytest.raises(MeasureError):
        sb.bracket(levels, [1, 0, 0, 1, 1])
    with pytest.raises(MeasureError):
        sb.bracket(levels, [0, 1, 1, 1, 0])
    with pytest.raises(MeasureError):
        sb.bracket(levels, [0, 1, 0, 0, 1])


def test_bracket_rejects_garbled_input():
    with pytest.raises(MeasureError):
        sb.bracket([1e-3, 2e-3, 3e-3], [0, 1])
    with pytest.raises(MeasureError):
        sb.bracket([3e-3, 2e-3, 1e-3], [0, 0, 1])
    with pytest.raises(MeasureError):
        sb.bracket([1e-3, 2e-3, 3e-3], [0, 0.5, 1])


# ------------------------------------------------------------------------------
# Gain, decisions and mismatch draws
# ------------------------------------------------------------------------------


def test_local_gain_of_a_known_slope():
    inputs = np.linspace(-80e-3, 80e-3, 81)
    outputs = 1.75 * inputs - 3e-3
    assert sb.local_gain(inputs, outputs, 12e-3) == pytest.approx(1.75, rel=1e-9)
    with pytest.raises(MeasureError):
        sb.local_gain(inputs, outputs, 0.2)


def test_zero_crossing_of_the_sweep():
    inputs = np.linspace(-80e-3, 80e-3, 81)
    outputs = 1.5 * (inputs - 9e-3)
    assert sb.zero_crossing(inputs, outputs) == pytest.approx(9e-3, abs=1e-9)


def test_decisions_follow_q_and_reject_midrail():
    vdd = 0.7
    time = np.linspace(0, 4 * sb.PERIOD, 4001)
    ck = np.where((time - 20e-12) % sb.PERIOD < sb.PERIOD / 2, vdd, 0.0)
    ck[time < 20e-12] = 0.0
    pattern = [1, 0, 0, 1]
    q = np.zeros_like(time)
    for n, bit in enumerate(pattern):
        q[time > 20e-12 + n * sb.PERIOD + 40e-12] = bit * vdd
    table = {"time": time, "v(ck)": ck, "v(q_eh)": q, "v(qb_eh)": vdd - q}
    assert list(sb.decisions(table, vdd, 4)) == pattern
    table["v(qb_eh)"] = np.full_like(time, vdd / 2)
    with pytest.raises(MeasureError):
        sb.decisions(table, vdd, 4)


def test_mismatch_draw_is_stable_and_named():
    first = sb.draw_mismatch("alder")
    again = sb.draw_mismatch("alder")
    other = sb.draw_mismatch("basalt")
    assert first == again
    assert first["xeh"]["dvt_in"] != other["xeh"]["dvt_in"]
    assert first["xeh"]["dvt_in"] != first["xel"]["dvt_in"]
    values = np.array([v for seed in range(200)
                       for params in sb.draw_mismatch(f"s{seed}").values() for v in params.values()])
    assert np.std(values) == pytest.approx(sb.SIGMA, rel=0.1)


def test_input_pwl_holds_each_level_over_its_edge():
    levels = [-5e-3, 7e-3, -5e-3]
    words = sb.input_pwl(levels).split()
    times = np.array([float(w) for w in words[0::2]])
    values = np.array([float(w) for w in words[1::2]])
    for n, level in enumerate(levels):
        at = sb.edge_time(n) + 15e-12
        assert np.interp(at, times, values) == pytest.approx(level, abs=1e-12)


# ------------------------------------------------------------------------------
# Conditioned staircase and history
# ------------------------------------------------------------------------------


def test_conditioned_puts_a_low_level_before_each():
    sequence = sb.conditioned([1e-3, 2e-3, 3e-3], -9e-3)
    assert sequence == [-9e-3] * sb.WARMUP + [-9e-3, 1e-3, -9e-3, 2e-3, -9e-3, 3e-3]


def test_judged_keeps_the_levels_and_drops_the_history():
    read = [1] * sb.WARMUP + [0, 0, 0, 1, 0, 1]
    assert list(sb.judged(read)) == [0, 1, 1]
    read = [0] * sb.WARMUP + [0, 1, 0, 0, 0, 1]
    assert list(sb.judged(read)) == [1, 0, 1]


def test_judged_rejects_a_wrong_history_or_length():
    with pytest.raises(MeasureError):
        sb.judged([0] * sb.WARMUP + [0, 0, 1, 1])
    with pytest.raises(MeasureError):
        sb.judged([0] * sb.WARMUP + [0, 0, 0])
    with pytest.raises(MeasureError):
        sb.judged([0] * sb.WARMUP)


def test_clean_staircase_is_required_after_conditioning():
    levels = [1e-3, 2e-3, 3e-3, 4e-3]
    assert sb.bracket(levels, [0, 0, 1, 1], zone=1) == (2e-3, 3e-3)
    with pytest.raises(MeasureError):
        sb.bracket(levels, [0, 1, 0, 1], zone=1)


# ------------------------------------------------------------------------------
# Deck read-back
# ------------------------------------------------------------------------------


class FakeCorner:
    name = "tt"

    def includes(self, *tops):
        return "* includes"


def deck_lines():
    """Element and dot lines of a deck, up to its control block."""
    deck = sb.transient_deck(FakeCorner(), "alder", [0.0, 1e-3, 2e-3], "test")
    netlist = deck.split(".control")[0]
    return [line.split() for line in netlist.splitlines() if line.strip() and not line.startswith("*")]


def test_every_slicer_has_its_own_dac():
    lines = deck_lines()
    dacs = {words[0]: words for words in lines if words[-1] == "thresh_dac"}
    assert sorted(dacs) == ["Xdac_eh", "Xdac_el", "Xdac_oh", "Xdac_ol"]
    for name in sb.SLICERS:
        tag = name[1:]
        slicer = next(words for words in lines if words[0] == name)
        assert slicer[3:5] == [f"thp_{tag}", f"thn_{tag}"]
        assert dacs[f"Xdac_{tag}"][9:11] == [f"thp_{tag}", f"thn_{tag}"]
    # no controlled source stands between the DACs and the slicers
    assert not any(words[0][0].upper() in "EFGH" for words in lines)


def test_dac_code_appears_as_its_pin_levels():
    codes = {"eh": 0, "el": -3, "oh": 127, "ol": -128}
    deck = sb.circuit(FakeCorner(), "alder", [0.0, 1e-3], codes=codes)
    pins = {line.split()[0]: line.split()[1:9] for line in deck.splitlines() if line.startswith("Xdac_")}
    assert pins["Xdac_eh"] == ["0"] * 8
    assert pins["Xdac_el"] == ["vdd"] * 6 + ["0", "vdd"]
    assert pins["Xdac_oh"] == ["0"] + ["vdd"] * 7
    assert pins["Xdac_ol"] == ["vdd"] + ["0"] * 7
    with pytest.raises(ValueError):
        sb.dac_pins(128)


def test_deck_holds_no_fixed_wire_load():
    deck = sb.circuit(FakeCorner(), "alder", [0.0, 1e-3])
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("CW"):
            assert words[-1] in ("{cw_local}", "{cw_clock}"), line


def test_step_limit_of_search_and_resolve_runs():
    search = sb.transient_deck(FakeCorner(), "alder", [0.0, 1e-3], "fine", sb.SEARCH_STEP)
    resolve = sb.transient_deck(FakeCorner(), "alder", [0.0, 1e-3], "resolve")
    tran = [line.split() for line in (search + resolve).splitlines() if line.startswith("tran ")]
    assert [words[-1] for words in tran] == ["2p", "1p"]
    assert all(words[1] == "1p" and words[3] == "0" for words in tran)
