# ------------------------------------------------------------------------------
# test_measure.py   known answers for the lane measurements
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from measure import (MeasureError, compare_bits, crossings, energy_per_bit,  # noqa: E402
                     eye_width, sample)

UI = 71.43e-12


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_crossings_rise_and_fall_apart():
    t = np.linspace(0, 4e-9, 4001)
    v = -np.cos(2 * np.pi * 1e9 * t)
    rise = crossings(t, v, 0.0, "rise")
    fall = crossings(t, v, 0.0, "fall")
    assert np.allclose(rise, [0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], atol=1e-14)
    assert np.allclose(fall, [0.75e-9, 1.75e-9, 2.75e-9, 3.75e-9], atol=1e-14)
    assert np.allclose(crossings(t, -v, 0.0, "rise"), fall, atol=1e-14)


def test_crossing_interpolates():
    t = np.array([0.0, 1e-12, 2e-12])
    v = np.array([0.0, 0.0, 1.0])
    assert crossings(t, v, 0.25)[0] == pytest.approx(1.25e-12)


def test_sample_outside_raises():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        sample(t, t, [2e-9])


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 2.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 2.0])),
    (np.array([0.0, 1.0]), np.array([0.0])),
])
def test_garbled_waveform_raises(bad):
    with pytest.raises(MeasureError):
        crossings(*bad, 0.5)


# ------------------------------------------------------------------------------
# Bit compare
# ------------------------------------------------------------------------------

def test_compare_finds_shift_and_counts_errors():
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, 330)
    received = sent[3:303].copy()
    received[100] ^= 1
    received[200] ^= 1
    errors, bits, shift = compare_bits(sent, received, 8, 254)
    assert (errors, bits, shift) == (2, 300, 3)


def test_compare_shift_direction():
    # a stream read early must not be matched by a shift the other way
    sent = np.tile([1, 1, 0, 1, 0, 0, 0, 1, 0, 1, 1], 40)
    errors, _, shift = compare_bits(sent, sent[5:], 10, 254)
    assert (errors, shift) == (0, 5)
    errors, _, _ = compare_bits(sent[5:], sent, 4, 254)
    assert errors > 50


def test_compare_clean_stream():
    sent = np.tile([1, 1, 0, 1, 0, 0, 0], 50)
    assert compare_bits(sent, sent, 0, 254) == (0, 350, 0)


def test_compare_too_few_bits_raises():
    sent = np.ones(100, dtype=int)
    with pytest.raises(MeasureError):
        compare_bits(sent, sent, 4, 254)


def test_compare_garbled_bits_raise():
    with pytest.raises(MeasureError):
        compare_bits([0, 1, 2], [0, 1, 1], 0, 1)


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def _nrz(bits, rise):
    """Ideal NRZ with linear edges of the given 0-100% time, +-0.1 V."""
    t = np.arange(0, (len(bits) + 1) * UI, 0.05e-12)
    v = np.full_like(t, -0.1)
    for k, b in enumerate(bits):
        level = 0.1 if b else -0.1
        v[t >= k * UI] = level
    prev = np.concatenate([[bits[0]], bits[:-1]])
    for k, (b, p) in enumerate(zip(bits, prev)):
        if b != p:
            edge = (t >= k * UI) & (t < k * UI + rise)
            start = 0.1 if p else -0.1
            v[edge] = start + (t[edge] - k * UI) / rise * (0.2 if b else -0.2)
    return t, v


def test_eye_width_known_answer():
    bits = np.tile([0, 1, 1, 0, 1, 0, 0, 1], 10)
    centres = (np.arange(5, 75) + 0.5) * UI
    # at a threshold half-way up, rising edges cross 3/4 and falling edges
    # 1/4 of the way through, so the eye is 1 - rise/2
    for rise, expected in ((0.3 * UI, 0.85), (0.6 * UI, 0.70)):
        t, v = _nrz(bits, rise)
        width = eye_width(t, v, centres, bits[5:75], 0.05, UI)
        assert width == pytest.approx(expected, abs=0.005)


def test_eye_threshold_sign():
    bits = np.tile([0, 1, 1, 0, 1, 0, 0, 1], 10)
    t, v = _nrz(bits, 0.3 * UI)
    centres = (np.arange(5, 75) + 0.5) * UI
    assert eye_width(t, v, centres, 1 - bits[5:75], 0.0, UI) == 0.0
    high = eye_width(t, v, centres, bits[5:75], 0.05, UI)
    low = eye_width(t, v, centres, bits[5:75], -0.05, UI)
    assert high == pytest.approx(low, abs=0.005)
    assert eye_width(t, v, centres, bits[5:75], 0.11, UI) == 0.0


def test_eye_centre_off_the_middle():
    bits = np.tile([0, 1, 1, 0, 1, 0, 0, 1], 10)
    t, v = _nrz(bits, 0.3 * UI)
    middle = (np.arange(5, 75) + 0.5) * UI
    for offset in (-0.4 * UI, 0.3 * UI):
        width = eye_width(t, v, middle + offset, bits[5:75], 0.05, UI)
        assert width == pytest.approx(0.85, abs=0.005)


def test_eye_conditioned_thresholds():
    # a strong first post-cursor: the conditioned threshold opens the eye
    bits = np.tile([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0], 8)
    t, v = _nrz(bits, 0.2 * UI)
    shifted = np.interp(t - UI, t, v, left=-0.1)
    v = v + 0.9 * shifted
    centres = (np.arange(5, 90) + 0.5) * UI
    previous = np.where(bits[4:89] == 1, 0.09, -0.09)
    plain = eye_width(t, v, centres, bits[5:90], 0.0, UI)
    conditioned = eye_width(t, v, centres, bits[5:90], previous, UI)
    wrong_sign = eye_width(t, v, centres, bits[5:90], -previous, UI)
    assert conditioned > 0.8
    assert conditioned > plain + 0.05
    assert wrong_sign < plain


def test_eye_length_mismatch_raises():
    t, v = _nrz([0, 1, 0, 1], 0.3 * UI)
    with pytest.raises(MeasureError):
        eye_width(t, v, [UI, 2 * UI], [1], 0.0, UI)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_energy_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where((t * 1e9) % 2 < 1, 2e-3, 0.0)
    joules = energy_per_bit(t, i, 0.7, 0.0, 10e-9, 14e9)
    assert joules == pytest.approx(1e-3 * 0.7 / 14e9, rel=0.02)


def test_energy_window_outside_raises():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        energy_per_bit(t, t, 0.7, 0.0, 2e-9, 14e9)
