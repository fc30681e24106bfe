# ------------------------------------------------------------------------------
# test_lane_measure.py   known answers for the lane bench's own steps
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane_bench as lane  # noqa: E402
import rx_deck as rx  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = rx.UI


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def test_dac_bits_twos_complement():
    assert rx.dac_bits(0) == [0] * 8
    assert rx.dac_bits(1) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert rx.dac_bits(-1) == [1] * 8
    assert rx.dac_bits(-128) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert rx.dac_bits(127) == [0, 1, 1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        rx.dac_bits(128)


def test_saturate_both_ends():
    assert rx.saturate(200) == 127
    assert rx.saturate(-200) == -128
    assert rx.saturate(-5) == -5


def test_read_codes_tap_sign():
    trims = {"eh": 3, "el": -2, "oh": 1, "ol": 0}
    on = lane.read_codes(trims, 40, True)
    assert on == {"eh": 43, "el": -42, "oh": 41, "ol": -40}
    assert lane.read_codes(trims, 40, False) == trims
    assert lane.read_codes({"eh": 100, "el": -100, "oh": 0, "ol": 0}, 40, True)["eh"] == 127


def test_pick_code_nearest_modulo_period():
    period = rx.PERIOD
    table = {c: (90e-12 + c * period / 256) for c in range(256)}
    assert lane.pick_code(table, 90e-12) == 0
    assert lane.pick_code(table, 90e-12 + 100 * period / 256) == 100
    # wrapped: a target just before the zero-code edge picks the last code
    assert lane.pick_code(table, 90e-12 - 0.6e-12) == 255


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------

def _pulse(sign, main, post, delay):
    t = np.arange(0, 3e-9, 0.2e-12)
    v = np.full_like(t, 0.5)
    bit_at = 0.5e-9
    shape = np.exp(-((t - bit_at - delay) / 15e-12) ** 2) * main
    shape += np.exp(-((t - bit_at - delay - UI) / 15e-12) ** 2) * post
    return t, v + sign * shape, bit_at


@pytest.mark.parametrize("sign", [1, -1])
def test_pulse_cursors_known_answer(sign):
    t, v, bit_at = _pulse(sign, 0.2, 0.05, 600e-12)
    delay, main, post = lane.pulse_cursors(t, v, bit_at, bit_at + 1.5e-9, bit_at)
    assert delay == pytest.approx(600e-12, abs=0.2e-12)
    assert main == pytest.approx(0.2, rel=1e-3)
    assert post == pytest.approx(0.05, rel=1e-2)


def test_pulse_cursors_opposite_post_cursor():
    t, v, bit_at = _pulse(-1, 0.2, -0.03, 300e-12)
    _, _, post = lane.pulse_cursors(t, v, bit_at, bit_at + 1.5e-9, bit_at)
    assert post == pytest.approx(-0.03, rel=2e-2)


# ------------------------------------------------------------------------------
# Trim staircase
# ------------------------------------------------------------------------------

def test_threshold_code_first_zero():
    pairs = [(-40, 1), (-24, 1), (-8, 0), (8, 0)]
    assert lane.threshold_code(pairs) == (-8, -24)
    assert lane.threshold_code(list(reversed(pairs))) == (-8, -24)


def test_threshold_code_all_ones_and_all_zeros():
    assert lane.threshold_code([(1, 1), (2, 1)]) == (None, 2)
    assert lane.threshold_code([(1, 0), (2, 0)]) == (1, None)


@pytest.mark.parametrize("pairs", [[(1, 0), (2, 1)], [(1, 1), (1, 0)], []])
def test_threshold_code_garbled_raises(pairs):
    with pytest.raises(MeasureError):
        lane.threshold_code(pairs)


def test_preamp_gain_slope():
    x = np.linspace(0.44, 0.54, 101)
    table = {"v-sweep": x, "v(outp)-v(outn)": np.clip(1.6 * (x - 0.49), -0.2, 0.2),
             "v(vref)": np.full_like(x, 0.49)}
    assert lane.preamp_gain(table) == pytest.approx(1.6, rel=1e-3)
    table["v(vref)"] = np.full_like(x, 0.60)
    with pytest.raises(MeasureError):
        lane.preamp_gain(table)


# ------------------------------------------------------------------------------
# Deser words
# ------------------------------------------------------------------------------

def test_received_bits_order_and_first_word():
    vdd = 0.7
    period = 4 * rx.PERIOD
    t = np.arange(0, rx.SYNC_FALL + 6 * period, 0.5e-12)
    ck_div = np.where(((t - 0.1e-9) % period) < period / 2, vdd, 0.0)
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1], [1, 1, 0, 0, 1, 0, 1, 0]]
    table = {"time": t, "v(ck_div)": ck_div}
    # each word is held round one falling edge of ck_div
    falls = np.array([0.1e-9 + period / 2 + k * period for k in range(12)])
    falls = falls[falls > rx.SYNC_FALL]
    for b in range(8):
        q = np.zeros_like(t)
        for k, fall in enumerate(falls[:3]):
            q[(t > fall - period / 2) & (t <= fall + period / 2)] = words[k][b] * vdd
        table[f"v(q{b})"] = q
    bits, edges = lane.received_bits(table, vdd)
    assert list(bits[:16]) == words[1] + words[2]
    assert edges[0] == pytest.approx(falls[1], abs=1e-12)


