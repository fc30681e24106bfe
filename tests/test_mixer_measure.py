# ------------------------------------------------------------------------------
# test_mixer_measure.py   known answers for the mixer bench measurements
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mixer_decks as mb  # noqa: E402
from mixer_codes import KNOWN, known_pins  # noqa: E402

T = mb.PERIOD
STEP = mb.STEP


def square(time, rise, period=T, width=None, edge=5e-12, vdd=0.7):
    """Trapezoid clock rising through vdd/2 at rise + n period."""
    width = period / 2 if width is None else width
    phase = np.mod(time - rise + edge / 2, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - width) / edge, 0, 1)
    return vdd * (up - down)


def ideal_table(offset=20e-12):
    return offset + np.arange(mb.CODES) * STEP


# ------------------------------------------------------------------------------
# Code pins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", sorted(KNOWN))
def test_pins_of_known_codes(code):
    assert mb.mixer_pins(code) == known_pins(code)


def test_pin_names_are_the_pins_in_order():
    assert mb.PIN_NAMES == tuple(known_pins(0))
    assert len(mb.PIN_NAMES) == 2 + 2 * 12


def test_pins_boundary_moves_only_quadrant():
    for low, high in ((63, 64), (127, 128), (191, 192), (255, 0)):
        a, b = mb.mixer_pins(low), mb.mixer_pins(high)
        assert all(a[name] == b[name] for name in mb.PIN_NAMES[2:])
        assert (a["quad1"], a["quad0"]) != (b["quad1"], b["quad0"])


def test_pins_complement_every_line():
    for code in range(mb.CODES):
        pins = mb.mixer_pins(code)
        assert all(pins[name] + pins[f"{name}n"] == 1
                   for name in mb.PIN_NAMES[2:] if not name.endswith("n"))


@pytest.mark.parametrize("code", [-1, 256, 3.0, "7", None, True])
def test_pins_refuse_bad_code(code):
    with pytest.raises(ValueError):
        mb.mixer_pins(code)


# ------------------------------------------------------------------------------
# Code schedule
# ------------------------------------------------------------------------------

def test_schedule_follows_the_code_phase():
    delay = 100e-12
    codes = [0, 0, 1, 1, 200, 200, 3]
    for settle in (1.5e-9, 4e-9):
        expected = mb._schedule(codes, delay, settle)
        phase = np.mod(expected - mb.I_EDGE, T)
        want = np.mod(delay + np.array(codes) * STEP, T)
        assert np.allclose(phase, want, atol=1e-15)
        assert np.all(np.diff(expected) > T / 2)


# ------------------------------------------------------------------------------
# Edges and phase
# ------------------------------------------------------------------------------

def test_rising_edges_known_times():
    time = np.arange(0, 3 * T, 0.25e-12)
    edges = mb.rising_edges(time, square(time, 30e-12), 0.35)
    assert np.allclose(edges, 30e-12 + np.arange(3) * T, atol=0.05e-12)


def test_rising_edges_ignore_falling():
    time = np.arange(0, T, 0.25e-12)
    edges = mb.rising_edges(time, square(time, 100e-12, width=20e-12), 0.35)
    assert np.allclose(edges, [100e-12], atol=0.05e-12)


