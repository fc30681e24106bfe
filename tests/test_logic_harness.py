# ------------------------------------------------------------------------------
# test_logic_harness.py   logic bench inputs to the front end and players
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tests/cases"), str(ROOT)]

import logic_tb as tb  # noqa: E402

BITS = 8
PARAMS = {"rx_phase_0": 80e-12}


class Pin:
    def __init__(self, value=0):
        self.value = value


class FakeFront:
    """Records the calls the harness makes."""

    def __init__(self):
        self.applied = []
        self.synced = []
        self.loads = {bit: 0 for bit in range(BITS)}

    def apply(self, t, bit, **pins):
        self.applied.append((bit, pins))

    def sync(self, t, bit):
        self.synced.append(bit)

    def set_pattern(self, order):
        self.order = order

    def zq_decision(self, t, code, swap):
        return 1

    def next_word(self, bit):
        self.loads[bit] += 1
        return self.loads[bit] * 571.428e-12, [1, 0, 1, 1, 0, 0, 0, 1]


def lines_of(codes):
    """The byte's mixer bus that carries each bit's code, bit 0 in the low field."""
    words = {code: word for word, code in tb.LINE_CODES.items()}
    return sum(words[code] << 26 * bit for bit, code in enumerate(codes))


def fake_dut(**levels):
    names = ["sync", "pattern15", "zq_strobe", "zq_code", "zq_swap", "zq_q",
             "vref", "dac_eh", "dac_el", "dac_oh", "dac_ol", "dfe_en", "cal", "sel_force",
             "sel", "hold", "rx_times", "rx_words", "rx_written", "tx_count",
             "tx_log", "tx_times", "tx_written", "tx_data"]
    dut = SimpleNamespace(**{name: Pin(0) for name in names})
    dut.rx_mix = Pin(lines_of([0] * BITS))
    dut.tx_mix = Pin(lines_of([0] * BITS))
    for name, value in levels.items():
        getattr(dut, name).value = value
    return dut


def test_known_pins_reach_the_front_end_as_exactly_their_levels():
    # bit 3: phase 0xA5, VREF 41, DAC eh -128, el 127, oh -1, ol 2, DFE on,
    # cal off, sel_force on, sel off; every other bit at zero
    dut = fake_dut(rx_mix=lines_of([0, 0, 0, 0xA5, 0, 0, 0, 0]), vref=41 << 18, dac_eh=0x80 << 24, dac_el=0x7F << 24,
                   dac_oh=0xFF << 24, dac_ol=0x02 << 24, dfe_en=1 << 3, sel_force=1 << 3)
    front = FakeFront()
    harness = tb.Harness(dut, front, PARAMS)
    harness.sync = 0
    harness._monitor(tb.CLOCK_FS + tb.MONITOR_FS)
    calls = dict(front.applied)
    assert sorted(calls) == list(range(BITS))
    assert calls[3] == {"phase": 0xA5, "vref": 41,
                        "dac": {"eh": -128, "el": 127, "oh": -1, "ol": 2},
                        "dfe_en": 1, "cal": 0, "sel_force": 1, "sel": 0}
    assert calls[2] == {"phase": 0, "vref": 0, "dac": {"eh": 0, "el": 0, "oh": 0, "ol": 0},
                        "dfe_en": 0, "cal": 0, "sel_force": 0, "sel": 0}


def test_unchanged_pins_are_not_applied_again():
    dut = fake_dut(rx_mix=lines_of([7] * BITS))
    front = FakeFront()
    harness = tb.Harness(dut, front, PARAMS)
    harness.sync = 0
    harness._monitor(tb.CLOCK_FS + tb.MONITOR_FS)
    harness._monitor(2 * tb.CLOCK_FS + tb.MONITOR_FS)
    assert len(front.applied) == BITS
    dut.rx_mix.value = lines_of([8] + [7] * (BITS - 1))
    harness._monitor(3 * tb.CLOCK_FS + tb.MONITOR_FS)
    assert front.applied[-1] == (0, front.applied[-1][1]) and front.applied[-1][1]["phase"] == 8


def test_mixer_codes_read_each_bit_from_its_own_lines():
    codes = [0, 1, 63, 64, 127, 128, 200, 255]
    assert tb.mixer_codes(lines_of(codes)) == codes
    assert tb.mixer_codes(lines_of(codes[::-1])) == codes[::-1]


def test_mixer_codes_refuse_lines_of_no_code():
    word = lines_of([5] * BITS)
    # t1 and t1n both high on bit 2
    with pytest.raises(RuntimeError):
        tb.mixer_codes(word | 1 << (26 * 2 + 23) | 1 << (26 * 2 + 11))
    with pytest.raises(RuntimeError):
        tb.mixer_codes("0" * 200 + "x" * 8)