def test_received_bits_dead_clock_raises():
    t = np.linspace(0, 10e-9, 1001)
    table = {"time": t, "v(ck_div)": np.zeros_like(t)}
    table.update({f"v(q{b})": np.zeros_like(t) for b in range(8)})
    with pytest.raises(MeasureError):
        lane.received_bits(table, 0.7)


# ------------------------------------------------------------------------------
# Staircase decisions
# ------------------------------------------------------------------------------

def _stair_table(offsets, vdd=0.7):
    """Clocks and slicer outputs for a staircase; each slicer decides code < offset."""
    period = rx.PERIOD
    t = np.arange(0, 24 * period, 0.5e-12)
    ck = np.where((t - 0.1e-9) % period < period / 2, vdd, 0.0)
    ckb = np.where((t - 0.1e-9 - rx.UI) % period < period / 2, vdd, 0.0)
    stairs, changes, table = {}, {}, {"time": t, "v(xrx.ck)": ck, "v(xrx.ckb)": ckb}
    for name, node in rx.SLICER_NODES.items():
        first = 0.1e-9 + (rx.UI if name[0] == "o" else 0.0)
        stairs[name] = [-120 + 16 * j for j in range(16)]
        changes[name] = [0.0] + [first + (2 + j - 0.5) * period for j in range(1, 16)]
        q = np.zeros_like(t)
        edges = first + period * np.arange(24)
        for edge in edges:
            j = int(np.searchsorted(changes[name], edge)) - 1
            decision = stairs[name][j] < offsets[name]
            q[(t >= edge + 30e-12) & (t < edge + period + 30e-12)] = decision * vdd
        table[f"v({node})"] = q
    return table, stairs, changes


def test_stair_decisions_find_each_offset():
    offsets = {"eh": -30, "el": 50, "oh": 0.5, "ol": -121}
    table, stairs, changes = _stair_table(offsets)
    found = lane.stair_decisions(table, 0.7, stairs, changes)
    result = {name: lane.threshold_code(pairs) for name, pairs in found.items()}
    assert result["eh"] == (-24, -40)
    assert result["el"] == (56, 40)
    assert result["oh"] == (8, -8)
    assert result["ol"] == (-120, None)
    assert lane.trim_codes(result) == {"eh": -24, "el": 56, "oh": 8, "ol": -120}


