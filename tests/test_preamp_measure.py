# ------------------------------------------------------------------------------
# test_preamp_measure.py   known answers for the preamp and VREF bench
# ------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import preamp_bench as pb  # noqa: E402
from measure import MeasureError  # noqa: E402

VDDQ = 0.7


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def test_code_bits_msb_first():
    assert pb.code_bits(27) == (0, 1, 1, 0, 1, 1)
    assert pb.code_bits(32) == (1, 0, 0, 0, 0, 0)
    assert pb.code_bits(1) == (0, 0, 0, 0, 0, 1)
    assert pb.code_bits(63) == (1,) * 6


@pytest.mark.parametrize("code", [-1, 64, 2.5, "3", None])
def test_code_bits_refuses_a_bad_code(code):
    with pytest.raises(MeasureError):
        pb.code_bits(code)


def test_ideal_vref_ends_and_reset():
    assert pb.ideal_vref(0, VDDQ) == pytest.approx(0.55 * VDDQ, abs=1e-12)
    assert pb.ideal_vref(27, VDDQ) == pytest.approx(0.70 * VDDQ, abs=1e-12)
    assert pb.ideal_vref(63, VDDQ) == pytest.approx(0.90 * VDDQ, abs=1e-12)
    assert pb.ideal_vref(1, VDDQ) - pb.ideal_vref(0, VDDQ) == pytest.approx(3.8889e-3, abs=1e-7)


# ------------------------------------------------------------------------------
# Gain at balance
# ------------------------------------------------------------------------------

def sweep(centre, span=8e-3, step=1e-3):
    return centre + np.arange(-span, span + step / 2, step)


def test_balance_gain_linear():
    x = sweep(0.4900)
    x0, gain = pb.balance_gain(x, 1.7 * (x - 0.4903))
    assert x0 == pytest.approx(0.4903, abs=1e-9)
    assert gain == pytest.approx(1.7, rel=1e-9)


def test_balance_gain_is_the_slope_at_balance():
    # tanh with 1.6 of small-signal gain and an offset of the output
    x = sweep(0.4900)
    y = 0.2 * np.tanh(8 * (x - 0.4912)) + 0.0
    x0, gain = pb.balance_gain(x, y)
    assert x0 == pytest.approx(0.4912, abs=2e-6)
    assert gain == pytest.approx(1.6, rel=5e-3)


def test_balance_gain_refuses_a_falling_output():
    x = sweep(0.49)
    with pytest.raises(MeasureError, match="falls"):
        pb.balance_gain(x, -1.7 * (x - 0.4903))


def test_balance_gain_without_a_crossing_raises():
    x = sweep(0.49)
    with pytest.raises(MeasureError):
        pb.balance_gain(x, 1.7 * (x - 0.4903) + 0.1)


@pytest.mark.parametrize("case", ["nan", "short", "unequal", "backwards", "narrow"])
def test_balance_gain_garbled_input_raises(case):
    x = sweep(0.49)
    y = 1.7 * (x - 0.4903)
    if case == "nan":
        y[3] = np.nan
    elif case == "short":
        x, y = x[:2], y[:2]
    elif case == "unequal":
        y = y[:-1]
    elif case == "backwards":
        x, y = x[::-1], y[::-1]
    with pytest.raises(MeasureError):
        pb.balance_gain(x, y, fit=1e-3 if case == "narrow" else pb.GAIN_FIT)


# ------------------------------------------------------------------------------
# Deviation and steps
# ------------------------------------------------------------------------------

def test_largest_deviation_both_orders():
    assert pb.largest_deviation_pct([1.0, 1.1, 0.95], 1.0) == pytest.approx(10.0)
    assert pb.largest_deviation_pct([0.95, 1.1, 1.0], 1.0) == pytest.approx(10.0)
    assert pb.largest_deviation_pct([1.0, 0.88, 1.05], 1.0) == pytest.approx(12.0)
    assert pb.largest_deviation_pct([1.05, 1.0, 0.88], 1.0) == pytest.approx(12.0)
    assert pb.largest_deviation_pct([1.5, 1.8], 1.6) == pytest.approx(12.5)


@pytest.mark.parametrize("gains, nominal", [([], 1.0), ([1.0, np.nan], 1.0), ([1.0], 0.0), ([1.0], np.nan)])
def test_largest_deviation_bad_input_raises(gains, nominal):
    with pytest.raises(MeasureError):
        pb.largest_deviation_pct(gains, nominal)