@pytest.mark.parametrize("time, value", [
    (np.arange(10.0), np.arange(9.0)),
    (np.array([0.0, 2.0, 1.0]), np.zeros(3)),
    (np.arange(3.0), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_rising_edges_refuse_garbled(time, value):
    with pytest.raises(mb.MeasureError):
        mb.rising_edges(time, value, 0.35)


def test_edges_in_slots_one_each():
    edges = np.array([10e-12, 160e-12, 300e-12])
    chosen = mb.edges_in_slots(edges, [0.0, T, 2 * T])
    assert np.allclose(chosen, edges)


def test_edges_in_slots_refuse_missing_or_double():
    with pytest.raises(mb.MeasureError):
        mb.edges_in_slots(np.array([10e-12]), [0.0, T])
    with pytest.raises(mb.MeasureError):
        mb.edges_in_slots(np.array([10e-12, 20e-12]), [0.0])


def test_phase_of_counts_from_i_edge():
    phase = mb.phase_of(np.array([mb.I_EDGE + 3 * T + 12e-12, mb.I_EDGE - 5e-12]))
    assert np.allclose(phase, [12e-12, T - 5e-12])


def test_unwrap_crosses_the_period():
    table = ideal_table(offset=130e-12)
    unwrapped = mb.unwrap(np.mod(table, T))
    assert np.allclose(unwrapped, table)


# ------------------------------------------------------------------------------
# Monotonic, step and INL
# ------------------------------------------------------------------------------

def test_ideal_table():
    table = ideal_table()
    assert mb.monotonic(table) == 1
    assert mb.largest_step(table) == pytest.approx(STEP, rel=1e-9)
    assert mb.inl_degrees(table) == pytest.approx(0, abs=1e-9)


def test_reversal_found_inside_and_at_wrap():
    table = ideal_table()
    table[100] -= 2 * STEP
    assert mb.monotonic(table) == 0

    table = ideal_table()
    table[-1] += 1.5 * STEP
    assert mb.monotonic(table) == 0
    assert mb.largest_step(table) == pytest.approx(2.5 * STEP, rel=1e-6)


def test_largest_step_takes_the_wrap():
    table = ideal_table()
    table[0] -= 3 * STEP
    assert mb.largest_step(table) == pytest.approx(4 * STEP, rel=1e-6)

    table = ideal_table()
    table[:128] -= 2 * STEP
    assert mb.largest_step(table) == pytest.approx(3 * STEP, rel=1e-6)


def test_largest_step_sees_both_orders():
    small_first = ideal_table()
    small_first[50:] += 1 * STEP
    small_first[200:] += 2 * STEP
    large_first = ideal_table()
    large_first[50:] += 2 * STEP
    large_first[200:] += 1 * STEP
    assert mb.largest_step(small_first) == pytest.approx(3 * STEP, rel=1e-6)
    assert mb.largest_step(large_first) == pytest.approx(3 * STEP, rel=1e-6)


def test_inl_of_a_sine_bow():
    codes = np.arange(mb.CODES)
    bow = 2e-12 * np.sin(2 * np.pi * codes / 64)
    table = ideal_table() + bow
    assert mb.inl_degrees(table) == pytest.approx(2e-12 / T * 360, rel=1e-3)


def test_inl_ignores_offset_and_sign():
    table = ideal_table(offset=77e-12)
    table[10] += 1e-12
    table[20] -= 3e-12
    expected = (3e-12 - 2e-12 / mb.CODES) / T * 360
    assert mb.inl_degrees(table) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("table", [np.zeros(255), np.zeros((256, 2))])
def test_table_refuses_wrong_length(table):
    with pytest.raises(mb.MeasureError):
        mb.largest_step(table)
    with pytest.raises(mb.MeasureError):
        mb.inl_degrees(table)


# ------------------------------------------------------------------------------
# Duty
# ------------------------------------------------------------------------------

def test_duty_known_spacing():
    time = np.arange(0, 20 * T, 0.25e-12)
    ck = square(time, 20e-12)
    ckb = square(time, 20e-12 + 0.52 * T)
    assert mb.even_odd_duty(time, ck, ckb, 0.35) == pytest.approx(52, abs=0.05)
    ckb = square(time, 20e-12 + 0.47 * T)
    assert mb.even_odd_duty(time, ck, ckb, 0.35) == pytest.approx(47, abs=0.05)


def test_duty_refuses_short_or_missing():
    time = np.arange(0, 3 * T, 0.25e-12)
    with pytest.raises(mb.MeasureError):
        mb.even_odd_duty(time, square(time, 20e-12), square(time, 90e-12), 0.35)
    time = np.arange(0, 20 * T, 0.25e-12)
    with pytest.raises(mb.MeasureError):
        mb.even_odd_duty(time, square(time, 20e-12), np.zeros_like(time), 0.35)


def test_worst_from_half_both_orders():
    assert mb.worst_from_half([49.0, 51.5, 50.2]) == 51.5
    assert mb.worst_from_half([51.5, 47.9, 50.2]) == 47.9
    with pytest.raises(mb.MeasureError):
        mb.worst_from_half([])


def test_cycle_spacing_sees_an_alternating_error():
    time = np.arange(0, 24 * T, 0.25e-12)
    ck = square(time, 20e-12)
    # ckb alternately 1% early and 1% late: mean 50, spread 2
    rises = 20e-12 + T * (np.arange(24) + 0.5 + 0.01 * (-1) ** np.arange(24))
    ckb = sum(square(time, r, period=1e3, width=T / 2) for r in rises)
    spacing = mb.cycle_spacing(time, ck, ckb, 0.35)
    assert spacing.size == mb.DUTY_CYCLES
    assert np.mean(spacing) == pytest.approx(50, abs=0.05)
    assert np.ptp(spacing) == pytest.approx(2, abs=0.05)


# ------------------------------------------------------------------------------
# Filter start values
# ------------------------------------------------------------------------------

def ripple_node(time, level, slope=0.0, chop=3e-3):
    """A filter node: a level, a slow drift, a 7 GHz triangle and a chop triangle."""
    fast = 12e-3 * (2 * np.abs(np.mod(time / T, 1) - 0.5) - 0.5)
    slow = chop * (2 * np.abs(np.mod(time / (mb.CHOP_CYCLES * T), 1) - 0.5) - 0.5)
    return level + slope * time + fast + slow


def test_window_mean_removes_both_triangles():
    time = np.arange(0, 40 * T, 0.25e-12)
    value = ripple_node(time, 0.4)
    assert mb.window_mean(time, value, 3 * T, mb.CHOP_CYCLES * T) == pytest.approx(0.4, abs=0.2e-3)


def test_start_error_of_a_settled_and_a_drifting_node():
    time = np.arange(0, 40 * T, 0.25e-12)
    assert mb.start_error(time, ripple_node(time, 0.4), 2 * T) == pytest.approx(0.0, abs=0.3e-3)
    # 1 V/us drift over 30 cycles: the start sits 4.3 mV below the end
    drifting = ripple_node(time, 0.4, slope=1e6)
    expected = -1e6 * (40 * T - mb.CHOP_CYCLES * T - 2 * T)
    assert mb.start_error(time, drifting, 2 * T) == pytest.approx(expected, abs=0.3e-3)
    assert mb.start_error(time, 0.8 - drifting, 2 * T) == pytest.approx(-expected, abs=0.3e-3)


def test_start_error_refuses_window_outside():
    time = np.arange(0, 10 * T, 0.25e-12)
    with pytest.raises(mb.MeasureError):
        mb.start_error(time, ripple_node(time, 0.4), 5 * T)
    with pytest.raises(mb.MeasureError):
        mb.window_mean(time, ripple_node(time, 0.4), -T, T)


def test_settled_nodes_of_a_table():
    time = np.arange(0, 40 * T, 0.25e-12)
    levels = {"pin_p": 0.31, "pin_n": 0.32, "sense_p": 0.33, "sense_n": 0.34, "ctrl": 0.42}
    table = {"time": time, **{f"v(xmix.xdcc.{k})": ripple_node(time, v) for k, v in levels.items()}}
    settled = mb.settled_nodes(table)
    assert set(settled) == set(mb.FILTER_NODES)
    for node, level in levels.items():
        assert settled[node] == pytest.approx(level, abs=0.3e-3)
    deeper = {("time" if k == "time" else k.replace("v(", "v(xrx.")): v for k, v in table.items()}
    assert mb.settled_nodes(deeper, path="xrx.xmix.xdcc.")["ctrl"] == pytest.approx(0.42, abs=0.3e-3)
    with pytest.raises(mb.MeasureError):
        mb.settled_nodes(deeper)
    del table["v(xmix.xdcc.ctrl)"]
    with pytest.raises(mb.MeasureError):
        mb.settled_nodes(table)


class FakeCorner:
    name = "tt"
    vdd = 0.7

    def includes(self, *tops):
        return "* includes " + " ".join(tops)


def test_deck_starts_filter_nodes_exactly():
    start = {"pin_p": 0.301, "pin_n": 0.302, "sense_p": 0.303, "sense_n": 0.304, "ctrl": 0.4251}
    deck, _, _ = mb.mixer_deck(FakeCorner(), [5], mb.RX_LOAD_FINS, start=start)
    ic = [line for line in deck.splitlines() if line.startswith(".ic ")]
    assert len(ic) == 1
    found = dict(item.split("=") for item in ic[0][4:].split())
    assert {k[len("v(xmix.xdcc."):-1]: float(v) for k, v in found.items()} == start


def test_deck_refuses_unknown_start_node():
    with pytest.raises(ValueError):
        mb.mixer_deck(FakeCorner(), [5], mb.RX_LOAD_FINS, start={"ctrll": 0.4})


# ------------------------------------------------------------------------------
# Start state from an ascii raw file
# ------------------------------------------------------------------------------

def write_raw(path, names, rows):
    lines = ["Title: * test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.16e}")
        lines += [f"\t{value:.16e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


STATE_NAMES = ["time", "v(ck)", "v(xmix.a)", "v(n.xmix.xbufp.nb1_n#t)"] + [
    f"v(xmix.xdcc.{node})" for node in mb.FILTER_NODES]


def test_start_state_is_the_last_point_of_the_mixer(tmp_path):
    end = 13 * mb.CHOP_PERIOD
    first = [end - mb.PERIOD, 0.1, 0.2, 0.3] + [0.9] * len(mb.FILTER_NODES)
    last = [end, 0.7, 0.46, 0.35] + [0.37, 0.38, 0.39, 0.40, 0.41]
    write_raw(tmp_path / mb.STATE_FILE, STATE_NAMES, [first, last])
    state = mb.start_state(tmp_path)
    assert state["a"] == pytest.approx(0.46)
    assert state["xdcc.pin_p"] == pytest.approx(0.37) and state["xdcc.ctrl"] == pytest.approx(0.41)
    assert "ck" not in state and not any("#" in node for node in state)
    assert len(state) == 1 + len(mb.FILTER_NODES)


def test_start_state_refuses_a_run_off_the_chop_boundary(tmp_path):
    row = [13.5 * mb.CHOP_PERIOD, 0.7, 0.46, 0.35] + [0.4] * len(mb.FILTER_NODES)
    write_raw(tmp_path / mb.STATE_FILE, STATE_NAMES, [row])
    with pytest.raises(mb.MeasureError):
        mb.start_state(tmp_path)


def test_start_state_refuses_missing_garbled_and_short_files(tmp_path):
    with pytest.raises(mb.MeasureError):
        mb.start_state(tmp_path)
    row = [mb.CHOP_PERIOD, 0.7, 0.46, 0.35] + [0.4] * len(mb.FILTER_NODES)
    write_raw(tmp_path / mb.STATE_FILE, STATE_NAMES, [row, row])
    text = (tmp_path / mb.STATE_FILE).read_text().splitlines()
    (tmp_path / mb.STATE_FILE).write_text("\n".join(text[:-4]) + "\n")
    with pytest.raises(mb.MeasureError):
        mb.start_state(tmp_path)
    write_raw(tmp_path / mb.STATE_FILE, STATE_NAMES[:4], [row[:4]])
    with pytest.raises(mb.MeasureError):
        mb.start_state(tmp_path)
    (tmp_path / mb.STATE_FILE).write_text("garbage\n")
    with pytest.raises(mb.MeasureError):
        mb.start_state(tmp_path)


def test_start_deck_ends_on_a_chop_boundary_and_writes_its_state():
    deck = mb.start_deck(FakeCorner(), 17, mb.RX_LOAD_FINS)
    tran = next(line for line in deck.splitlines() if line.startswith(".tran"))
    stop, record = float(tran.split()[2]), float(tran.split()[3])
    assert stop / mb.CHOP_PERIOD == pytest.approx(round(stop / mb.CHOP_PERIOD), abs=1e-9)
    assert stop - record == pytest.approx(mb.CHOP_PERIOD + mb.PERIOD / 4)
    assert f"write {mb.STATE_FILE}" in deck
