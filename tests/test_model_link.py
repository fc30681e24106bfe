# ------------------------------------------------------------------------------
# test_model_link.py   pulse tables, data lanes and the receiver transfer
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_helpers import case_params  # noqa: E402
from model.channel import Channel, load  # noqa: E402
from model.link import (Lane, PatternSource, Response, contribution, contribution_grid,  # noqa: E402
                        contribution_near)
from model.params import UI  # noqa: E402
from model.prbs import prbs  # noqa: E402
from model.receiver import Receiver  # noqa: E402


@pytest.fixture(scope="module")
def receiver():
    return Receiver(case_params())


@pytest.fixture(scope="module")
def long_response(receiver):
    return Response.from_channel("long", receiver, aperture=True)


def brute_force(pulse, lane, times):
    j = np.arange(pulse.nbits)
    out = []
    for t in times:
        n = math.floor((t - lane.boundary) / UI)
        out.append(np.sum(lane.bits(n - j) * pulse.at(t - lane.boundary - (n - j) * UI)))
    return np.array(out)


# ------------------------------------------------------------------------------
# Sums over the data
# ------------------------------------------------------------------------------

def test_head_and_tail_match_the_whole_window(long_response):
    lane = Lane(PatternSource(7), 37e-12)
    t = 80e-9 + np.arange(40) * 1.37 * UI
    for pulse in (long_response.victim, long_response.xtalk):
        assert np.max(np.abs(contribution(pulse, lane, t) - brute_force(pulse, lane, t))) < 0.1e-3


def test_periodic_sums_with_jitter_match_the_exact_sum(long_response):
    lane = Lane(PatternSource(7), 37e-12)
    pulse = long_response.victim
    t = 200e-9 + np.arange(300) * 2 * UI + 11e-12
    offsets = np.linspace(-3e-12, 3e-12, 300)
    near = contribution_near(pulse, lane, t, offsets)
    assert np.max(np.abs(near[::15] - brute_force(pulse, lane, t[::15] + offsets[::15]))) < 0.05e-3


def test_window_past_a_restart_is_summed_exactly(long_response):
    source = PatternSource(7)
    source.restart(2000, 15)
    lane = Lane(source, 0.0)
    pulse = long_response.victim
    t = 2000 * UI + np.arange(50) * 7.3 * UI
    offsets = np.full(50, 1e-12)
    assert np.allclose(contribution_near(pulse, lane, t, offsets), contribution(pulse, lane, t + offsets),
                       atol=1e-12)


def test_grid_matches_instants_at_every_shift(long_response):
    lane = Lane(PatternSource(7), 5e-12)
    pulse = long_response.victim
    t = 90e-9 + np.arange(30) * 2 * UI
    shifts = np.array([-UI, -20e-12, 0.0, 13e-12, UI])
    grid = contribution_grid(pulse, lane, t, shifts)
    # a shift into the next bit moves the split between head and tail, whose
    # linear steps differ by under 0.1 mV
    for g, shift in enumerate(shifts):
        assert np.max(np.abs(grid[:, g] - contribution(pulse, lane, t + shift))) < 0.1e-3
        assert np.max(np.abs(grid[:, g] - brute_force(pulse, lane, t + shift))) < 0.1e-3


def test_grid_needs_instants_whole_ui_apart(long_response):
    lane = Lane(PatternSource(7), 0.0)
    with pytest.raises(ValueError):
        contribution_grid(long_response.victim, lane, np.array([0.0, 1.5 * UI]), np.array([0.0]))


def test_settled_levels_are_the_resistive_divider(receiver, long_response):
    vddq = receiver.vddq
    dc = abs(Channel("long", load(), victim_term_r=receiver.p["term_r"]).through([0.0])[0])
    assert long_response.pad_level(1) == pytest.approx(vddq, rel=1e-9)
    assert long_response.pad_level(0) == pytest.approx(vddq * (1 - dc), rel=1e-9)
    ones = Lane(PatternSource(7), 0.0, dead=1)
    zeros = Lane(PatternSource(7), 0.0, dead=0)
    t = np.array([100e-9, 100.3e-9])
    # the tail is linear between whole UI, which costs about 10 uV
    assert long_response.base + contribution(long_response.victim, ones, t) == pytest.approx([vddq] * 2, abs=20e-6)
    assert long_response.base + contribution(long_response.victim, zeros, t) == \
        pytest.approx([vddq * (1 - dc)] * 2, abs=20e-6)