def test_steps_both_orders():
    levels = np.array([pb.ideal_vref(c, VDDQ) for c in range(64)])
    largest, smallest = pb.steps(levels)
    assert largest == pytest.approx(smallest, rel=1e-9)
    assert largest == pytest.approx(0.35 / 63 * VDDQ, rel=1e-9)
    early, late = levels.copy(), levels.copy()
    early[3:] += 2e-3
    late[60:] += 2e-3
    for bent in (early, late):
        largest, smallest = pb.steps(bent)
        assert largest == pytest.approx(0.35 / 63 * VDDQ + 2e-3, rel=1e-9)
        assert smallest == pytest.approx(0.35 / 63 * VDDQ, rel=1e-9)


def test_steps_fall_raises():
    levels = np.array([pb.ideal_vref(c, VDDQ) for c in range(64)])
    levels[40] = levels[38]
    with pytest.raises(MeasureError, match="falls"):
        pb.steps(levels)
    with pytest.raises(MeasureError):
        pb.steps([0.4])
    with pytest.raises(MeasureError):
        pb.steps([0.4, np.nan, 0.5])


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle(tau, step=3.9e-3, edge=3.2e-9, end=6.4e-9, dt=25e-12, start=0.45):
    t = np.arange(0, end + dt / 2, dt)
    v = start + step * (1 - np.exp(-np.clip(t - edge, 0, None) / tau))
    return t, v


@pytest.mark.parametrize("step", [3.9e-3, -3.9e-3])
def test_settling_tau_exponential_either_way(step):
    t, v = settle(0.6e-9, step)
    assert pb.settling_tau(t, v, 3.2e-9, 6.4e-9) == pytest.approx(0.6e-9, abs=26e-12)


def test_settling_tau_two_rates():
    t, v = settle(0.3e-9)
    assert pb.settling_tau(t, v, 3.2e-9, 6.4e-9) == pytest.approx(0.3e-9, abs=26e-12)
    t, v = settle(0.9e-9, end=9.6e-9)
    assert pb.settling_tau(t, v, 3.2e-9, 9.6e-9) == pytest.approx(0.9e-9, abs=26e-12)


def test_settling_tau_counts_a_glitch():
    # an overshoot to three steps that decays at 0.5 ns stays beyond 1/e of
    # the step until 0.5 ns times ln(2e)
    t, v = settle(0.5e-9)
    after = t > 3.2e-9
    v[after] = 0.45 + 3.9e-3 * (1 + 2 * np.exp(-(t[after] - 3.2e-9) / 0.5e-9))
    assert pb.settling_tau(t, v, 3.2e-9, 6.4e-9) == pytest.approx(0.5e-9 * math.log(2 * math.e), abs=26e-12)


def test_settling_tau_refuses_an_unsettled_or_tiny_step():
    t, v = settle(5e-9)
    with pytest.raises(MeasureError, match="moving"):
        pb.settling_tau(t, v, 3.2e-9, 6.4e-9)
    t, v = settle(0.5e-9, step=5e-5)
    with pytest.raises(MeasureError, match="small"):
        pb.settling_tau(t, v, 3.2e-9, 6.4e-9)
    t, v = settle(0.5e-9)
    with pytest.raises(MeasureError):
        pb.settling_tau(t, v, 3.2e-9, 7.0e-9)
    with pytest.raises(MeasureError):
        pb.settling_tau(t[::-1], v, 3.2e-9, 6.4e-9)


# ------------------------------------------------------------------------------
# Pad step
# ------------------------------------------------------------------------------

def ramp(t1, t2, low, high, stop=2.2e-9, dt=1e-12):
    t = np.arange(0, stop + dt / 2, dt)
    return t, np.interp(t, [t1, t2], [low, high])


def test_rise_time_of_a_ramp():
    t, v = ramp(0.62e-9, 0.64e-9, -0.18, 0.19)
    rise, swing = pb.rise_time(t, v, 0.6e-9, 1.6e-9)
    assert rise == pytest.approx(0.8 * 20e-12, abs=0.2e-12)
    assert swing == pytest.approx(0.37, abs=1e-9)


def test_rise_time_refuses_a_falling_output():
    t, v = ramp(0.62e-9, 0.64e-9, 0.19, -0.18)
    with pytest.raises(MeasureError, match="does not rise"):
        pb.rise_time(t, v, 0.6e-9, 1.6e-9)


