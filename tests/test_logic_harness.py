# ------------------------------------------------------------------------------
# test_logic_harness.py   what the logic bench hands the front end and players
# ------------------------------------------------------------------------------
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


def fake_dut(**levels):
    names = ["sync", "pattern15", "zq_strobe", "zq_code", "zq_swap", "zq_q", "rx_phase",
             "vref", "dac_eh", "dac_el", "dac_oh", "dac_ol", "dfe_en", "cal", "sel_force",
             "sel", "hold", "rx_times", "rx_words", "rx_written", "tx_phase", "tx_count",
             "tx_log", "tx_times", "tx_written", "tx_data"]
    dut = SimpleNamespace(**{name: Pin(0) for name in names})
    for name, value in levels.items():
        getattr(dut, name).value = value
    return dut


def test_known_pins_reach_the_front_end_as_exactly_their_levels():
    # bit 3: phase 0xA5, VREF 41, DAC eh -128, el 127, oh -1, ol 2, DFE on,
    # cal off, sel_force on, sel off; every other bit at zero
    dut = fake_dut(rx_phase=0xA5 << 24, vref=41 << 18, dac_eh=0x80 << 24, dac_el=0x7F << 24,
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
    dut = fake_dut(rx_phase=7)
    front = FakeFront()
    harness = tb.Harness(dut, front, PARAMS)
    harness.sync = 0
    harness._monitor(tb.CLOCK_FS + tb.MONITOR_FS)
    harness._monitor(2 * tb.CLOCK_FS + tb.MONITOR_FS)
    assert len(front.applied) == BITS
    dut.rx_phase.value = 8
    harness._monitor(3 * tb.CLOCK_FS + tb.MONITOR_FS)
    assert front.applied[-1] == (0, front.applied[-1][1]) and front.applied[-1][1]["phase"] == 8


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