def test_queued_loads_land_in_their_own_slots():
    dut = fake_dut()
    front = FakeFront()
    harness = tb.Harness(dut, front, PARAMS)
    harness.rx_written = [0] * BITS
    harness._queue_rx(5, 1_200_000)
    written = harness.rx_written[5]
    assert written == 3
    for slot in range(written):
        stamp = (harness.rx_times >> 64 * (8 * 5 + slot)) & (2**64 - 1)
        word = (harness.rx_words >> 8 * (8 * 5 + slot)) & 0xFF
        assert stamp == round((slot + 1) * 571.428e-12 / tb.TO_FRONT / 1e-15)
        assert word == 0b10001101
    others = harness.rx_times & ~(((1 << 512) - 1) << 512 * 5)
    assert others == 0


def test_sync_fall_restarts_the_divider_and_rise_drops_the_queue():
    dut = fake_dut(sync=0xFF)
    front = FakeFront()
    harness = tb.Harness(dut, front, PARAMS)
    harness._monitor(tb.CLOCK_FS + tb.MONITOR_FS)
    assert front.synced == [] and harness.rx_written == [0] * BITS
    dut.sync.value = 0xFF & ~(1 << 6)
    harness._monitor(2 * tb.CLOCK_FS + tb.MONITOR_FS)
    assert front.synced == [6]
    assert harness.rx_written[6] > 0 and sum(harness.rx_written) == harness.rx_written[6]
    assert dut.hold.value == 0xFF & ~(1 << 6)


def test_front_end_class_must_import(monkeypatch):
    monkeypatch.setenv("LOGIC_FRONTEND", "nosuchmodule:FrontEnd")
    with pytest.raises(ImportError):
        tb.front_end_class()
    monkeypatch.setenv("LOGIC_FRONTEND", "frontend_standin:FrontEnd")
    assert tb.front_end_class().__name__ == "FrontEnd"


def test_loads_from_before_a_sync_fall_are_not_played():
    # the front end hands out loads every 571 ps from 0.57 ns; sync falls at
    # the third word clock, 3.43 ns, so loads 1 to 6 are dropped and 7 to 9
    # queued, up to the first past the next wake-up
    dut = fake_dut(sync=0xFF)
    front = FakeFront()
    harness = tb.Harness(dut, front, PARAMS)
    for k in (1, 2):
        harness._monitor(k * tb.CLOCK_FS + tb.MONITOR_FS)
    dut.sync.value = 0
    harness._monitor(3 * tb.CLOCK_FS + tb.MONITOR_FS)
    first = harness.rx_times & (2**64 - 1)
    assert front.loads[0] == 9 and harness.rx_written[0] == 3
    assert first == round(7 * 571.428e-12 / tb.TO_FRONT / 1e-15)


def test_front_end_time_counts_from_the_case_start():
    dut = fake_dut()
    front = FakeFront()
    harness = tb.Harness(dut, front, PARAMS)
    harness.origin = 40 * tb.CLOCK_FS
    harness.sync = 0
    harness._queue_rx(2, 40 * tb.CLOCK_FS + 1_200_000)
    stamp = (harness.rx_times >> 64 * (8 * 2)) & (2**64 - 1)
    assert stamp == 40 * tb.CLOCK_FS + round(571.428e-12 / tb.TO_FRONT / 1e-15)


def test_serializer_log_keeps_known_bytes_beside_an_unknown_one():
    from cocotb.types import LogicArray

    known = LogicArray(0x12_34_56, 24)
    assert tb.logged_bytes(known) == [0x56, 0x34, 0x12]
    partly = LogicArray("00010010" + "0000X000" + "01010110")
    assert tb.logged_bytes(partly) == [0x56, tb.checks.UNKNOWN_BYTE, 0x12]


def test_player_plays_a_load_at_its_stamp_past_two_microseconds(tmp_path):
    # 3 us is past 2^31 fs, where a 32-bit conversion of the stamp wraps
    bench = tmp_path / "player_tb.sv"
    bench.write_text("""`timescale 1ps/1fs
module player_tb;
    logic [511:0] times = '0;
    logic [63:0]  words = 64'h5a;
    logic [7:0]   written = '0;
    logic         hold = 1'b0, ck_div;
    logic [7:0]   q;
    load_player player (.times(times), .words(words), .written(written), .hold(hold),
                        .ck_div(ck_div), .q(q), .d(8'd0), .log(), .count());
    initial begin
        times[63:0] = 64'd3000000000;
        #1000 written = 8'd1;
        @(posedge ck_div) $display("load %0.3f ps word %h", $realtime, q);
        $finish;
    end
endmodule
""")
    binary = tmp_path / "player.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(ROOT / "benches/load_player.sv")],
                   check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    assert "load 3000000.000 ps word 5a" in run.stdout


@pytest.mark.parametrize("centre, target, expected", [
    (125, 256, 253), (252, 510, 508), (260, 256, 260), (2, 130, 130), (191, 130, 191), (195, 130, 67),
])
def test_expected_delay_is_the_eye_centre_nearest_the_target(centre, target, expected):
    assert tb.nearest_on_eye(centre, target) == expected
