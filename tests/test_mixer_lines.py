# ------------------------------------------------------------------------------
# test_mixer_lines.py   mixer lines of the slice logic and of the sweep decks
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mixer_decks as mb  # noqa: E402
import mixer_lines as ml  # noqa: E402
from mixer_codes import KNOWN, known_pins  # noqa: E402

PINS = ml.mixer_pins()


class FakeCorner:
    name = "tt"
    vdd = 0.7

    def includes(self, *tops):
        return "* includes " + " ".join(tops)


def bits_of(pins):
    return "".join(str(pins[name]) for name in PINS)


def sweep(codes):
    deck, expected, _ = mb.mixer_deck(FakeCorner(), codes, mb.RX_LOAD_FINS)
    return deck, expected - mb.PIN_LEAD


# ------------------------------------------------------------------------------
# Mixer pins
# ------------------------------------------------------------------------------

def test_mixer_pins_in_port_order():
    assert len(PINS) == 26
    assert PINS[:3] == ["quad1", "quad0", "t1"]
    assert PINS[13:15] == ["w5", "t1n"]
    assert PINS[-1] == "w5n"


def test_mixer_pins_refuse_missing_and_short(tmp_path):
    with pytest.raises(ml.LinesError):
        ml.mixer_pins(tmp_path / "none.sp")
    short = tmp_path / "mixer.sp"
    short.write_text(".subckt mixer i ib q qb quad1 quad0\n+ t1 t1n ck ckb vdd vss dvt_a=0\n.ends\n")
    with pytest.raises(ml.LinesError):
        ml.mixer_pins(short)


# ------------------------------------------------------------------------------
# Deck read back
# ------------------------------------------------------------------------------

def test_known_codes_appear_as_their_pins():
    codes = sorted(KNOWN)
    deck, times = sweep(codes)
    levels = ml.deck_levels(deck, times, FakeCorner.vdd)
    assert levels == [known_pins(code) for code in codes]


def test_a_code_change_is_seen_at_its_own_crossing():
    deck, times = sweep([0, 255])
    before, after = ml.deck_levels(deck, times, FakeCorner.vdd)
    assert (before["quad1"], before["quad0"]) == (0, 0)
    assert (after["quad1"], after["quad0"]) == (1, 1)


def test_deck_refuses_mid_rail_pin():
    deck, times = sweep([0, 1])
    mid = "\n".join("Vcoarse0 coarse0 0 0.35" if line.startswith("Vcoarse0 ") else line
                    for line in deck.splitlines())
    with pytest.raises(ml.LinesError):
        ml.deck_levels(mid, times, FakeCorner.vdd)


def test_deck_refuses_missing_source_and_instance():
    deck, times = sweep([0, 1])
    no_source = "\n".join(line for line in deck.splitlines() if not line.startswith("Vw5n "))
    with pytest.raises(ml.LinesError):
        ml.deck_levels(no_source, times, FakeCorner.vdd)
    no_instance = "\n".join(line for line in deck.splitlines() if not line.startswith("Xmix "))
    with pytest.raises(ml.LinesError):
        ml.deck_levels(no_instance, times, FakeCorner.vdd)


def test_deck_refuses_garbled_pwl():
    deck, times = sweep([0, 1])
    garbled = "\n".join(line.replace("pwl(", "pwl(1e-12 ", 1) if line.startswith("Vt1 ") else line
                        for line in deck.splitlines())
    with pytest.raises(ml.LinesError):
        ml.deck_levels(garbled, times, FakeCorner.vdd)


def test_deck_follows_the_instance_wiring():
    deck, times = sweep([31])
    swapped = deck.replace(" t1 t2 ", " t2 t1 ", 1)
    assert swapped != deck
    levels = ml.deck_levels(swapped, times, FakeCorner.vdd)[0]
    assert levels == known_pins(31)
    deck, times = sweep([30])
    swapped = deck.replace(" fine0 fine1 ", " fine1 fine0 ", 1)
    assert ml.deck_levels(swapped, times, FakeCorner.vdd)[0]["fine0"] == known_pins(30)["fine1"]


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_equal_lines_differ_nowhere():
    codes = sorted(KNOWN)
    applied = [known_pins(code) for code in codes]
    assert ml.differing_codes(applied, [bits_of(p) for p in applied]) == []


def test_one_swapped_pair_is_one_code_in_either_order():
    codes = sorted(KNOWN)
    applied = [known_pins(code) for code in codes]
    block = [bits_of(p) for p in applied]
    index = codes.index(30)
    wrong = dict(applied[index])
    wrong["fine0"], wrong["fine1"] = wrong["fine1"], wrong["fine0"]
    assert ml.differing_codes(applied, block[:index] + [bits_of(wrong)] + block[index + 1:]) == [index]
    assert ml.differing_codes(applied[:index] + [wrong] + applied[index + 1:], block) == [index]


def test_complement_and_quadrant_errors_counted():
    applied = [known_pins(0), known_pins(64)]
    block = [bits_of(known_pins(0)), bits_of(known_pins(64))]
    flipped = "".join("1" if b == "0" else "0" for b in block[0])
    assert ml.differing_codes(applied, [flipped, block[1]]) == [0]
    assert ml.differing_codes(applied, [block[1], block[0]]) == [0, 1]


@pytest.mark.parametrize("block", [["0" * 26], ["0" * 25, "0" * 26], ["0" * 25 + "x", "0" * 26]],
                         ids=["one code", "narrow", "unknown"])