def test_rise_time_garbled_raises():
    t, v = ramp(0.62e-9, 0.64e-9, -0.18, 0.19)
    with pytest.raises(MeasureError):
        pb.rise_time(t, v[:-1], 0.6e-9, 1.6e-9)
    with pytest.raises(MeasureError):
        pb.rise_time(t, v, 0.6e-9, 3.0e-9)


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

FREQ = np.logspace(8, 11, 121)


def test_ac_figures_single_pole():
    mag = np.abs(1.75 / (1 + 1j * FREQ / 20e9))
    low, peak, peak_freq, bandwidth = pb.ac_figures(FREQ, mag)
    assert low == pytest.approx(1.75, rel=1e-3)
    assert peak == pytest.approx(low)
    assert bandwidth == pytest.approx(20e9, rel=0.01)


def test_ac_figures_peaking():
    h = 1.75 * (1 + 1j * FREQ / 6e9) / ((1 + 1j * FREQ / 8e9) * (1 + 1j * FREQ / 30e9))
    low, peak, peak_freq, bandwidth = pb.ac_figures(FREQ, np.abs(h))
    assert peak == pytest.approx(np.abs(h).max())
    assert peak > 1.05 * low
    assert 6e9 < peak_freq < 20e9
    assert np.abs(np.interp(np.log10(bandwidth), np.log10(FREQ), np.abs(h))) == pytest.approx(
        low / math.sqrt(2), rel=0.01)


def test_ac_figures_without_a_corner_raises():
    mag = np.abs(1.75 / (1 + 1j * FREQ / 500e9))
    with pytest.raises(MeasureError):
        pb.ac_figures(FREQ, mag)
    with pytest.raises(MeasureError):
        pb.ac_figures(FREQ, np.zeros_like(FREQ))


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


def dc_pins(deck):
    """Levels of the six code sources of a deck, code5 first, as 0 and 1."""
    found = {}
    for line in deck.splitlines():
        m = re.match(r"^Vc(\d) c\1_s 0 (\S+)$", line)
        if m:
            assert m.group(1) not in found
            found[m.group(1)] = float(m.group(2)) / VDDQ
    assert sorted(found) == [str(b) for b in range(6)]
    return tuple(int(round(found[str(b)])) for b in range(5, -1, -1))


def altered_codes(deck):
    """The code that each run of six alter lines sets, in order."""
    codes, pending = [], {}
    for line in deck.splitlines():
        m = re.match(r"^alter vc(\d) dc=(\S+)$", line)
        if m:
            pending[int(m.group(1))] = float(m.group(2)) / VDDQ
            if len(pending) == 6:
                assert all(v in (0.0, 1.0) for v in pending.values())
                codes.append(sum(int(pending[b]) << b for b in range(6)))
                pending = {}
    assert not pending
    return codes


def pwl_codes(deck, count, dwell):
    """Code held by the PWL pins in the middle of each dwell."""
    waves = {}
    for line in deck.splitlines():
        m = re.match(r"^Vc(\d) c\1_s 0 PWL\((.*)\)$", line)
        if m:
            values = np.array(m.group(2).split(), dtype=float).reshape(-1, 2)
            waves[int(m.group(1))] = values
    assert sorted(waves) == list(range(6))
    mid = (np.arange(count) + 0.5) * dwell
    levels = {b: np.interp(mid, w[:, 0], w[:, 1]) / VDDQ for b, w in waves.items()}
    for b in levels:
        assert np.all((levels[b] == 0) | (levels[b] == 1))
    return [sum(int(levels[b][j]) << b for b in range(6)) for j in range(count)]


def test_ac_and_step_decks_carry_the_reset_code():
    assert dc_pins(pb.ac_deck(FakeCorner(), 0.49)) == pb.code_bits(27)
    assert dc_pins(pb.step_deck(FakeCorner())) == pb.code_bits(27)


def test_gain_deck_sets_each_code():
    deck = pb.gain_deck(FakeCorner())
    assert altered_codes(deck) == list(pb.GAIN_CODES)
    assert dc_pins(deck) == pb.code_bits(pb.GAIN_CODES[0])
    deck = pb.gain_deck(FakeCorner(), codes=(42, 5))
    assert altered_codes(deck) == [42, 5]
    sweeps = re.findall(r"^dc vin (\S+) (\S+) ", deck, re.M)
    assert [(float(a) + float(b)) / 2 for a, b in sweeps] == pytest.approx(
        [pb.ideal_vref(42, VDDQ), pb.ideal_vref(5, VDDQ)], abs=1e-6)


def test_sequence_deck_walks_every_code():
    deck = pb.sequence_deck(FakeCorner())
    assert pwl_codes(deck, 64, pb.DWELL) == list(range(64))


