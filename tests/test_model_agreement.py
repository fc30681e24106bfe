# ------------------------------------------------------------------------------
# test_model_agreement.py   model eye on the lane's conditions
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
from model_helpers import DELAY, EDGE, SWING, case_params, flat_params, isi_free  # noqa: E402
from model import agreement  # noqa: E402
from model.byte import Byte  # noqa: E402
from model.params import UI  # noqa: E402
from model.prbs import named_prbs  # noqa: E402

START = 0.3e-9


@pytest.fixture(scope="module")
def case():
    victim = named_prbs("test-victim", 400)
    aggressors = (named_prbs("test-aggressor-1", 400, 15), named_prbs("test-aggressor-2", 400, 15))
    instants = START + DELAY + (np.arange(20, 380) + 0.5) * UI + 5e-12
    return victim, aggressors, instants


def test_the_lane_measure_is_used():
    assert agreement.eye_width is measure.eye_width


@pytest.mark.parametrize("height", [0.0, 20e-3])
def test_isi_free_width_known_answer(case, height):
    victim, aggressors, instants = case
    response, _ = isi_free()
    width = agreement.lane_eye_width(flat_params(), "long", victim, aggressors, START, instants,
                                     np.full(len(instants), height), response=response)
    # a 1 must clear the threshold, which the ramps reach height/slope late and early
    slope = SWING / EDGE
    assert width == pytest.approx((UI - 2 * height / slope) / UI, abs=0.003)


def test_bits_follow_the_model_cursor_unless_given(case):
    victim, aggressors, instants = case
    response, _ = isi_free()
    given = np.asarray(victim)[np.arange(20, 380)]
    width = agreement.lane_eye_width(flat_params(), "long", victim, aggressors, START, instants, 0.0,
                                     bits=given, response=response)
    assert width == pytest.approx(1.0, abs=0.003)
    wrong = np.roll(given, 1)
    assert agreement.lane_eye_width(flat_params(), "long", victim, aggressors, START, instants, 0.0,
                                    bits=wrong, response=response) < 0.5


def test_waveform_matches_the_model_of_the_byte():
    params = case_params()
    byte = Byte(params, "long")
    bits = byte.lanes[3].bits(np.arange(0, 1500))
    time, v, _ = agreement.slicer_waveform(params, "long", bits, (), byte.lanes[3].boundary,
                                           100e-9, 100.5e-9, response=byte.waveform)
    # the byte with its neighbours quiet
    quiet = Byte(params, "long", responses=(byte.waveform, byte.waveform),
                 faults=[("dead_bit", 2, 1), ("dead_bit", 4, 1)])
    picks = np.arange(0, len(time), 97)
    x = quiet.pad_side(3, time[picks])
    expected = quiet.receiver.slicer_input(x, quiet.receiver.vref(27))
    assert np.max(np.abs(v[picks] - expected)) < 0.2e-3


def test_dfe_thresholds_open_the_long_channel(case):
    params = case_params()
    victim, aggressors, _ = case
    byte = Byte(params, "long")
    centre = START + byte.waveform.victim.cursor_time + np.arange(20, 380) * UI
    tap = byte.tap_volts()
    previous = np.asarray(victim)[np.arange(19, 379)]
    with_tap = agreement.lane_eye_width(params, "long", victim, aggressors, START, centre,
                                        np.where(previous == 1, tap, -tap))
    without = agreement.lane_eye_width(params, "long", victim, aggressors, START, centre, 0.0)
    assert 0.3 < without < with_tap <= 1.0


@pytest.mark.parametrize("change", ["empty", "two", "nan", "aggressors", "thresholds"])
def test_garbled_inputs_raise(case, change):
    victim, aggressors, instants = case
    response, _ = isi_free()
    thresholds = np.zeros(len(instants))
    if change == "empty":
        victim = []
    elif change == "two":
        victim = list(victim[:-1]) + [2]
    elif change == "nan":
        instants = instants.copy()
        instants[3] = np.nan
    elif change == "aggressors":
        aggressors = aggressors + (aggressors[0],)
    elif change == "thresholds":
        thresholds = np.zeros(len(instants) - 1)
    with pytest.raises(ValueError):
        agreement.lane_eye_width(flat_params(), "long", victim, aggressors, START, instants, thresholds,
                                 response=response)
