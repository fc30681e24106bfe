# ------------------------------------------------------------------------------
# test_model_eye.py   tap, eye, bathtub, margin and centres of the model
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_helpers import EDGE, SWING, bit_centre_error, case_params, flat_params, isi_free  # noqa: E402
from scipy.special import ndtri  # noqa: E402

from model.byte import BER_TARGET, HEIGHT, Byte, bathtub, longest_run, walls  # noqa: E402
from model.link import Response  # noqa: E402
from model.params import UI  # noqa: E402

ZEROS = {"eh": 0, "el": 0, "oh": 0, "ol": 0}
BIT = 3


def centred_code(byte, bit=BIT):
    """Phase code whose even instant lies nearest the middle of an ISI-free bit."""
    errors = [abs(bit_centre_error(byte, bit, t + byte.aperture)) for t in byte.rx_phase]
    return int(np.argmin(errors))


def expected_walls(byte, code, parity, noise, jitter, transitions=64 / 127):
    """Hand-computed 1e-12 walls of the ISI-free case for the trained instant."""
    t = byte.rx_phase[code] + byte.aperture + (byte.spacing if parity == "odd" else 0.0)
    e = bit_centre_error(byte, BIT, t)
    sigma = math.hypot(noise * EDGE / SWING, jitter)
    reach = -ndtri(BER_TARGET / transitions) * sigma
    return -e - UI / 2 + reach, -e + UI / 2 - reach


# ------------------------------------------------------------------------------
# ISI-free case by hand
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def isi_free_byte():
    return Byte(flat_params(), "short", responses=isi_free())


def test_isi_free_eye_widths(isi_free_byte):
    byte = isi_free_byte
    code = centred_code(byte)
    eye = byte.eye(BIT, {"phase": code, "vref": 27, "dac": ZEROS, "dfe_en": 0})
    height = HEIGHT + byte.receiver.dac_lsb / 2
    for parity in ("even", "odd"):
        assert eye.width_ui[parity] == pytest.approx(1.0, abs=2 / 1024)
        # the ramp at the slicer input climbs SWING in EDGE, both sides of the crossing
        assert eye.height_width_ui[parity] == pytest.approx(1 - 2 * height * EDGE / SWING / UI, abs=2 / 1024)
    assert "model estimate" in eye.label and "1.00 mV rms" in eye.label and "0.50 ps rms" in eye.label


@pytest.mark.parametrize("jitter", [0.5e-12, 0.0])
def test_isi_free_bathtub_walls_and_margin(jitter):
    byte = Byte(flat_params(), "short", responses=isi_free(), jitter_rms=jitter)
    code = centred_code(byte)
    eye = byte.eye(BIT, {"phase": code, "vref": 27, "dac": ZEROS, "dfe_en": 0})
    distances = []
    for parity in ("even", "odd"):
        left, right = expected_walls(byte, code, parity, 1e-3, jitter)
        assert eye.walls[parity][0] == pytest.approx(left, abs=0.05e-12)
        assert eye.walls[parity][1] == pytest.approx(right, abs=0.05e-12)
        distances += [-left, right]
    assert eye.margin_ui == pytest.approx(2 * min(distances) / UI, abs=0.002)


def test_training_error_counts_against_margin(isi_free_byte):
    byte = isi_free_byte
    code = centred_code(byte)
    codes = {"vref": 27, "dac": ZEROS, "dfe_en": 0}
    centred = byte.eye(BIT, dict(codes, phase=code)).margin_ui
    late = byte.eye(BIT, dict(codes, phase=code + 9)).margin_ui
    moved = byte.rx_phase[code + 9] - byte.rx_phase[code]
    assert moved == pytest.approx(9 * UI / 128, abs=1e-12)
    assert centred - late == pytest.approx(2 * moved / UI, abs=0.02)