def test_stair_decisions_dead_clock_raises():
    table, stairs, changes = _stair_table({"eh": 0, "el": 0, "oh": 0, "ol": 0})
    table["v(xrx.ckb)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        lane.stair_decisions(table, 0.7, stairs, changes)


# ------------------------------------------------------------------------------
# Deck read-back
# ------------------------------------------------------------------------------

class FakeCorner:
    name = "tt"
    vdd = 0.7
    vddq = 0.7
    header = Path("/nonexistent/header.spice")
    netlist = Path("/nonexistent/cells.spice")

    def includes(self, *tops):
        return "* includes " + " ".join(tops)


def pin_levels(deck, pins):
    """Level of each named pin from the deck's DC sources, 1 for vdd and 0 for 0."""
    found = {}
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].upper().startswith("V") and fields[1] in pins and fields[2] == "0":
            assert fields[1] not in found, f"pin {fields[1]} driven twice"
            found[fields[1]] = {"{vdd}": 1, "{0}": 0}[fields[3]]
    assert set(found) == set(pins), f"pins without a source: {set(pins) - set(found)}"
    return [found[p] for p in pins]


# code 181 = 0b10_110101: quadrant 2 (even, no reflection), weight 53 = 110101
CODE_181 = [1, 0, 1, 1, 0, 1, 0, 1]
# code 75 = 0b01_001011: quadrant 1 (odd), weight 11 reflected to 52 = 110100
CODE_75 = [0, 1, 1, 1, 0, 1, 0, 0]


def test_read_deck_carries_the_receive_code():
    pins = rx.rx_pins(181, rx.zero_codes(), 0, 1)
    deck = rx.deck(FakeCorner(), "read", "long", "dc 0", 1e-9, pins, ["v(ck)"])
    assert pin_levels(deck, rx.RX_MIXER_PINS) == CODE_181
    pins = rx.rx_pins(75, rx.zero_codes(), 0, 1)
    deck = rx.deck(FakeCorner(), "read", "long", "dc 0", 1e-9, pins, ["v(ck)"])
    assert pin_levels(deck, rx.RX_MIXER_PINS) == CODE_75


def test_write_deck_carries_the_transmit_code():
    deck = rx.write_deck(FakeCorner(), "write", 32, "", 1e-9, ["v(dram)"], None, tx_code=75)
    assert pin_levels(deck, rx.TX_MIXER_PINS) == CODE_75
    deck = rx.write_deck(FakeCorner(), "write", 32, "", 1e-9, ["v(dram)"], None, tx_code=181)
    assert pin_levels(deck, rx.TX_MIXER_PINS) == CODE_181


def test_dac_pins_read_back():
    codes = {"eh": 37, "el": -37, "oh": 1, "ol": -128}
    deck = rx.deck(FakeCorner(), "read", "long", "dc 0", 1e-9, rx.rx_pins(0, codes, 0, 1), ["v(ck)"])
    assert pin_levels(deck, [f"eh{b}" for b in range(7, -1, -1)]) == [0, 0, 1, 0, 0, 1, 0, 1]
    assert pin_levels(deck, [f"el{b}" for b in range(7, -1, -1)]) == [1, 1, 0, 1, 1, 0, 1, 1]
    assert pin_levels(deck, [f"ol{b}" for b in range(7, -1, -1)]) == [1, 0, 0, 0, 0, 0, 0, 0]


def test_pin_sources_refuses_a_dict_and_a_wrong_length():
    with pytest.raises(ValueError):
        rx.pin_sources("m", rx.RX_MIXER_PINS, {"quad1": 1, "quad0": 0, "w5": 0, "w4": 0,
                                                   "w3": 0, "w2": 0, "w1": 0, "w0": 0})
    with pytest.raises(ValueError):
        rx.pin_sources("m", rx.RX_MIXER_PINS, [0] * 7)
    with pytest.raises(ValueError):
        rx.pin_sources("m", rx.RX_MIXER_PINS, [0] * 9)
    with pytest.raises(ValueError):
        rx.pin_sources("m", ["a"], [2])


