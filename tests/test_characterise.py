# ------------------------------------------------------------------------------
# test_characterise.py   known answers for the characterisation's measurements
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import characterise as ch  # noqa: E402
import mixer_decks  # noqa: E402
from mixer_codes import known_levels  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.spice_params import ParamError, parse_params  # noqa: E402
from rx_deck import dac_bits, draw_mismatch, mixer_levels  # noqa: E402

PERIOD = ch.PERIOD
CORNER = SimpleNamespace(name="tt", vdd=0.7, vddq=0.7, temp=25.0,
                         includes=lambda *tops: "* includes " + " ".join(tops))


# ------------------------------------------------------------------------------
# Deck reading
# ------------------------------------------------------------------------------

def pwl_sources(text):
    """{node: (times, levels)} of every 'Vx node 0 PWL(...)' line in a deck."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^V\S+\s+(\S+)\s+0\s+PWL\((.*)\)\s*$", line, re.I)
        if m:
            numbers = [float(v) for v in m.group(2).split()]
            found[m.group(1)] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return found


def dc_sources(text):
    found = {}
    for line in text.splitlines():
        m = re.match(r"^V\S+\s+(\S+)\s+0\s+(\{vdd\}|\{0\}|0)\s*$", line)
        if m:
            found[m.group(1)] = 1 if m.group(2) == "{vdd}" else 0
    return found


def level_at(sources, node, when, vdd=0.7):
    times, levels = sources[node]
    value = float(np.interp(when, times, levels))
    assert value in (0.0, pytest.approx(vdd)), f"{node} between levels at {when}"
    return int(value > vdd / 2)


def dac_code_at(sources, prefix, when):
    bits = [level_at(sources, f"{prefix}{b}", when) for b in range(7, -1, -1)]
    word = int("".join(map(str, bits)), 2)
    return word - 256 if word >= 128 else word


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

def full_values():
    return {key: 1e-3 * (k + 1) for k, key in enumerate(ch.PARAM_KEYS)}


def test_keys_complete_and_unique():
    keys = ch.PARAM_KEYS
    assert len(keys) == len(set(keys)) == 604
    for key in ("rx_phase_255", "pre_ac_ph_40", "vref_63", "zq_v_63", "drv_ohm_0", "trim_ol",
                "aperture_width", "pre_gain_7", "vref_tau", "zq_offset", "noise_rms"):
        assert key in keys
    assert "rx_phase_256" not in keys and "pre_ac_f_41" not in keys


def test_params_text_reads_back():
    values = full_values()
    text = ch.params_text(values, "ss", "test set")
    back = parse_params(text, keys=ch.PARAM_KEYS, corner="ss")
    assert back == pytest.approx(values, rel=1e-8)
    with pytest.raises(ParamError):
        parse_params(text, keys=ch.PARAM_KEYS, corner="tt")


def test_params_text_refuses_missing_and_unknown_keys():
    values = full_values()
    del values["trim_eh"]
    with pytest.raises(MeasureError):
        ch.params_text(values, "tt", "test")
    values = full_values()
    values["trim_xx"] = 0.0
    with pytest.raises(MeasureError):
        ch.params_text(values, "tt", "test")
    values = full_values()
    values["vref_3"] = float("nan")
    with pytest.raises(ParamError):
        ch.params_text(values, "tt", "test")


# ------------------------------------------------------------------------------
# Decision times
# ------------------------------------------------------------------------------

def strongarm(edges, falls, vdd=0.7, step=0.2e-12):
    """sa_p and sa_n of a StrongARM whose split reaches vdd/2 at falls[k] after edges[k].

    A positive fall time lets sa_p fall (decision 1), a negative one sa_n.
    """
    t = np.arange(0.0, edges[-1] + PERIOD, step)
    sa_p = np.full_like(t, vdd)
    sa_n = np.full_like(t, vdd)
    for edge, fall in zip(edges, falls):
        if fall is None:
            continue
        node = sa_p if fall > 0 else sa_n
        ramp = (t >= edge) & (t < edge + PERIOD / 2)
        node[ramp] = np.clip(vdd - (t[ramp] - edge) / abs(fall) * vdd / 2, 0.0, vdd)
    return t, sa_p, sa_n


def test_decision_times_known_answer():
    edges = [100e-12, 100e-12 + PERIOD, 100e-12 + 2 * PERIOD]
    t, sa_p, sa_n = strongarm(edges, [30e-12, -45e-12, None])
    found = ch.decision_times(t, sa_p, sa_n, edges, 0.7)
    assert found[0][0] == 1 and found[0][1] == pytest.approx(30e-12, abs=0.05e-12)
    assert found[1][0] == 0 and found[1][1] == pytest.approx(45e-12, abs=0.05e-12)
    assert found[2][0] == -1 and np.isnan(found[2][1])


def test_decision_times_garbled():
    edges = [100e-12]
    t, sa_p, sa_n = strongarm(edges, [30e-12])
    sa_p[10] = np.nan
    with pytest.raises(MeasureError):
        ch.decision_times(t, sa_p, sa_n, edges, 0.7)
    with pytest.raises(MeasureError):
        ch.decision_times(t[:-5], sa_p, sa_n, edges, 0.7)
    t, sa_p, sa_n = strongarm(edges, [30e-12])
    with pytest.raises(MeasureError):
        ch.decision_times(t, sa_p, sa_n, [t[-1] - 10e-12], 0.7)


# ------------------------------------------------------------------------------
# Balance from decision times
# ------------------------------------------------------------------------------

def tent(levels, x0, tau=5e-12, a1=20e-12, a0=22e-12):
    levels = np.asarray(levels, dtype=float)
    decisions = (levels < x0).astype(int)
    distance = np.abs(levels - x0)
    times = np.where(decisions == 1, a1, a0) - tau * np.log(distance)
    return levels, decisions, times


@pytest.mark.parametrize("x0", [0.37e-3, -0.9e-3, 1.1e-3])
def test_tent_balance_known_answer(x0):
    levels, decisions, times = tent(1.25e-3 * np.arange(-8, 9), x0)
    fit = ch.tent_balance(levels, decisions, times)
    assert fit["x0"] == pytest.approx(x0, abs=0.01e-3)
    assert fit["tau"] == pytest.approx(5e-12, rel=0.01)
    assert fit["a1"] == pytest.approx(20e-12, rel=0.01)
    assert fit["a0"] == pytest.approx(22e-12, rel=0.01)
    assert fit["mixed"] == 0


def test_tent_balance_any_order():
    levels, decisions, times = tent(1.25e-3 * np.arange(-8, 9), 0.37e-3)
    order = np.random.default_rng(3).permutation(len(levels))
    fit = ch.tent_balance(levels[order], decisions[order], times[order])
    assert fit["x0"] == pytest.approx(0.37e-3, abs=0.01e-3)


def test_tent_balance_input_axis_by_sign():
    # on an input axis a path decides 1 above its balance; negated levels fit the same law
    inputs = 0.5e-3 * np.arange(-8, 9)
    levels, decisions, times = tent(-inputs, -1.3e-3)
    fit = ch.tent_balance(-inputs, decisions, times)
    assert -fit["x0"] == pytest.approx(1.3e-3, abs=0.01e-3)


def test_tent_balance_history_zone():
    levels, decisions, times = tent(1.25e-3 * np.arange(-8, 9), 0.37e-3)
    mixed = decisions.copy()
    k = int(np.argmax(levels > 0.37e-3))
    mixed[k], mixed[k - 1] = 1, 0            # one level each way reads across
    fit = ch.tent_balance(levels, mixed, times)
    assert fit["mixed"] == 2
    assert abs(fit["x0"] - 0.37e-3) < 1.25e-3


def test_tent_balance_refuses():
    levels, decisions, times = tent(1.25e-3 * np.arange(-8, 9), 0.37e-3)
    far = decisions.copy()
    far[-1] = 1                               # a 1 far above the balance
    with pytest.raises(MeasureError):
        ch.tent_balance(levels, far, times)
    with pytest.raises(MeasureError):
        ch.tent_balance(levels, np.ones_like(decisions), times)
    with pytest.raises(MeasureError):
        ch.tent_balance(levels, np.zeros_like(decisions), times)
    with pytest.raises(MeasureError):
        ch.tent_balance(levels[:-1], decisions, times)
    with pytest.raises(MeasureError):
        ch.tent_balance(levels, decisions * 2, times)
    untimed = np.where(levels > 0.37e-3, np.nan, times)           # no timed 0
    with pytest.raises(MeasureError):
        ch.tent_balance(levels, decisions, untimed)


def test_tent_balance_one_level_on_a_side():
    levels, decisions, times = tent(1.5e-3 * np.arange(-8, 1), -0.5e-3)
    assert np.count_nonzero(decisions == 0) == 1
    fit = ch.tent_balance(levels, decisions, times, window=6e-3)
    assert fit["x0"] == pytest.approx(-0.5e-3, abs=0.02e-3)


@pytest.mark.parametrize("x0", [3.5e-3, -13e-3])
def test_one_sided_balance_beyond_the_staircase(x0):
    inside = 1.5e-3 * np.arange(-6, 1) if x0 > 0 else 1.5e-3 * np.arange(0, 7)
    levels, decisions, times = tent(inside + (0 if x0 > 0 else x0 + 2e-3), x0)
    assert len(set(decisions)) == 1
    fit = ch.one_sided_balance(levels, decisions, times, 27e-3)
    assert fit["x0"] == pytest.approx(x0, abs=0.05e-3)
    assert fit["tau"] == pytest.approx(5e-12, rel=0.02)
    order = np.arange(len(levels))[::-1]
    assert ch.one_sided_balance(levels[order], decisions[order], times[order], 27e-3)["x0"] == pytest.approx(x0, abs=0.05e-3)


def test_one_sided_balance_refuses():
    levels, decisions, times = tent(1.5e-3 * np.arange(-6, 1), 40e-3)
    with pytest.raises(MeasureError):
        ch.one_sided_balance(levels, decisions, np.full_like(times, 25e-12), 27e-3)
    levels, decisions, times = tent(1.5e-3 * np.arange(-6, 7), 0.4e-3)
    with pytest.raises(MeasureError):
        ch.one_sided_balance(levels, decisions, times, 27e-3)


def test_equivalent_level_inverts_the_law():
    levels, decisions, times = tent(1.25e-3 * np.arange(-8, 9), 0.37e-3)
    fit = ch.tent_balance(levels, decisions, times)
    for level, decision, time in zip(levels, decisions, times):
        assert ch.equivalent_level(decision, time, fit) == pytest.approx(level, abs=0.02e-3)
    with pytest.raises(MeasureError):
        ch.equivalent_level(-1, 30e-12, fit)
    with pytest.raises(MeasureError):
        ch.equivalent_level(1, np.nan, fit)


# ------------------------------------------------------------------------------
# Aperture
# ------------------------------------------------------------------------------

def test_centroid_width_gaussian():
    taus = np.arange(-15e-12, 40e-12, 1e-12)
    sigma = 4e-12
    response = np.exp(-0.5 * ((taus - 12e-12) / sigma) ** 2)
    centre, width = ch.centroid_width(taus, response)
    assert centre == pytest.approx(12e-12, abs=0.02e-12)
    assert width == pytest.approx(2.3548 * sigma, rel=0.01)
    reversed_centre, reversed_width = ch.centroid_width(taus[::-1], response[::-1])
    assert (reversed_centre, reversed_width) == pytest.approx((centre, width))


def test_centroid_width_skewed():
    taus = np.arange(0.0, 60e-12, 0.5e-12)
    response = np.where(taus < 10e-12, taus / 10e-12, np.exp(-(taus - 10e-12) / 8e-12))
    centre, width = ch.centroid_width(taus, response)
    exact = np.sum(taus * response) / np.sum(response)
    assert centre == pytest.approx(exact, rel=1e-6)
    assert width == pytest.approx(5e-12 + 8e-12 * np.log(2), abs=0.3e-12)


def test_centroid_width_refuses():
    taus = np.arange(-15e-12, 40e-12, 1e-12)
    wide = np.exp(-0.5 * ((taus - 12e-12) / 30e-12) ** 2)
    with pytest.raises(MeasureError):
        ch.centroid_width(taus, wide)
    with pytest.raises(MeasureError):
        ch.centroid_width(taus, -np.abs(wide))
    with pytest.raises(MeasureError):
        ch.centroid_width(taus[:3], wide[:3])
    garbled = wide.copy()
    garbled[4] = np.inf
    with pytest.raises(MeasureError):
        ch.centroid_width(taus, garbled)


# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

def test_spacing_known_answer():
    ck = 50e-12 + PERIOD * np.arange(10)
    ckb = ck + 0.48 * PERIOD + 0.5e-12 * (np.arange(10) % 2)
    mean, low, high = ch.spacing(ck, ckb)
    assert mean == pytest.approx(0.48 * PERIOD + 0.25e-12, rel=1e-9)
    assert low == pytest.approx(0.48 * PERIOD)
    assert high == pytest.approx(0.48 * PERIOD + 0.5e-12)


def test_spacing_missing_edge():
    ck = 50e-12 + PERIOD * np.arange(10)
    ckb = np.delete(ck + 0.5 * PERIOD, 4)
    with pytest.raises(MeasureError):
        ch.spacing(ck, ckb)
    with pytest.raises(MeasureError):
        ch.spacing(ck, ck[:1] - 10e-12)


def clock(t, rises, high):
    """0.7 V clock rising at each of `rises` for `high`, with 4 ps linear edges."""
    level = np.zeros_like(t)
    for rise in rises:
        level += np.clip((t - rise) / 4e-12 + 0.5, 0, 1) - np.clip((t - rise - high) / 4e-12 + 0.5, 0, 1)
    return 0.7 * level


def test_sweep_codes_hold_carries_and_quadrants_twice():
    codes = ch.sweep_codes()
    doubled = sorted(c for c in set(codes) if codes.count(c) == 2)
    # every segment carry and w5, but not where the low-bit sets change over
    # (weights 24 and 40), which switches t6 alone
    assert doubled == [c for c in range(4, 256, 4) if c % 64 not in (24, 40)]
    assert sorted(set(codes)) == list(range(256))
    assert all(b >= a for a, b in zip(codes, codes[1:]))


def test_sweep_table_takes_the_last_slot():
    codes = ch.sweep_codes()
    phase = np.array([1e-12 * c for c in codes])
    for k in range(1, len(codes)):
        if codes[k] == codes[k - 1]:
            phase[k - 1] = -1.0               # the first of two cycles is not used
    table = ch.sweep_table(phase, codes)
    assert table == pytest.approx(1e-12 * np.arange(256))
    with pytest.raises(MeasureError):
        ch.sweep_table(phase[:-1], codes)
    with pytest.raises(MeasureError):
        ch.sweep_table(phase[:256], list(range(255)) + [254])


def test_wrapped_difference_sign():
    assert ch.wrapped_difference(10e-12, 8e-12) == pytest.approx(2e-12)
    assert ch.wrapped_difference(8e-12, 10e-12) == pytest.approx(-2e-12)
    assert ch.wrapped_difference(1e-12 + PERIOD, PERIOD - 1e-12) == pytest.approx(2e-12)


def test_clock_delay_known_answer():
    t = np.arange(0, 3e-9, 0.5e-12)
    ck = 0.35 + 0.35 * np.tanh(np.sin(2 * np.pi * (t - ch.I_RISE - 23e-12) / PERIOD) * 20)
    assert ch.clock_delay({"time": t, "v(ck)": ck}, 0.7) == pytest.approx(23e-12, abs=0.3e-12)


# ------------------------------------------------------------------------------
# Preamp
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [5e-3, -12e-3])
def test_clip_fit_known_answer(offset):
    x = np.arange(-0.25, 0.25, 2e-3)
    y = 0.3 * np.tanh(1.7 * (x - offset) / 0.3)
    clip, gain, found_offset, rms = ch.clip_fit(x, y)
    assert clip == pytest.approx(0.3, rel=1e-3)
    assert gain == pytest.approx(1.7, rel=1e-3)
    assert found_offset == pytest.approx(offset, abs=1e-5)
    assert rms < 1e-6
    assert ch.clip_fit(x[::-1], y[::-1])[0] == pytest.approx(clip)


def test_clip_fit_refuses_unsaturated_and_garbled():
    x = np.arange(-0.05, 0.05, 2e-3)
    with pytest.raises(MeasureError):
        ch.clip_fit(x, 1.6 * x)
    with pytest.raises(MeasureError):
        ch.clip_fit(x, np.full_like(x, 0.1))
    y = 0.3 * np.tanh(1.7 * x / 0.3)
    y[3] = np.nan
    with pytest.raises(MeasureError):
        ch.clip_fit(x, y)


def pole_and_delay(freq, gain=1.6, delay=20e-12, pole=10e9):
    w = 2 * np.pi * freq
    return gain * np.exp(-1j * w * delay) / (1 + 1j * freq / pole)


def test_ac_points_gain_and_delay():
    freq = np.logspace(7, np.log10(5e10), 400)
    points, magnitude, phase = ch.ac_points(freq, pole_and_delay(freq))
    assert len(points) == 41
    assert points[0] == pytest.approx(10e6) and points[-1] == pytest.approx(50e9)
    exact = pole_and_delay(points)
    assert magnitude == pytest.approx(np.abs(exact), rel=2e-3)
    unwrapped = -2 * np.pi * points * 20e-12 - np.arctan(points / 10e9)
    assert phase == pytest.approx(unwrapped, abs=0.01)
    assert phase[-1] < -np.pi        # the delay carries it past a half turn


def test_ac_points_refuses():
    freq = np.logspace(7, np.log10(5e10), 400)
    with pytest.raises(MeasureError):
        ch.ac_points(freq, -pole_and_delay(freq))
    with pytest.raises(MeasureError):
        ch.ac_points(freq[:300], pole_and_delay(freq[:300]))
    with pytest.raises(MeasureError):
        ch.ac_points(freq[::-1], pole_and_delay(freq[::-1]))
    response = pole_and_delay(freq)
    response[7] = np.nan
    with pytest.raises(MeasureError):
        ch.ac_points(freq, response)


def test_admittance_capacitance():
    freq = np.logspace(7, 10, 200)
    admittance = 1 / 60 + 2j * np.pi * freq * 310e-15
    assert ch.admittance_capacitance(freq, admittance) == pytest.approx(310e-15, rel=1e-3)
    with pytest.raises(MeasureError):
        ch.admittance_capacitance(freq[:50], admittance[:50])


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_settling_tau_known_answer(rising):
    t = np.arange(0, 8e-9, 5e-12)
    at, tau = 0.2e-9, 0.8e-9
    step = 3.9e-3 if rising else -3.9e-3
    v = 0.49 + np.where(t > at, step * (1 - np.exp(-(t - at) / tau)), 0.0)
    glitch = (t > at) & (t < at + 30e-12)
    v[glitch] += -2 * step                     # switching glitch the wrong way
    assert ch.settling_tau(t, v, at) == pytest.approx(tau, rel=0.01)


def test_settling_tau_after_an_overshoot():
    t = np.arange(0, 8e-9, 5e-12)
    at, tau = 0.2e-9, 0.9e-9
    v = np.zeros_like(t)
    dip = (t > at) & (t < at + 0.4e-9)
    v[dip] = -3.5e-3                                    # glitch the wrong way
    late = t >= at + 0.4e-9
    v[late] = 3.8e-3 + 0.9e-3 * np.exp(-(t[late] - at - 0.4e-9) / tau)
    assert ch.settling_tau(t, v, at) == pytest.approx(tau, rel=0.02)


def test_settling_tau_unsettled():
    t = np.arange(0, 2e-9, 5e-12)
    v = np.where(t > 0.2e-9, 1 - np.exp(-(t - 0.2e-9) / 1e-9), 0.0)
    with pytest.raises(MeasureError):
        ch.settling_tau(t, v, 0.2e-9)
    with pytest.raises(MeasureError):
        ch.settling_tau(t, np.zeros_like(t), 0.2e-9)


def test_slowest_code_both_orders():
    resistance = np.linspace(1e3, 2e3, 64)
    assert ch.slowest_code(resistance) == (63, pytest.approx(2e3))
    assert ch.slowest_code(resistance[::-1]) == (0, pytest.approx(2e3))
    with pytest.raises(MeasureError):
        ch.slowest_code(-resistance)


# ------------------------------------------------------------------------------
# DAC codes
# ------------------------------------------------------------------------------

def dac_table(lsb=1.25e-3, offset=0.1e-3):
    return {c: offset + lsb * c for c in range(-128, 128)}


def test_code_of_level_known_answer():
    table = dac_table()
    assert ch.code_of_level(0.1e-3 + 1.25e-3 * 17.3, table) == pytest.approx(17.3)
    assert ch.code_of_level(0.1e-3 - 1.25e-3 * 40.75, table) == pytest.approx(-40.75)
    with pytest.raises(MeasureError):
        ch.code_of_level(1.0, table)
    bent = dict(table)
    bent[5] = bent[7]
    with pytest.raises(MeasureError):
        ch.code_of_level(0.0, bent)


@pytest.mark.parametrize("null", [19.4, -40.2, 0.6])
def test_coarse_range_centres_on_the_balance(null):
    table = dac_table()
    levels, decisions, times = tent([table[c] for c in ch.TRIM_COARSE], table[0] + 1.25e-3 * null)
    rows = [(c, lv, None, d, tm) for c, lv, d, tm in zip(ch.TRIM_COARSE, levels, decisions, times)]
    codes, guess = ch.coarse_range(rows, table)
    assert guess == pytest.approx(table[0] + 1.25e-3 * null, abs=2.5e-3)
    assert codes == list(range(codes[0], codes[-1] + 1))
    # the whole coarse bracket, one code beyond it each way
    below = max(c for c in ch.TRIM_COARSE if c < null)
    above = min(c for c in ch.TRIM_COARSE if c > null)
    assert codes[0] == below - ch.FINE_MARGIN and codes[-1] == above + ch.FINE_MARGIN


def test_coarse_range_covers_a_balance_far_from_its_estimate():
    # decision times from a slicer twice as slow as the guess pull the
    # estimate off, but the fine codes still reach the balance
    table = dac_table()
    null = -3.0
    levels, decisions, times = tent([table[c] for c in ch.TRIM_COARSE], table[0] + 1.25e-3 * null,
                                    tau=2 * ch.DECISION_TAU_GUESS)
    rows = [(c, lv, None, d, tm) for c, lv, d, tm in zip(ch.TRIM_COARSE, levels, decisions, times)]
    codes, guess = ch.coarse_range(rows, table)
    assert codes[0] < null < codes[-1]


def test_coarse_range_ends_and_refusal():
    table = dac_table()
    ones = [(c, table[c], None, 1, 30e-12) for c in ch.TRIM_COARSE]
    assert ch.coarse_range(ones, table)[0][-1] == 127
    zeros = [(c, table[c], None, 0, 30e-12) for c in ch.TRIM_COARSE]
    assert ch.coarse_range(zeros, table)[0][0] == -128
    unresolved = [(c, table[c], None, -1, np.nan) for c in ch.TRIM_COARSE]
    with pytest.raises(MeasureError):
        ch.coarse_range(unresolved, table)
    two = [(c, table[c], None, -1 if c in (-8, 8) else int(c < 0), 30e-12) for c in ch.TRIM_COARSE]
    with pytest.raises(MeasureError):
        ch.coarse_range(two, table)
    at_end = [(c, table[c], None, -1 if c == ch.TRIM_COARSE[0] else 0, 30e-12) for c in ch.TRIM_COARSE]
    with pytest.raises(MeasureError):
        ch.coarse_range(at_end, table)
    crossed = [(c, table[c], None, -1 if c == 8 else int(c > 8), 30e-12) for c in ch.TRIM_COARSE]
    with pytest.raises(MeasureError):
        ch.coarse_range(crossed, table)
    reversed_rows = [(c, table[c], None, int(c > 20), 30e-12) for c in ch.TRIM_COARSE]
    with pytest.raises(MeasureError):
        ch.coarse_range(reversed_rows, table)


def test_fine_trim_known_answer():
    table = dac_table()
    levels, decisions, times = tent([table[c] for c in range(-30, -8)], table[-19] + 0.4 * 1.25e-3)
    rows = [(c, lv, None, d, tm) for c, lv, d, tm in zip(range(-30, -8), levels, decisions, times)]
    code, fit = ch.fine_trim(rows, table)
    assert code == pytest.approx(-18.6, abs=0.01)


# ------------------------------------------------------------------------------
# Decks read back
# ------------------------------------------------------------------------------

def test_vref_code_pins():
    assert ch.vref_levels(27) == [0, 1, 1, 0, 1, 1]
    assert ch.vref_levels(0) == [0] * 6 and ch.vref_levels(63) == [1] * 6
    pins = dc_sources(ch.vref_sources(27))
    assert [pins[p] for p in ch.VREF_PINS] == [0, 1, 1, 0, 1, 1]
    for bad in (64, -1, 2.0, True):
        with pytest.raises(ValueError):
            ch.vref_levels(bad)


def test_bus_pwl_refuses():
    with pytest.raises(ValueError):
        ch.bus_pwl(["a"], [[1]], [0.0, 1e-9], 0.7)
    with pytest.raises(ValueError):
        ch.bus_pwl(["a"], [[1], [0]], [0.0, 0.0], 0.7)
    with pytest.raises(ValueError):
        ch.bus_pwl(["a"], [[2]], [0.0], 0.7)


def test_trim_deck_dac_pins_follow_the_staircase():
    stairs = {"eh": [-30, -29, -28], "el": [5, 6, 7, 8], "oh": [-128, 127, 0], "ol": [1, 2, 3]}
    plan, stop = ch.staircase_schedule(stairs, 20e-12)
    text = ch.trim_deck(CORNER, draw_mismatch("test"), plan, stop, "1p", "test")
    sources = pwl_sources(text)
    for name, codes in stairs.items():
        edges = plan[name]["edges"]
        for j, code in enumerate(codes):
            assert dac_code_at(sources, name, edges[ch.TRIM_WARMUP + j]) == code
        # the last code is held to the end where the staircase is shorter
        assert dac_code_at(sources, name, edges[-1]) == codes[-1]
    assert dc_sources(text)["cal"] == 1
    for pin, level in zip(ch.VREF_PINS, ch.vref_levels(ch.VREF_RESET)):
        assert dc_sources(text)[pin] == level
    assert "Xvref     vref vr5 vr4 vr3 vr2 vr1 vr0 vref_en vddq 0 vref_div" in text


TRIMS = {"eh": -19.4, "el": -32.6, "oh": -20.0, "ol": 0.3}


def slice_case():
    table = {c: 93e-12 + c * PERIOD / 256 for c in range(256)}
    return table, ch.slice_schedule(table, TRIMS)


def test_slice_deck_pins_at_each_check_code():
    table, schedule = slice_case()
    ic = {"ctrl": 0.36, "sense_p": 0.39, "sense_n": 0.38}
    text = ch.slice_deck(CORNER, draw_mismatch("test"), schedule, ic)
    sources = pwl_sources(text)
    for n, code in enumerate(schedule["codes"]):
        when = schedule["edges"][n] - 0.4 * PERIOD
        assert [level_at(sources, p, when) for p in ch.RX_MIXER_PINS] == mixer_levels(code)
    for name, plan in schedule["plan"].items():
        for n, code in enumerate(plan["codes"]):
            assert dac_code_at(sources, name, plan["edges"][n]) == code
    pins = dc_sources(text)
    assert (pins["cal"], pins["dfe_en"], pins["pd_lo"], pins["sel_force"], pins["vref_en"]) == (1, 1, 0, 0, 1)
    assert [pins[p] for p in ch.VREF_PINS] == ch.vref_levels(ch.VREF_RESET)
    assert "vref_en vr5 vr4 vr3 vr2 vr1 vr0 sync" in text
    assert ".ic v(xrx.xmix.xdcc.ctrl)=0.36" in text


def test_slice_schedule_sides_and_blocks():
    table, schedule = slice_case()
    codes = schedule["codes"]
    assert [codes[n] for n in schedule["measured"]] == list(ch.CHECK_CODES)
    assert all(codes[n - 1] == codes[n] for n in schedule["measured"])
    assert all(abs(b - a) <= 16 for a, b in zip(codes, codes[1:]))
    for n, code in enumerate(codes):
        assert schedule["edges"][n] == pytest.approx(ch.I_RISE + n * PERIOD + table[code])
    for name, trim in TRIMS.items():
        plan = schedule["plan"][name]
        assert set(plan["codes"]) == {int(np.floor(trim)) - ch.CHECK_MARGIN, int(np.ceil(trim)) + ch.CHECK_MARGIN}
        assert {schedule["expect"][n] for n in plan["judged"]} == {0, 1}
        for n in plan["judged"]:
            assert plan["codes"][n] == plan["codes"][n - 1]
            assert (plan["codes"][n] > trim) == (schedule["expect"][n] == 0)
    assert schedule["plan"]["ol"]["edges"][3] == pytest.approx(schedule["edges"][3] + PERIOD / 2)
    with pytest.raises(MeasureError):
        ch.slice_schedule(table, dict(TRIMS, eh=126.5))


def test_aperture_deck_levels_pulses_and_codes():
    cycles, edges = ch.aperture_schedule(20e-12, 9e-3, 29e-3, -19, -3)
    text = ch.aperture_deck(CORNER, draw_mismatch("test"), cycles, edges, 0.45)
    sources = pwl_sources(text)
    for n, cycle in enumerate(cycles):
        before = edges[n] - 20e-12
        p = np.interp(before, *sources["in_p"])
        m = np.interp(before, *sources["in_n"])
        assert p - m == pytest.approx(cycle["level"], abs=1e-9)
        assert (p + m) / 2 == pytest.approx(0.45, abs=1e-9)
        assert dac_code_at(sources, "d", edges[n]) == cycle["code"]
        if cycle["tau"] is not None:
            peak = edges[n] + cycle["tau"]
            height = np.interp(peak, *sources["in_p"]) - np.interp(peak, *sources["in_n"])
            assert height == pytest.approx(cycle["level"] + ch.APERTURE_PULSE, abs=1e-7)
    roles = [c["role"] for c in cycles]
    measured = [n for n, r in enumerate(roles) if r in ("calibration", "baseline", "pulse")]
    assert all(roles[n - 1] == "reset" for n in measured)
    assert all(cycles[n]["level"] < 0 for n, r in enumerate(roles) if r == "reset")
    assert roles.count("pulse") == len(ch.APERTURE_TAUS)


def test_dac_and_reference_decks_set_their_codes():
    text = ch.dac_deck(CORNER)
    lines = text.splitlines()
    at = lines.index("let dac_m3 = v(tp) - v(tn)")
    alters = lines[at - 9:at - 1]
    levels = [round(float(a.split("=")[1]) / 0.7) for a in alters]
    assert [a.split()[1] for a in alters] == [f"vd{b}" for b in range(7, -1, -1)]
    assert levels == dac_bits(-3)
    text = ch.preamp_dc_deck(CORNER, draw_mismatch("test"))
    lines = text.splitlines()
    at = lines.index("let pre_vref_3 = v(vref)")
    alters = lines[at - 7:at - 1]
    assert [round(float(a.split("=")[1]) / 0.7) for a in alters] == ch.vref_levels(ch.GAIN_CODES[3])
    text = ch.vref_deck(CORNER, draw_mismatch("test"))
    lines = text.splitlines()
    at = lines.index("let vref_45 = v(vref)")
    assert [round(float(a.split("=")[1]) / 0.7) for a in lines[at - 7:at - 1]] == ch.vref_levels(45)


def test_vref_table_reads_even_codes_from_their_tf():
    lines = ch.vref_deck(CORNER, draw_mismatch("test")).splitlines()
    assert lines.count("op") == ch.VREF_CODES // 2 + 1
    assert lines.count("tf v(vref) iprobe") == ch.VREF_CODES // 2
    at = lines.index("let vref_0 = v(vref)")
    assert lines[at - 1] == "op" and lines[at + 2] == "tf v(vref) iprobe"
    for code in range(2, ch.VREF_CODES, 2):
        at = lines.index(f"let vref_{code} = @iprobe[v]")
        assert lines[at - 1] == "tf v(vref) iprobe"
        assert [round(float(a.split("=")[1]) / 0.7) for a in lines[at - 7:at - 1]] == ch.vref_levels(code)
        assert lines[at + 2] == f"let rout_{code} = transfer_function"


def test_vref_step_deck_pins():
    text = ch.vref_step_deck(CORNER, draw_mismatch("test"), 32)
    sources = pwl_sources(text)
    assert [level_at(sources, p, 0.1e-9) for p in ch.VREF_PINS] == ch.vref_levels(31)
    assert [level_at(sources, p, 1e-9) for p in ch.VREF_PINS] == ch.vref_levels(32)


def test_sweep_deck_slots_and_step():
    text, expected, changes = ch.sweep_deck(CORNER, draw_mismatch("test"))
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and tran[0].split()[1] == ch.SWEEP_STEP and tran[0].split()[-1] == ch.SWEEP_STEP
    codes = ch.sweep_codes()
    assert len(expected) == len(codes)
    gaps = np.diff(expected)
    assert np.all((gaps > PERIOD * 0.99) & (gaps < 2.6 * PERIOD))
    pins = pwl_sources(text)
    for code in (0, 1, 62, 63, 64, 127, 128, 200, 255):
        when = expected[len(codes) - 1 - codes[::-1].index(code)] - 0.3 * PERIOD
        levels = [level_at(pins, p, when) for p in mixer_decks.PIN_NAMES]
        assert levels == known_levels(code, mixer_decks.PIN_NAMES)


def test_transient_decks_keep_only_the_vectors_they_write():
    stairs = {"eh": [-30, -29], "el": [5, 6], "oh": [0, 1], "ol": [1, 2]}
    plan, stop = ch.staircase_schedule(stairs, 20e-12)
    cycles, edges = ch.aperture_schedule(20e-12, 9e-3, 29e-3, -19, -3)
    _, schedule = slice_case()
    decks = [ch.sweep_deck(CORNER, draw_mismatch("test"))[0],
             ch.trim_deck(CORNER, draw_mismatch("test"), plan, stop, "1p", "test"),
             ch.aperture_deck(CORNER, draw_mismatch("test"), cycles, edges, 0.45),
             ch.slice_deck(CORNER, draw_mismatch("test"), schedule, {"ctrl": 0.36}),
             ch.vref_step_deck(CORNER, draw_mismatch("test"), 32)]
    for text in decks:
        lines = text.splitlines()
        saves = [line.split()[1:] for line in lines if line.startswith(".save ")]
        written = [line.split()[2:] for line in lines if line.startswith("wrdata ")]
        assert len(saves) == 1 and saves == written
        assert lines.index(".control") > lines.index(f".save {' '.join(saves[0])}")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def netlist(tmp_path, vref_ports):
    cells = [f".subckt {c} a b\n.ends {c}" for c in ch.CELLS if c != "vref_div"]
    cells.append(f".subckt vref_div {vref_ports}\n.ends vref_div")
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(cells) + "\n")
    return SimpleNamespace(netlist=path)


def test_check_netlist_needs_the_vref_code_pins(tmp_path):
    with pytest.raises(ch.SimulationError):
        ch.check_netlist(netlist(tmp_path, "vref en vddq vss"))
    slice_file = tmp_path / "rx_slice.sp"
    slice_file.write_text(".subckt rx_slice pad\n+ cal term_en_n vref_en vr5 vr4 vr3 vr2 vr1 vr0 sync\n+ q7 vss\n")
    ch.check_netlist(netlist(tmp_path, ch.VREF_PORTS), slice_file)
    slice_file.write_text(".subckt rx_slice pad\n+ cal term_en_n vref_en sync\n+ q7 vss\n")
    with pytest.raises(ch.SimulationError):
        ch.check_netlist(netlist(tmp_path, ch.VREF_PORTS), slice_file)
    missing = netlist(tmp_path, ch.VREF_PORTS)
    missing.netlist.write_text(missing.netlist.read_text().replace(".subckt zq_comp", ".subckt zq_other"))
    with pytest.raises(ch.SimulationError):
        ch.check_netlist(missing, slice_file)


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def test_within_both_sides():
    assert ch.within("x", 5.0, 1.0, 10.0) == 5.0
    for value in (0.5, 11.0, float("nan")):
        with pytest.raises(MeasureError):
            ch.within("x", value, 1.0, 10.0)


def test_logged_and_dac_table():
    log = "\n".join(f"dac_{c} = {1.25e-3 * c:.6e}" if c >= 0 else f"dac_m{-c} = {1.25e-3 * c:.6e}"
                    for c in ch.DAC_CODES)
    table = ch.read_dac(log)
    assert table[-128] == pytest.approx(-0.16) and table[127] == pytest.approx(0.15875)
    with pytest.raises(MeasureError):
        ch.read_dac(log.replace("dac_m7 =", "dac_mx ="))
    with pytest.raises(MeasureError):
        ch.logged("a = 1\nb = 2\n", ["a", "c"])


def test_low_time_known_duty():
    t = np.arange(0, 12 * PERIOD, 0.25e-12)
    rises = 30e-12 + PERIOD * np.arange(12)
    table = {"time": t, "v(ck)": clock(t, rises, 0.58 * PERIOD)}
    assert ch.low_time(table, "v(ck)", 0.7) == pytest.approx(0.42 * PERIOD, abs=0.05e-12)
    with pytest.raises(MeasureError):
        ch.low_time({"time": t, "v(ck)": np.zeros_like(t)}, "v(ck)", 0.7)


def test_balance_schedule_resets_before_each_level():
    cycles, edges = ch.balance_schedule(20e-12, -24e-3, -19)
    levels = [c["level"] for c in cycles if c["role"] == "calibration"]
    assert levels[0] == pytest.approx(-24e-3 - ch.BALANCE_SPAN)
    assert levels[-1] == pytest.approx(-24e-3 + ch.BALANCE_SPAN)
    assert np.allclose(np.diff(levels), ch.BALANCE_STEP)
    for n, c in enumerate(cycles):
        if c["role"] == "calibration":
            assert cycles[n - 1]["role"] == "reset" and cycles[n - 1]["level"] < min(levels)
    assert edges[5] - edges[4] == pytest.approx(PERIOD)


def synthetic_aperture(centre=7e-12, sigma=3e-12, balance=-6e-3, lsb=1.1e-3, tau=5e-12):
    """(cycles, edges, found) of an aperture run with a Gaussian sensitivity of unit area."""
    code_a, code_b = -19, -11
    cycles, edges = ch.aperture_schedule(20e-12, balance, balance + 8 * 1.25e-3, code_a, code_b)
    balances = {code_a: balance, code_b: balance + 8 * lsb}
    found = []
    for n, c in enumerate(cycles):
        level = c["level"]
        if c["tau"] is not None:
            area = ch.APERTURE_PULSE * 1e-12          # triangle of 2 ps base
            level += area * np.exp(-0.5 * ((c["tau"] - centre) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))
        distance = level - balances[c["code"]]
        if abs(distance) < 1e-9:
            found.append((edges[n], -1, np.nan))
            continue
        found.append((edges[n], int(distance > 0), 25e-12 - tau * np.log(abs(distance) / 1e-3)))
    return cycles, edges, found, (code_a, code_b)


def test_aperture_from_decisions_known_answer():
    cycles, edges, found, (code_a, code_b) = synthetic_aperture()
    fits, pulses, base = ch.aperture_from_decisions(cycles, edges, found)
    assert -fits[code_a]["x0"] == pytest.approx(-6e-3, abs=0.02e-3)
    assert (fits[code_a]["x0"] - fits[code_b]["x0"]) / 8 == pytest.approx(1.1e-3, rel=0.01)
    assert abs(base) < 5e-6
    centre, width = ch.centroid_width([p[0] for p in pulses], [p[1] for p in pulses])
    assert centre == pytest.approx(7e-12, abs=0.3e-12)
    assert width == pytest.approx(2.3548 * 3e-12, rel=0.05)


def test_aperture_from_decisions_balance_beyond_levels():
    cycles, edges, found, (code_a, code_b) = synthetic_aperture(lsb=1.6e-3)
    fits, _, _ = ch.aperture_from_decisions(cycles, edges, found)
    assert (fits[code_a]["x0"] - fits[code_b]["x0"]) / 8 == pytest.approx(1.6e-3, rel=0.02)


def test_aperture_from_decisions_reset_must_decide_0():
    cycles, edges, found, _ = synthetic_aperture()
    n = next(k for k, c in enumerate(cycles) if c["role"] == "reset")
    found[n] = (found[n][0], 1, 30e-12)
    with pytest.raises(MeasureError):
        ch.aperture_from_decisions(cycles, edges, found)


def slice_waves(table, schedule, offset, decide):
    """Receive-slice waveforms whose ck lies `offset` from the table, each slicer deciding `decide`."""
    t = np.arange(0, schedule["edges"][-1] + PERIOD, 0.25e-12)
    ck_rises = np.array(schedule["edges"]) + offset
    waves = {"time": t, "v(xrx.ck)": clock(t, ck_rises, PERIOD / 2),
             "v(xrx.ckb)": clock(t, ck_rises + PERIOD / 2, PERIOD / 2),
             "v(xrx.xmix.xdcc.ctrl)": np.full_like(t, 0.36)}
    for name in ch.SLICERS:
        shift = 0.0 if name[0] == "e" else PERIOD / 2
        rises = ck_rises + shift
        falls = [30e-12 if decide(name, n) else -30e-12 for n in range(len(rises))]
        _, sa_p, sa_n = strongarm(list(rises), falls)
        waves[f"v(xrx.xsl_{name}.sa_p)"] = np.interp(t, np.arange(0.0, rises[-1] + PERIOD, 0.2e-12), sa_p)
        waves[f"v(xrx.xsl_{name}.sa_n)"] = np.interp(t, np.arange(0.0, rises[-1] + PERIOD, 0.2e-12), sa_n)
    return waves


def printed(capsys, name):
    """Values of one figure in what the code under test printed."""
    return [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
            if line.split("=")[0].strip() == name]


def test_read_slice_correction_and_trim_check(capsys):
    table, schedule = slice_case()
    low = {"ck": PERIOD / 2, "ckb": PERIOD / 2}
    good = slice_waves(table, schedule, -1.2e-12, lambda name, n: schedule["expect"][n])
    correction, even_odd = ch.read_slice(good, schedule, table, 0.7, low)
    assert correction == pytest.approx(-1.2e-12, abs=0.05e-12)
    assert even_odd == pytest.approx(PERIOD / 2, abs=0.05e-12)
    assert printed(capsys, "char_trim_slice_checks_not_run") == [0]
    bad = slice_waves(table, schedule, -1.2e-12, lambda name, n: 1 if name == "oh" else schedule["expect"][n])
    with pytest.raises(MeasureError):
        ch.read_slice(bad, schedule, table, 0.7, low)
    capsys.readouterr()
    # with ckb unlike the trim deck's, the odd slicers' checks count as not run
    correction, _ = ch.read_slice(bad, schedule, table, 0.7, {"ck": PERIOD / 2, "ckb": 0.35 * PERIOD})
    assert correction == pytest.approx(-1.2e-12, abs=0.05e-12)
    assert printed(capsys, "char_trim_slice_checks_not_run") == [2]
    # and with ck unlike it, the even slicers' ones
    ch.read_slice(good, schedule, table, 0.7, {"ck": 0.35 * PERIOD, "ckb": PERIOD / 2})
    assert printed(capsys, "char_trim_slice_checks_not_run") == [2]


def test_read_staircase_known_decisions():
    stairs = {n: list(range(-5, 6)) for n in ch.SLICERS}
    plan, stop = ch.staircase_schedule(stairs, 20e-12)
    t = np.arange(0, stop, 0.25e-12)
    ck_rises = np.array(plan["eh"]["edges"])
    table = {"time": t, "v(ck)": clock(t, ck_rises, PERIOD / 2), "v(ckb)": clock(t, ck_rises + PERIOD / 2, PERIOD / 2)}
    for name in ch.SLICERS:
        edges = plan[name]["edges"]
        codes = [stairs[name][max(0, n - ch.TRIM_WARMUP)] for n in range(len(edges))]
        falls = [(20e-12 + 2e-12 * abs(c)) * (1 if c < 1 else -1) for c in codes]
        _, sa_p, sa_n = strongarm(list(edges), falls)
        grid = np.arange(0.0, edges[-1] + PERIOD, 0.2e-12)
        table[f"v(xsl_{name}.sa_p)"] = np.interp(t, grid, sa_p)
        table[f"v(xsl_{name}.sa_n)"] = np.interp(t, grid, sa_n)
        level = np.interp(t, [0.0, stop], [0.0, 0.0])
        table[f"v(tp_{name})"] = level + 1e-3
        table[f"v(tn_{name})"] = level
    rows = ch.read_staircase(table, plan["eh"], 0.7, "eh")
    assert [r[0] for r in rows] == stairs["eh"]
    assert [r[3] for r in rows] == [int(c < 1) for c in stairs["eh"]]
    assert rows[0][4] == pytest.approx(30e-12, abs=0.1e-12)
    assert rows[1][2] == 1 and rows[-1][2] == 0
    late = dict(table)
    late["v(ck)"] = clock(t, ck_rises + 0.3 * PERIOD, PERIOD / 2)
    with pytest.raises(MeasureError):
        ch.read_staircase(late, plan["eh"], 0.7, "eh")


def test_noise_and_term_decks():
    noise = ch.noise_deck(CORNER, draw_mismatch("test"))
    assert "klu" not in noise.lower()
    assert f"Rsrc      src pad {ch.NOISE_SOURCE_R}" in noise
    assert "noise v(sp,sn) vsrc" in noise
    term = ch.term_deck(CORNER)
    assert "Vdata     data 0 0" in term and "Ven       term_en_n 0 0" in term


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def fake_launch(outcomes, calls):
    """launch() that plays (log, CPU seconds, exit code) in turn and records the names."""
    def launch(name, text, folder):
        log, cpu, code = outcomes[len(calls)]
        calls.append(name)
        return log, Path(folder) / name, cpu, code
    return launch


SHUNTED = ".options klu noopiter rshunt=1e12\n.control\nset noaskquit\ntran 2p 1n\n.endc\n"
SLICE = "* deck\n.ic v(xrx.xmix.xdcc.ctrl)=0.42 v(xrx.xmix.xdcc.pin_p)=0.35\n" + SHUNTED


def test_retried_deck_counts_every_attempt(monkeypatch, tmp_path):
    calls = []
    good = "run\necho\nend_of_run\n"
    monkeypatch.setattr(ch, "launch", fake_launch([("stopped early\n", 3.0, 0), ("", 5.0, 1), (good, 7.0, 0)],
                                                   calls))
    log, work, cpu = ch.run_with_retries("slice", SLICE, tmp_path)
    assert calls == ["slice", "slice_retry1", "slice_retry2"]
    assert cpu == pytest.approx(15.0)
    assert log == good and work.name == "slice_retry2"


def test_deck_that_fails_every_attempt_raises(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(ch, "launch", fake_launch([("no end\n", 1.0, 0)] * 3, calls))
    with pytest.raises(ch.SimulationError):
        ch.run_with_retries("slice", SLICE, tmp_path)
    assert len(calls) == 3


def test_first_attempt_stops_after_gmin_stepping():
    first, shunt, released = ch.retry_variants(SLICE)
    assert first == SLICE.replace("rshunt=1e12", "rshunt=1e12 srcsteps=0").replace(
        "set noaskquit\n", "set noaskquit\noptran 0 1 0 0 0 0\n")
    assert shunt == SLICE.replace("rshunt=1e12", "rshunt=1e11")
    assert "ctrl" not in released and "optran" not in shunt + released


def test_a_repeated_variant_is_run_once():
    trim = "* deck\n" + SHUNTED
    first, shunt = ch.retry_variants(trim)
    assert "srcsteps=0" in first and shunt == trim.replace("rshunt=1e12", "rshunt=1e11")
    with pytest.raises(ch.SimulationError):
        ch.retry_variants("* deck\n.options rshunt=1e12\n")


def test_plain_deck_is_run_once_and_checked(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(ch, "launch", fake_launch([("no end\n", 2.0, 0)], calls))
    with pytest.raises(ch.SimulationError):
        ch.run_with_retries("vref", "* deck\n", tmp_path)
    assert calls == ["vref"]


def test_vref_table_steps_its_sources_and_falls_back_to_gmin_stepping(monkeypatch, tmp_path):
    deck = ch.vref_deck(CORNER, draw_mismatch("test"))
    assert ".options noopiter gminsteps=0" in deck
    first, fallback = ch.retry_variants(deck)
    assert first == deck and "gminsteps" not in fallback and ".options noopiter\n" in fallback
    calls = []
    monkeypatch.setattr(ch, "launch", fake_launch([("stopped\n", 4.0, 0), ("end_of_run\n", 9.0, 0)], calls))
    _, work, cpu = ch.run_with_retries("vref", deck, tmp_path)
    assert calls == ["vref", "vref_retry1"] and work.name == "vref_retry1" and cpu == pytest.approx(13.0)


def test_coarse_range_takes_an_unresolved_level_as_the_balance():
    table = dac_table()
    rows = [(c, table[c], None, -1 if c == -24 else int(c < -24), 30e-12) for c in ch.TRIM_COARSE]
    codes, guess = ch.coarse_range(rows, table)
    assert guess == table[-24]
    assert codes[0] == -40 - ch.FINE_MARGIN and codes[-1] == -8 + ch.FINE_MARGIN