def test_code_pwl_holds_a_given_sequence():
    deck = pb.code_pwl([27, 28, 5, 63, 0], VDDQ, dwell=2e-9)
    assert pwl_codes(deck, 5, 2e-9) == [27, 28, 5, 63, 0]


@pytest.mark.parametrize("levels", [(0, 1, 1), (0, 1, 1, 0, 1, 2), {"code5": 0}, [0] * 7])
def test_code_sources_refuses_bad_levels(levels):
    with pytest.raises(ValueError):
        pb.code_sources(levels, VDDQ)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def test_read_sequence_levels_currents_and_taus(tmp_path):
    dt = 25e-12
    t = np.arange(0, 64 * pb.DWELL + dt / 2, dt)
    target = np.array([pb.ideal_vref(c, VDDQ) for c in range(64)])
    v = np.full_like(t, target[0])
    for code in range(1, 64):
        tau = 0.55e-9 if code == 12 else 0.3e-9
        after = t >= code * pb.DWELL
        v[after] = target[code - 1] + (target[code] - target[code - 1]) * (
            1 - np.exp(-(t[after] - code * pb.DWELL) / tau))
    current = np.full_like(t, -78e-6)
    write_table(tmp_path / "sequence.txt", ["time", "v(vref)", "i(vq)"], [t, v, current])
    levels, currents, taus, off = pb.read_sequence(tmp_path, "vref_supply_off = -3.1e-08\n")
    assert levels == pytest.approx(target, abs=3e-5)
    assert currents == pytest.approx(np.full(64, 78e-6))
    assert off == pytest.approx(3.1e-8)
    assert len(taus) == 63
    assert int(np.argmax(taus)) == 11
    assert taus[11] == pytest.approx(0.55e-9, abs=26e-12)
    assert taus[10] == pytest.approx(0.3e-9, abs=26e-12)


def test_read_sequence_without_the_off_current_raises(tmp_path):
    t = np.arange(0, 64 * pb.DWELL, 25e-12)
    write_table(tmp_path / "sequence.txt", ["time", "v(vref)", "i(vq)"],
                [t, 0.4 + 1e-5 * np.floor(t / pb.DWELL), -78e-6 + 0 * t])
    with pytest.raises(MeasureError):
        pb.read_sequence(tmp_path, "nothing printed\n")


def test_read_gains_from_files(tmp_path):
    for code in pb.GAIN_CODES:
        x = sweep(pb.ideal_vref(code, VDDQ))
        gain = 1.7 + 0.001 * code
        write_table(tmp_path / f"gain_{code:02d}.txt", ["v-sweep", "v(outp)-v(outn)", "v(vref)", "i(vpre)"],
                    [x, gain * (x - pb.ideal_vref(code, VDDQ)), 0 * x + pb.ideal_vref(code, VDDQ), 0 * x - 7e-4])
    found = pb.read_gains(tmp_path)
    assert found[63][0] == pytest.approx(1.763)
    assert found[27][1] == pytest.approx(pb.ideal_vref(27, VDDQ), abs=1e-9)
    assert found[27][2] == pytest.approx(7e-4)
    (tmp_path / "gain_27.txt").unlink()
    with pytest.raises(Exception):
        pb.read_gains(tmp_path)


def test_tau_deck_holds_each_pair():
    deck = pb.tau_deck(FakeCorner(), [5, 17, 40])
    assert pwl_codes(deck, 6, pb.TAU_DWELL) == [5, 6, 17, 18, 40, 41]


def test_read_taus_one_for_each_start(tmp_path):
    dt = 25e-12
    t = np.arange(0, 4 * pb.TAU_DWELL + dt / 2, dt)
    v = np.full_like(t, 0.40)
    for j, (tau, step) in enumerate(((0.8e-9, 3.9e-3), (0.4e-9, 3.9e-3))):
        edge = (2 * j + 1) * pb.TAU_DWELL
        after = t >= edge
        v[after] = 0.40 + 0.01 * j + step * (1 - np.exp(-(t[after] - edge) / tau))
        v[(t >= 2 * j * pb.TAU_DWELL) & (t < edge)] = 0.40 + 0.01 * j
    write_table(tmp_path / "tau.txt", ["time", "v(vref)"], [t, v])
    taus = pb.read_taus(tmp_path, [9, 30])
    assert taus[9] == pytest.approx(0.8e-9, abs=26e-12)
    assert taus[30] == pytest.approx(0.4e-9, abs=26e-12)