def test_comparison_refuses_garbled(block):
    applied = [known_pins(0), known_pins(1)]
    with pytest.raises(ml.LinesError):
        ml.differing_codes(applied, block)


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def printed(count=ml.CODES, width=26):
    return "\n".join(f"lines {code} {code % 2 * '1':0>{width}} {'0' * width}" for code in range(count))


def test_parse_reads_every_code():
    found = ml.parse("VCD info\n" + printed() + "\nlines_tb.sv:40: $finish called\n", 26)
    assert len(found["rx"]) == ml.CODES
    assert found["rx"][1] == "0" * 25 + "1"
    assert found["tx"][255] == "0" * 26


@pytest.mark.parametrize("text", [
    printed(255),
    printed().replace("lines 7 ", "lines 8 ", 1),
    printed().replace("lines 4 " + "0" * 26, "lines 4 " + "0" * 25 + "x", 1),
    printed().replace("lines 3 ", "lines 3 0 ", 1),
    printed(width=25),
], ids=["short", "out of order", "unknown", "extra word", "narrow"])
def test_parse_refuses_short_unknown_or_garbled(text):
    with pytest.raises(ml.LinesError):
        ml.parse(text, 26)


def test_bench_needs_both_buses_at_the_mixer_width():
    port_map = {name: ("input", 1) for name in ml.DRIVEN}
    with pytest.raises(ml.LinesError):
        ml.testbench(port_map, 26)
    port_map.update({"rx_mix": ("output", 26), "tx_mix": ("output", 25)})
    with pytest.raises(ml.LinesError):
        ml.testbench(port_map, 26)
    port_map["tx_mix"] = ("output", 26)
    assert "dq_slice dut (" in ml.testbench(port_map, 26)


FAKE_PACKAGE = """package dq_bus;
    localparam logic [3:0] NONE = 4'd0, WRITE = 4'd1, R_RX = 4'h0, R_TX = 4'h1;
endpackage
"""

# a slice whose buses carry the code written, the receive one reversed
FAKE_SLICE = """module dq_slice (
    input  logic clk, input logic rst_n, input logic select, input logic [3:0] command,
    input  logic [3:0] address, input logic [15:0] operand, input logic slew,
    output logic [25:0] rx_mix, output logic [25:0] tx_mix
);
    logic [7:0] rx, tx;
    always_ff @(posedge clk) begin
        if (!rst_n) begin rx <= '0; tx <= '0; end
        else if (select && command == 4'd1 && address == 4'h0) rx <= operand[7:0];
        else if (select && command == 4'd1 && address == 4'h1) tx <= operand[7:0];
        rx_mix <= {18'd0, rx[0], rx[1], rx[2], rx[3], rx[4], rx[5], rx[6], rx[7]};
        tx_mix <= {18'd0, tx};
    end
endmodule
"""


def test_simulate_reads_the_written_codes(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "dq_bus.sv").write_text(FAKE_PACKAGE)
    (rtl / "dq_slice.sv").write_text(FAKE_SLICE)
    found = ml.simulate(tmp_path / "work", rtl)
    assert [int(bits, 2) for bits in found["tx"]] == list(range(ml.CODES))
    assert [int(bits[-8:][::-1], 2) for bits in found["rx"]] == list(range(ml.CODES))


def test_simulate_refuses_a_slice_without_buses(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "dq_bus.sv").write_text(FAKE_PACKAGE)
    (rtl / "dq_slice.sv").write_text(FAKE_SLICE.replace("output logic [25:0] tx_mix", "output logic [25:0] tx_lines")
                                     .replace("tx_mix <=", "tx_lines <="))
    with pytest.raises(ml.LinesError):
        ml.simulate(tmp_path / "work", rtl)


# ------------------------------------------------------------------------------
# Table of the slice logic
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def slice_lines(tmp_path_factory):
    return ml.simulate(tmp_path_factory.mktemp("lines"))


def test_table_is_the_slice_logic(slice_lines):
    assert ml.table_text(slice_lines) == ml.TABLE.read_text()


def test_slice_drives_the_pins_of_the_sweep_decks(slice_lines):
    for which in ("rx", "tx"):
        deck, expected, _ = mb.sweep_deck(FakeCorner(), which)
        applied = ml.deck_levels(deck, expected - mb.PIN_LEAD, FakeCorner.vdd)
        assert ml.differing_codes(applied, slice_lines[which]) == []


def test_table_follows_the_interpolator_units():
    from interp_units import unit_levels
    table = ml.read_table()
    for code in range(ml.CODES):
        units = unit_levels((code & 63) ^ (63 if code >> 6 & 1 else 0))
        want = {"quad1": code >> 7, "quad0": code >> 6 & 1, **units,
                **{f"{name}n": 1 - level for name, level in units.items()}}
        assert table[code] == want, code


def test_table_refuses_mixers_that_differ():
    found = {"rx": ["0" * 26] * ml.CODES, "tx": ["0" * 26] * ml.CODES}
    found["tx"] = found["tx"][:9] + ["1" + "0" * 25] + found["tx"][10:]
    with pytest.raises(ml.LinesError):
        ml.table_text(found, PINS)


def test_read_table_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(ml.LinesError):
        ml.read_table(tmp_path / "none.txt")
    rows = ml.TABLE.read_text().splitlines()
    for broken in (rows[:-1], rows[:3] + rows[4:], [r.replace("1", "2", 1) if r.startswith("5 ") else r for r in rows],
                   [r for r in rows if not r.startswith("pins")]):
        path = tmp_path / "table.txt"
        path.write_text("\n".join(broken) + "\n")
        with pytest.raises(ml.LinesError):
            ml.read_table(path)