def test_margin_takes_the_worse_parity_in_either_order():
    # odd sampled 6 ps late with even centred, then even 6 ps late with odd centred
    found = {}
    for case, spacing, shift in (("odd worse", UI + 6e-12, 0), ("even worse", UI - 6e-12, 11)):
        byte = Byte(flat_params(rx_spacing=spacing), "short", responses=isi_free())
        code = centred_code(byte) + shift
        eye = byte.eye(BIT, {"phase": code, "vref": 27, "dac": ZEROS, "dfe_en": 0})
        each = {p: 2 * min(-eye.walls[p][0], eye.walls[p][1]) / UI for p in ("even", "odd")}
        assert eye.margin_ui == pytest.approx(min(each.values()), abs=1e-12)
        found[case] = each
    assert found["odd worse"]["odd"] < found["odd worse"]["even"] - 0.1
    assert found["even worse"]["even"] < found["even worse"]["odd"] - 0.1


def test_closed_eye_has_no_margin(isi_free_byte):
    byte = isi_free_byte
    code = centred_code(byte)
    # half a UI off: the trained instant sits on the crossing
    eye = byte.eye(BIT, {"phase": (code + 64) % 256, "vref": 27, "dac": ZEROS, "dfe_en": 0})
    assert eye.margin_ui == 0.0
    assert eye.walls["even"] is None


# ------------------------------------------------------------------------------
# Tap
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("post, code", [(0.05, 32), (-0.05, -32)])
def test_tap_from_a_known_post_cursor(post, code):
    # gain 1.6 everywhere: tap = 1.6 * post / 2 = 40 mV, 32 steps of 1.25 mV
    p = flat_params(**{f"pre_gain_{k}": 1.6 for k in range(8)})
    byte = Byte(p, "long", responses=isi_free(post=post))
    main, found = byte.cursors()
    assert main == pytest.approx(1.6 * SWING, rel=1e-6)
    assert found == pytest.approx(1.6 * post, rel=1e-6)
    assert byte.tap_volts() == pytest.approx(1.6 * post / 2, rel=1e-6)
    assert byte.tap_code() == code
    assert byte.dfe_on()


def test_short_channel_runs_without_dfe():
    byte = Byte(flat_params(), "short", responses=isi_free(post=0.05))
    assert not byte.dfe_on()
    assert byte.tap_volts() == 0.0 and byte.tap_code() == 0


def test_dfe_opens_the_eye_of_a_post_cursor():
    p = flat_params(**{f"pre_gain_{k}": 1.6 for k in range(8)})
    byte = Byte(p, "long", responses=isi_free(post=0.08))
    code = centred_code(byte)
    on = byte.eye(BIT, {"phase": code, "vref": 27, "dac": byte.trained_dac(BIT), "dfe_en": 1})
    off = byte.eye(BIT, {"phase": code, "vref": 27, "dac": byte.trim_codes(BIT), "dfe_en": 0})
    assert on.height_width_ui["even"] > off.height_width_ui["even"] + 0.02


# ------------------------------------------------------------------------------
# Centres
# ------------------------------------------------------------------------------

def test_eye_centres_move_by_the_board_skew():
    byte = Byte(flat_params(), "short", responses=isi_free())
    centres = [byte.centre(b, count=127)[0] for b in range(8)]
    for b in range(8):
        assert centres[b] - centres[0] == pytest.approx(byte.skews[b] - byte.skews[0], abs=0.1e-12)


def test_late_bit_moves_its_centre_by_exactly_its_delay():
    long = Byte(case_params(), "long")
    victim = long.decision.victim.fine
    responses = (Response(victim, np.zeros_like(victim), long.decision.base),) * 2
    plain = Byte(case_params(), "long", responses=responses)
    late = Byte(case_params(), "long", responses=responses, faults=[("late_bit", BIT, 0.25)])
    first, vref = plain.centre(BIT)
    second, late_vref = late.centre(BIT)
    assert vref == late_vref
    assert second - first == pytest.approx(0.25 * UI, abs=0.1e-12)


def test_best_codes_align_every_bit_on_one_data_bit():
    byte = Byte(flat_params(), "short", responses=isi_free())
    best = byte.best_all(count=127)
    times = [byte.delay_times[b["phase"]] + byte.aperture for b in best]
    for b in range(8):
        error = bit_centre_error(byte, b, times[b])
        assert abs(error) < 0.6e-12
        # the same data bit: the sampled index agrees for every bit
        assert byte.sampled_bit(b, np.array([times[b]]))[0] == byte.sampled_bit(0, np.array([times[0]]))[0]
    assert min(b["phase"] for b in best) < 128 + 2
    assert all(b["trims"] == byte.trim_codes(i) for i, b in enumerate(best))


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def test_longest_run_known_answers():
    assert longest_run([0, 1, 1, 0, 1, 1, 1, 0]) == (4, 3)
    assert longest_run([1, 1, 1, 0, 1, 1]) == (0, 3)
    assert longest_run([0, 0]) == (0, 0)
    assert longest_run([1]) == (0, 1)