def test_crosstalk_carries_no_dc(long_response):
    assert abs(long_response.xtalk.dc) < 1e-6


# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

def test_pattern_source_restarts_every_bit_from_one_state():
    source = PatternSource(7)
    seven = np.array(prbs(7, 127))
    assert list(source.bits(np.arange(127))) == list(seven)
    assert list(source.bits(np.arange(-127, 0))) == list(seven)
    source.restart(300, 15)
    assert list(source.bits(np.arange(300, 330))) == prbs(15, 30)
    assert list(source.bits(np.arange(299 - 127, 299))) == list(source.bits(np.arange(299 - 254, 299 - 127)))
    source.restart(200, 7)
    assert source.starts == [0, 200] and source.order == 7


def test_pattern_source_refuses_other_orders():
    with pytest.raises(ValueError):
        PatternSource(9)


def test_garbage_lane_is_not_prbs_and_repeats_from_its_name():
    lane = Lane(PatternSource(7), 0.0, garbage="test/garbage")
    bits = lane.bits(np.arange(2000))
    assert np.count_nonzero(bits[7:] != (bits[:-7] ^ bits[1:-6])) > 500
    again = Lane(PatternSource(7), 0.0, garbage="test/garbage")
    assert np.array_equal(bits, again.bits(np.arange(2000)))


def test_dead_lane_takes_only_0_or_1():
    with pytest.raises(ValueError):
        Lane(PatternSource(7), 0.0, dead=2)


# ------------------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------------------

def test_preamp_follows_its_table_and_is_1_at_dc(receiver):
    p = receiver.p
    f = np.array([p[f"pre_ac_f_{k}"] for k in (0, 10, 25, 40)])
    h = receiver.preamp(f)
    for value, k in zip(h, (0, 10, 25, 40)):
        assert abs(value) == pytest.approx(p[f"pre_ac_mag_{k}"] / p["pre_ac_mag_0"], rel=1e-9)
        assert np.angle(value * np.exp(-1j * p[f"pre_ac_ph_{k}"])) == pytest.approx(0.0, abs=1e-9)
    assert receiver.preamp(np.array([0.0]))[0] == pytest.approx(1.0)
    assert abs(receiver.preamp(np.array([100e9]))[0]) == pytest.approx(abs(h[-1]) / 4, rel=1e-9)


def test_aperture_window_known_value(receiver):
    # 10 ps FWHM: sigma 4.2466 ps, exp(-2 pi^2 sigma^2 f^2) at 10 GHz
    assert receiver.aperture(np.array([10e9]))[0] == pytest.approx(0.96503, rel=1e-4)


def test_gain_against_vref(receiver):
    p = receiver.p
    assert receiver.gain(p["pre_vref_3"]) == pytest.approx(p["pre_gain_3"])
    middle = (p["pre_vref_3"] + p["pre_vref_4"]) / 2
    assert receiver.gain(middle) == pytest.approx((p["pre_gain_3"] + p["pre_gain_4"]) / 2)


def test_slicer_input_sign_gain_and_clip(receiver):
    vref = receiver.vref(27)
    gain = float(receiver.gain(vref))
    assert receiver.slicer_input(vref + 1e-3, vref) == pytest.approx(gain * 1e-3, rel=1e-4)
    assert receiver.slicer_input(vref - 1e-3, vref) == pytest.approx(-gain * 1e-3, rel=1e-4)
    assert receiver.slicer_input(vref + 1.0, vref) == pytest.approx(receiver.clip, rel=1e-3)
    assert receiver.slicer_input(vref - 1.0, vref) == pytest.approx(-receiver.clip, rel=1e-3)


def test_threshold_rises_with_code(receiver):
    assert receiver.threshold(10, 3.4) == pytest.approx(6.6 * 1.25e-3)
    assert receiver.threshold(0, 3.4) == pytest.approx(-3.4 * 1.25e-3)


@pytest.mark.parametrize("code", [-1, 64, 2.0, True])
def test_vref_code_checked(receiver, code):
    with pytest.raises(ValueError):
        receiver.vref(code)
