# ------------------------------------------------------------------------------
# test_phase_move.py   known answers for the phase-move run
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import mixer_decks  # noqa: E402
import phase_move as pm  # noqa: E402
from mixer_codes import known_pins  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.prbs import named_prbs  # noqa: E402

VDD = 0.7


# ------------------------------------------------------------------------------
# Codes and pins
# ------------------------------------------------------------------------------

def test_code_steps_of_one_ui():
    assert pm.code_steps(40, 128, 16) == [56, 72, 88, 104, 120, 136, 152, 168]
    assert pm.code_steps(250, 32, 16) == [10, 26]
    with pytest.raises(ValueError):
        pm.code_steps(0, 128, 24)


def levels_at(deck, when):
    """Pin levels (0 or 1) of every Vm source at time 'when', read back from the PWL text."""
    found = {}
    for line in deck.splitlines():
        m = re.match(r"^Vm(\w+) \w+ 0 PWL\((.*)\)$", line)
        if not m:
            continue
        numbers = [float(x) for x in m.group(2).split()]
        times, values = numbers[0::2], numbers[1::2]
        found[m.group(1)] = int(round(np.interp(when, times, values) / VDD))
    return found


@pytest.mark.parametrize("code", [0, 62, 63, 64, 100, 127, 128, 200, 255])
def test_pwl_pins_read_back_as_the_code(code):
    deck = pm.mixer_pwl([1, code], [1e-9], VDD)
    expected = known_pins(code)
    got = levels_at(deck, 2e-9)
    assert got == {pin: expected[name] for pin, name in zip(pm.rx_deck.RX_MIXER_PINS, mixer_decks.PIN_NAMES)}
    before = known_pins(1)
    assert levels_at(deck, 0.5e-9) == {pin: before[name]
                                        for pin, name in zip(pm.rx_deck.RX_MIXER_PINS, mixer_decks.PIN_NAMES)}


def test_pwl_needs_one_time_per_change():
    with pytest.raises(ValueError):
        pm.mixer_pwl([1, 2, 3], [1e-9], VDD)


def test_slice_pins_keep_one_source_per_mixer_pin():
    text = pm.slice_pins([5, 21], [1e-9], VDD)
    mixer = [line for line in text.splitlines() if line.startswith("Vmr")]
    assert len(mixer) == len(mixer_decks.PIN_NAMES) == 26 and all("PWL(" in line for line in mixer)
    assert "Vccal cal 0 {0}" in text and "Vcdfe_en dfe_en 0 {0}" in text


def test_sampling_code_stays_below_one_ui():
    for delay in np.linspace(40e-12, 140e-12, 11):
        code = pm.sampling_code(delay)
        assert 0 <= code < 128
        edge = pm.rx_deck.I_RISE + delay + code * pm.STEP
        into_bit = (edge - pm.rx_deck.DATA_START) % pm.UI
        assert into_bit == pytest.approx(pm.SAMPLE_AT, abs=pm.STEP)


# ------------------------------------------------------------------------------
# Word compare
# ------------------------------------------------------------------------------

def test_best_shift_known_answers():
    sent = named_prbs("test-move", 200)
    assert pm.best_shift(sent, sent[7:7 + 64]) == (0, 7)
    assert pm.best_shift(sent, sent[8:8 + 64]) == (0, 8)
    bad = np.array(sent[7:7 + 64])
    bad[[3, 40]] ^= 1
    assert pm.best_shift(sent, bad) == (2, 7)


@pytest.mark.parametrize("received", [[], [0, 2, 1], [[0, 1], [1, 0]]])
def test_best_shift_refuses_garbled(received):
    with pytest.raises(MeasureError):
        pm.best_shift(named_prbs("test-move", 100), received)


def test_window_shift_sees_one_ui_later():
    sent = named_prbs("test-move", 300)
    # words 0..9 read from bit 5 on, then words 10..19 one bit later
    words = [sent[5 + 8 * m:13 + 8 * m] for m in range(10)] + [sent[6 + 8 * m:14 + 8 * m] for m in range(10, 20)]
    words = np.array(words)
    edges = 1e-9 + 0.57e-9 * np.arange(20)
    before = pm.window_shift(words, edges, sent, 0.0, edges[9] + 1e-12)
    after = pm.window_shift(words, edges, sent, edges[10] - 1e-12, 1.0)
    assert before == (0, 5, 80)
    assert after == (0, 6, 80)


def test_window_shift_needs_words():
    sent = named_prbs("test-move", 100)
    words = np.array([sent[0:8], sent[8:16]])
    with pytest.raises(MeasureError):
        pm.window_shift(words, np.array([1e-9, 2e-9]), sent, 1.5e-9, 3e-9)
