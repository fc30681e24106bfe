# ------------------------------------------------------------------------------
# test_spice_params.py   strict .param reader
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.spice_params import (ParamError, format_params, parse_params,  # noqa: E402
                                read_params, spice_number, write_params)

GOOD = """* ----------------------------------------------------------------------------
* slicer_tt.param   slicer path parameters
* ----------------------------------------------------------------------------
* corner: tt
.param offset    = -3.5m     $ volts
.param cload     = 250f
.param gain      = 1.8
.param fmax      = 1meg
* end
"""


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("250f", 250e-15), ("1M", 1e-3), ("1m", 1e-3), ("1meg", 1e6), ("1MEG", 1e6),
    ("3.3k", 3.3e3), ("-2.5e-3", -2.5e-3), ("2g", 2e9), ("1t", 1e12), ("10u", 10e-6),
    ("5n", 5e-9), ("7p", 7e-12), (".5", 0.5), ("+4", 4.0), ("1e3k", 1e6),
])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["250fF", "1mil", "abc", "{a*2}", "1..2", "", "1e", "k"])
def test_unknown_number_token_raises(text):
    with pytest.raises(ParamError):
        spice_number(text)


@pytest.mark.parametrize("text", ["nan", "NaN", "inf", "-inf", "1e999"])
def test_nan_and_infinity_raise(text):
    with pytest.raises(ParamError):
        spice_number(text)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_good_file():
    values = parse_params(GOOD, corner="tt", keys=["offset", "cload", "gain", "fmax"])
    assert values == pytest.approx({"offset": -3.5e-3, "cload": 250e-15, "gain": 1.8,
                                    "fmax": 1e6})


def test_unknown_line_raises():
    text = GOOD.replace(".param gain      = 1.8", "R1 a b 1k")
    with pytest.raises(ParamError, match="unknown token"):
        parse_params(text, corner="tt")


def test_two_params_on_one_line_raise():
    text = GOOD.replace(".param gain      = 1.8", ".param gain=1.8 other=2")
    with pytest.raises(ParamError, match="unknown token"):
        parse_params(text, corner="tt")


def test_nan_value_raises():
    with pytest.raises(ParamError, match="finite|number"):
        parse_params(GOOD.replace("= 1.8", "= nan"), corner="tt")


def test_missing_key_raises():
    with pytest.raises(ParamError, match="missing keys gain2"):
        parse_params(GOOD, corner="tt", keys=["offset", "cload", "gain", "fmax", "gain2"])


def test_unexpected_key_raises():
    with pytest.raises(ParamError, match="unexpected keys fmax"):
        parse_params(GOOD, corner="tt", keys=["offset", "cload", "gain"])


@pytest.mark.parametrize("line", [".param gain = 2", ".param GAIN = 1.8"])
def test_duplicate_key_raises(line):
    text = GOOD.replace("* end", line + "\n* end")
    with pytest.raises(ParamError, match="duplicate key gain"):
        parse_params(text, corner="tt")


@pytest.mark.parametrize("cut", [-1, -7, -40, len(GOOD) // 2])
def test_truncated_file_raises(cut):
    with pytest.raises(ParamError, match="truncated"):
        parse_params(GOOD[:cut], corner="tt")


def test_other_corner_raises():
    with pytest.raises(ParamError, match="stamped for corner tt, expected ss"):
        parse_params(GOOD, corner="ss")


def test_corner_free_file_refused_where_a_corner_is_expected():
    with pytest.raises(ParamError, match="stamped for corner none"):
        parse_params(GOOD.replace("corner: tt", "corner: none"), corner="tt")


def test_corner_file_refused_where_none_is_expected():
    with pytest.raises(ParamError, match="expected none"):
        parse_params(GOOD, corner=None)


@pytest.mark.parametrize("stamps", ["", "* corner: tt\n* corner: tt\n"])
def test_missing_or_repeated_stamp_raises(stamps):
    text = GOOD.replace("* corner: tt\n", stamps)
    with pytest.raises(ParamError, match="stamp"):
        parse_params(text, corner="tt")


def test_missing_file_raises(tmp_path):
    with pytest.raises(ParamError, match="missing"):
        read_params(tmp_path / "absent.param")


def test_write_then_read(tmp_path):
    values = {"offset_even_hi": -2.25e-3, "tau": 4.1e-12, "gain": 1.75}
    path = tmp_path / "model_ss.param"
    write_params(path, values, "ss", "model_ss.param   model parameters at ss")
    assert read_params(path, keys=values, corner="ss") == pytest.approx(values, rel=1e-9)
    with pytest.raises(ParamError):
        read_params(path, corner="tt")


def test_writer_refuses_nan():
    with pytest.raises(ParamError):
        format_params({"gain": math.nan}, "tt", "x")


def test_channel_files_read_corner_free():
    from model.channel import load
    params = load()
    assert params["bench_pad_c"] == pytest.approx(250e-15)
    assert params["bench_drv_r"] == 40 and params["bench_term_r"] == 60
    assert params["bench_zq_r"] == 240