def test_read_deck_saves_its_probes_and_caps_the_step():
    probes = ["v(xrx.sp)", "v(xrx.sn)", "i(vrx)"]
    deck = rx.deck(FakeCorner(), "read", "long", "dc 0", 2e-9, rx.rx_pins(0, rx.zero_codes(), 0, 1), probes)
    lines = deck.splitlines()
    saves = [line.split()[1:] for line in lines if line.startswith("save ")]
    trans = [line.split()[1:] for line in lines if line.startswith("tran ")]
    writes = [line.split()[2:] for line in lines if line.startswith("wrdata ")]
    assert saves == [probes] and writes == [probes]
    assert len(trans) == 1
    step, stop, start, largest = trans[0]
    assert (step, float(stop), float(start), largest) == ("1p", 2e-9, 0.0, "1.25p")


def pwl_times(line):
    """Corner times of a PWL source line; the levels may be expressions."""
    body = line[line.index("PWL(") + 4:line.rindex(")")].split()
    return [float(x) for x in body[0::2]]


def clock_corners(stop):
    """Corners of the four quad_clock sources, from its own expressions."""
    text = (ROOT / "channel/quad_clock.sp").read_text()
    period = [line.split("=")[1].strip() for line in text.splitlines() if line.startswith(".param per ")]
    assert period == ["{1/7g}"]
    per, edge = 1 / 7e9, 20e-12
    corners = []
    for start in (50e-12 - edge / 2, 50e-12 - per / 4 - edge / 2):
        for n in range(int(stop / per) + 1):
            base = start + n * per
            corners += [base, base + edge, base + per / 2, base + per / 2 + edge]
    return np.array(corners)


def test_source_corners_meet_the_clock_corners_exactly():
    # ngspice steps a tenth of the gap after a breakpoint, and a gap of a few
    # hundredths of a femtosecond ended a pulse run with "timestep too small"
    stop = rx.DATA_START + 40 * UI
    bits = rx.named_prbs(rx.VICTIM_SEED, 40)
    decks = [rx.deck(FakeCorner(), "read", "long", rx.data_pwl(FakeCorner(), bits), stop,
                     rx.rx_pins(0, rx.zero_codes(), 0, 1), ["v(ck)"]),
             lane.pulse_deck(FakeCorner(), "long", 0, None)]
    corners = clock_corners(stop)
    met = 0
    for text in decks:
        for line in text.splitlines():
            if line.startswith("V") and "PWL(" in line:
                for time in pwl_times(line)[1:]:
                    gap = np.min(np.abs(corners - time))
                    assert gap < 1e-21 or gap > 1e-15, f"{line.split()[0]} corner {time!r} is {gap:.3g} s off"
                    met += gap < 1e-21
    assert met > 20


def test_pulse_deck_holds_one_low_bit():
    text = lane.pulse_deck(FakeCorner(), "short", 0, None)
    line = next(line for line in text.splitlines() if line.startswith("Vdata"))
    body = line[line.index("PWL(") + 4:line.rindex(")")].split()
    levels = [float(x) for x in body[1::2]]
    times = [float(x) for x in body[0::2]]
    assert levels == [0.7, 0.7, 0.0, 0.0, 0.7]
    expected = [0.0, lane.PULSE_AT - rx.EDGE / 2, lane.PULSE_AT + rx.EDGE / 2,
                lane.PULSE_AT + UI - rx.EDGE / 2, lane.PULSE_AT + UI + rx.EDGE / 2]
    assert times == pytest.approx(expected, abs=1e-21)


def test_aggressors_are_prbs15_of_their_own_seeds():
    from model.prbs import named_prbs
    first, second = (rx.aggressor_bits(s) for s in rx.AGGRESSOR_SEEDS)
    assert first == named_prbs(rx.AGGRESSOR_SEEDS[0], rx.BITS, 15)
    assert first != second
    victim = named_prbs(rx.VICTIM_SEED, rx.BITS)
    # no shift of the PRBS7 victim reproduces an aggressor
    for shift in range(127):
        assert first[:200] != (victim * 3)[shift:shift + 200]