def test_bathtub_without_noise_or_jitter_counts_wrong_samples():
    z = np.array([[1.0, -1.0, 2.0], [1.0, 1.0, -3.0], [0.0, 1.0, 1.0], [1.0, 1.0, 1.0]])
    assert bathtub(z, 0.0, 0.0, 1e-13) == pytest.approx([0.125, 0.25, 0.25])


def test_bathtub_noise_is_gaussian_on_the_margin():
    z = np.full((2, 3), 3e-3)
    assert bathtub(z, 1e-3, 0.0, 1e-13) == pytest.approx([1.3498980316e-3] * 3, rel=1e-8)


@pytest.mark.parametrize("left_first", [True, False])
def test_walls_find_the_nearer_side_in_either_order(left_first):
    shifts = np.arange(-100, 101) * 0.1e-12
    near, far = 3e-12, 6e-12
    left, right = (near, far) if left_first else (far, near)
    ber = np.where((shifts < -left) | (shifts > right), 1e-3, 1e-20)
    found = walls(shifts, ber)
    assert -found[0] == pytest.approx(left, abs=0.1e-12)
    assert found[1] == pytest.approx(right, abs=0.1e-12)


def test_walls_of_a_closed_bathtub_are_none():
    shifts = np.arange(-10, 11) * 1e-12
    assert walls(shifts, np.full(21, 1e-6)) is None


@pytest.mark.parametrize("codes", [
    {"phase": 1 << 14, "vref": 27, "dac": ZEROS},
    {"phase": -1, "vref": 27, "dac": ZEROS},
    {"phase": True, "vref": 27, "dac": ZEROS},
    {"phase": 10, "vref": 64, "dac": ZEROS},
    {"phase": 10, "vref": 27, "dac": {"eh": 0, "el": 0, "oh": 0}},
    {"phase": 10, "vref": 27, "dac": dict(ZEROS, eh=128)},
    {"phase": 10, "vref": 27, "dac": ZEROS, "dfe_en": 2},
    {"phase": 10, "dac": ZEROS},
])
def test_garbled_codes_raise(isi_free_byte, codes):
    with pytest.raises(ValueError):
        isi_free_byte.eye(BIT, codes)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_gives_the_eye_of_the_best_codes(isi_free_byte):
    from model.report import figures
    found = figures(None, "short", byte=isi_free_byte, count=127)
    best = isi_free_byte.best_all(count=127)[BIT]
    assert found["phase"] == best["phase"] and found["vref"] == best["vref"]
    assert found["margin_ui"] == found["eye"].margin_ui
    # every VREF code passes the ISI-free eye, so the middle one (31) is 8 mV
    # above mid-swing and each crossing moves 0.8 ps into the bit
    assert found["vref"] == 31
    assert found["eye_even_ui"] == pytest.approx(1 - 2 * 8e-3 / (SWING / EDGE) / UI, abs=2 / 1024)
    assert found["tap_code"] == 0


def test_report_refuses_another_corner(capsys):
    from model import report
    from model.spice_params import ParamError
    with pytest.raises(ParamError):
        report.main([str(Path(__file__).resolve().parent / "cases/model_params_tt.param"), "--corner", "ff"])


@pytest.mark.parametrize("long_margin, short_margin", [(0.31, 0.52), (0.52, 0.31)])
def test_report_takes_the_worse_channel_in_either_order(monkeypatch, capsys, long_margin, short_margin):
    from model import report
    margins = {"long": long_margin, "short": short_margin}
    monkeypatch.setattr(report, "figures", lambda params, channel, bit: {"margin_ui": margins[channel]})
    report.main([str(Path(__file__).resolve().parent / "cases/model_params_tt.param"), "--corner", "tt"])
    lines = capsys.readouterr().out.splitlines()
    assert "margin_ui = 0.31" in lines
    assert "long.margin_ui = %.4g" % long_margin in lines
