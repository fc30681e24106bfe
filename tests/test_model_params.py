# ------------------------------------------------------------------------------
# test_model_params.py   strict reader of the characterisation parameters
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import model_params as case  # noqa: E402
from model import params  # noqa: E402
from model.spice_params import ParamError, format_params  # noqa: E402

CASE = ROOT / "tests/cases/model_params_tt.param"


@pytest.fixture(scope="module")
def good():
    return params.read(CASE, "tt")


def text_of(values, corner="tt"):
    return format_params(values, corner, "test.param")


# ------------------------------------------------------------------------------
# Good file
# ------------------------------------------------------------------------------

def test_case_file_reads_every_key(good):
    assert set(good) == set(params.KEYS)
    assert len(params.KEYS) == 3 + 256 + 3 + 16 + 1 + 123 + 3 + 4 + 1 + 65 + 65 + 64
    assert good["rx_phase_0"] == pytest.approx(65e-12)
    assert good["dac_lsb"] == pytest.approx(1.25e-3)


def test_case_file_is_what_its_generator_writes():
    assert CASE.read_text() == case.text()


def test_case_file_says_it_is_hand_made():
    head = CASE.read_text().splitlines()[:6]
    assert "hand-made" in head[1] and "measured on nothing" in head[1]


def test_round_trip(good):
    assert params.parse(text_of(good), "tt") == pytest.approx(good, rel=1e-8)


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

def test_missing_key_fails(good):
    values = dict(good)
    del values["rx_phase_17"]
    with pytest.raises(ParamError, match="missing keys rx_phase_17"):
        params.parse(text_of(values), "tt")


def test_unknown_key_fails(good):
    with pytest.raises(ParamError, match="unexpected keys vref_64"):
        params.parse(text_of(dict(good, vref_64=0.6)), "tt")


def test_other_corner_fails():
    with pytest.raises(ParamError, match="corner tt, expected ss"):
        params.read(CASE, "ss")


def test_unnamed_corner_fails():
    with pytest.raises(ParamError):
        params.read(CASE, None)
    with pytest.raises(ParamError):
        params.parse(CASE.read_text(), "")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamError, match="missing parameter file"):
        params.read(tmp_path / "none.param", "tt")


def test_truncated_file_fails():
    text = CASE.read_text()
    with pytest.raises(ParamError, match="truncated"):
        params.parse(text[:len(text) // 2], "tt")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1e999", "0.5V", "{vdd/2}"])
def test_non_finite_or_garbled_number_fails(value):
    text = CASE.read_text().replace(".param noise_rms      = 0.001", f".param noise_rms      = {value}")
    assert text != CASE.read_text()
    with pytest.raises(ParamError):
        params.parse(text, "tt")


def test_check_refuses_non_finite_values_given_directly(good):
    with pytest.raises(ParamError, match="not a finite number"):
        params.check(dict(good, aperture=math.nan))


@pytest.mark.parametrize("change, message", [
    ({"rx_phase_200": 65e-12}, "not unwrapped"),
    ({"rx_phase_255": 250e-12}, "spans"),
    ({"rx_spacing": 30e-12}, "rx_spacing"),
    ({"aperture_width": 0.0}, "aperture_width"),
    ({"pre_vref_3": 0.1}, "pre_vref must rise"),
    ({"pre_gain_2": -1.6}, "pre_gain"),
    ({"pre_clip": 0.0}, "pre_clip"),
    ({"pre_ac_f_5": 1.0}, "pre_ac_f"),
    ({"pre_ac_ph_0": math.pi}, "positive gain"),
    ({"term_r": 0.0}, "term_r"),
    ({"dac_lsb": -1.25e-3}, "dac_lsb"),
    ({"noise_rms": -1e-3}, "noise_rms"),
    ({"vref_30": 0.1}, "vref must rise"),
    ({"vref_tau": 0.0}, "vref_tau"),
    ({"drv_ohm_4": 0.0}, "drv_ohm"),
])
def test_garbled_tables_fail(good, change, message):
    with pytest.raises(ParamError, match=message):
        params.check(dict(good, **change))
