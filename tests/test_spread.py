# ------------------------------------------------------------------------------
# test_spread.py   L27 array, board factors, regression and result files
# ------------------------------------------------------------------------------
import itertools
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import sqrtm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spread  # noqa: E402
from model import params as model_params  # noqa: E402
from model.channel import Channel, line_zy, load  # noqa: E402
from model.link import Board, _channel_transfer  # noqa: E402
from model.params import UI  # noqa: E402
from model.report import figures  # noqa: E402

CASES = ROOT / "tests/cases"

# margin of bit 3 on the long channel of params_tt.param at the model's best codes,
# taken from the model before the board factors were added; another processor
# returns other last digits, so it is compared within a relative 1e-9
NOMINAL_MARGIN = 0.77021925427
MARGIN_TOLERANCE = 1e-9


# ------------------------------------------------------------------------------
# Array and samples
# ------------------------------------------------------------------------------

def test_array_has_three_levels_nine_times_each():
    array = spread.l27()
    assert array.shape == (27, 4)
    for column in array.T:
        values, counts = np.unique(column, return_counts=True)
        assert list(values) == [-1.0, 0.0, 1.0]
        assert list(counts) == [9, 9, 9]


def test_array_pairs_are_balanced():
    array = spread.l27()
    for first, second in itertools.combinations(range(4), 2):
        pairs = list(zip(array[:, first], array[:, second]))
        for levels in itertools.product((-1.0, 0.0, 1.0), repeat=2):
            assert pairs.count(levels) == 3


def test_no_interaction_of_two_factors_falls_on_a_third():
    from pyDOE3 import get_orthogonal_array
    full = np.asarray(get_orthogonal_array(spread.ARRAY_NAME))
    for first, second in itertools.combinations(spread.ARRAY_COLUMNS, 2):
        for weight in (1, 2):
            interaction = (full[:, first] + weight * full[:, second]) % 3
            for third in set(spread.ARRAY_COLUMNS) - {first, second}:
                relabelled = {(a, b) for a, b in zip(interaction, full[:, third])}
                assert len(relabelled) > 3


def test_board_scales_follow_ranges():
    scales = spread.board([1.0, -1.0, 0.0, -1.0])
    assert scales == Board(strip=1.15, package=0.8, term=1.0, drive=0.9)


@pytest.mark.parametrize("coded", [[0.0, 0.0, 0.0], [0.0, 0.0, np.nan, 0.0], [0.0, 0.0, 0.0, -10.0]])
def test_board_refuses_bad_rows(coded):
    with pytest.raises(spread.SpreadError):
        spread.board(coded)


def test_monte_carlo_is_fixed_and_spread_at_a_third():
    first, again = spread.monte_carlo(), spread.monte_carlo()
    assert np.array_equal(first, again)
    assert first.shape == (spread.MC_SAMPLES, 4)
    assert np.all(np.abs(first.std(axis=0, ddof=1) - 1 / 3) < 0.03)
    assert np.all(np.abs(first.mean(axis=0)) < 0.04)


# ------------------------------------------------------------------------------
# Board factors in the model
# ------------------------------------------------------------------------------

def lossless(params):
    quiet = dict(params)
    for key in ("strip_rdc", "strip_rs", "strip_tand"):
        quiet[key] = 0.0
    return quiet


def impedance(params, scale, f=7e9):
    """Characteristic impedance matrix Y^-1 sqrt(Y Z) of the stripline."""
    z, y = line_zy(f, params, "strip", scale)
    return np.linalg.inv(y[0]) @ sqrtm(y[0] @ z[0])


def test_stripline_impedance_follows_its_scale():
    params = lossless(load())
    nominal = impedance(params, 1.0)
    scaled = impedance(params, 1.15)
    assert 30.0 < nominal[1, 1].real < 70.0
    assert np.allclose(scaled, 1.15 * nominal, rtol=1e-9, atol=1e-9)


def test_scaled_stripline_raises_lossy_impedance():
    params = load()
    assert abs(impedance(params, 1.15)[1, 1]) > abs(impedance(params, 1.0)[1, 1])
    assert abs(impedance(params, 0.85)[1, 1]) < abs(impedance(params, 1.0)[1, 1])


def test_termination_and_drive_set_the_dc_divider():
    params = load()
    term_r, pad_c = 58.0, 1e-13
    series = (params["strip_rdc"] * params["strip_long_len"] + params["ball_r"]
              + params["pkg_rdc"] * params["pkg_len"])
    for term, drive in ((1.15, 0.9), (0.9, 1.15)):
        _, through, _ = _channel_transfer("long", term_r, pad_c, 64, 16, Board(term=term, drive=drive))
        load_r = term_r * term
        expected = load_r / (load_r + params["bench_drv_r"] * drive + series)
        assert through[0].real == pytest.approx(expected, rel=1e-9)


def test_board_reaches_the_channel():
    scales = Board(strip=1.1, package=0.85, term=1.05, drive=0.95)
    _, through, fext = _channel_transfer("short", 60.0, 1e-13, 64, 16, scales)
    p = load()
    channel = Channel("short", p, strip_scale=1.1, pkg_scale=0.85, drive_r=p["bench_drv_r"] * 0.95,
                      term_r=p["bench_term_r"] * 1.05, victim_term_r=60.0 * 1.05, victim_pad_c=1e-13)
    f = np.fft.rfftfreq(64 * 16, UI / 16)
    band = f <= 100e9
    expected = channel.transfer(f[band])
    assert np.allclose(through[band], expected[0], rtol=1e-12, atol=1e-15)
    assert np.allclose(fext[band], expected[1], rtol=1e-12, atol=1e-15)


def test_nominal_margin_is_unchanged():
    params = model_params.read(CASES / "params_tt.param", "tt")
    assert figures(params, "long")["margin_ui"] == pytest.approx(NOMINAL_MARGIN, rel=MARGIN_TOLERANCE)


def test_nominal_margin_tolerance_catches_a_factor_of_two_and_a_sign():
    for value in (0.770219254274492, 0.7702192542744957):
        assert value == pytest.approx(NOMINAL_MARGIN, rel=MARGIN_TOLERANCE)
    for value in (2 * NOMINAL_MARGIN, NOMINAL_MARGIN / 2, -NOMINAL_MARGIN):
        assert value != pytest.approx(NOMINAL_MARGIN, rel=MARGIN_TOLERANCE)


# ------------------------------------------------------------------------------
# Regression and statistics
# ------------------------------------------------------------------------------

def quadratic(coded):
    x = np.atleast_2d(coded)
    return 0.7 + 0.05 * x[:, 0] - 0.02 * x[:, 1] ** 2 + 0.01 * x[:, 2] - 0.03 * x[:, 3] + 0.004 * x[:, 3] ** 2


def test_regression_recovers_a_quadratic_exactly():
    array = spread.l27()
    coefficients = spread.fit(array, quadratic(array))
    points = np.random.default_rng(5).uniform(-1.5, 1.5, (50, 4))
    assert np.allclose(spread.predict(coefficients, points), quadratic(points), rtol=0, atol=1e-12)


def test_regression_refuses_too_few_runs():
    array = spread.l27()[:6]
    with pytest.raises(spread.SpreadError):
        spread.fit(array, quadratic(array))


def test_statistics_of_a_known_set():
    found = spread.statistics([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0])
    assert found["mean"] == pytest.approx(5.0)
    assert found["std"] == pytest.approx(np.sqrt(32 / 7))
    assert found["min"] == 2.0
    assert found["max"] == 9.0


@pytest.mark.parametrize("values", [[], [1.0], [1.0, np.nan]])
def test_statistics_refuse_short_or_bad_sets(values):
    with pytest.raises(spread.SpreadError):
        spread.statistics(values)


def test_effects_are_level_means():
    array = spread.l27()
    found = spread.effects(array, quadratic(array))
    assert found["strip"] == pytest.approx([0.7 - 0.05 - 0.02 * 2 / 3 - 0.03 * 0 + 0.004 * 2 / 3,
                                            0.7 - 0.02 * 2 / 3 + 0.004 * 2 / 3,
                                            0.7 + 0.05 - 0.02 * 2 / 3 + 0.004 * 2 / 3])


@pytest.mark.parametrize("first, second", [(0.4, 0.6), (0.6, 0.4)])
def test_worst_picks_the_smaller_in_either_order(first, second):
    assert spread.worst({"long": first, "short": second}) == (("long", first) if first < second
                                                               else ("short", second))


def test_worst_breaks_ties_by_key_and_refuses_nothing():
    assert spread.worst({3: 0.5, 1: 0.5}) == (1, 0.5)
    with pytest.raises(spread.SpreadError):
        spread.worst({})


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def result_row(run, coded):
    row = {"run": run}
    row.update(dict(zip(spread.CODED, coded)))
    row.update(dict(zip(spread.SCALES, spread.board(coded))))
    row.update({"margin_ui": 0.7, "margin_channel": "long", "margin_long_ui": 0.7, "margin_long_bit": 3,
                "margin_short_ui": 0.8, "margin_short_bit": 1, "height_mv": 230.0, "height_channel": "long",
                "height_long_mv": 230.0, "height_long_bit": 6, "height_short_mv": 330.0, "height_short_bit": 0})
    return row


def test_results_file_round_trip(tmp_path):
    array = spread.l27()
    path = tmp_path / "l27.csv"
    spread.write_csv(path, [result_row(k + 1, row) for k, row in enumerate(array)])
    rows = spread.read_csv(path, array)
    assert len(rows) == 27
    assert rows[4]["margin_ui"] == 0.7
    assert np.array_equal(spread.coded_of(rows), array)


def test_results_file_must_match_its_runs(tmp_path):
    array = spread.l27()
    path = tmp_path / "l27.csv"
    spread.write_csv(path, [result_row(k + 1, row) for k, row in enumerate(array)])
    with pytest.raises(spread.SpreadError):
        spread.read_csv(path, array[::-1])


@pytest.mark.parametrize("garble", ["number", "short", "header", "channel", "empty"])
def test_garbled_results_file_fails(tmp_path, garble):
    path = tmp_path / "mc.csv"
    spread.write_csv(path, [result_row(1, [0.0] * 4), result_row(2, [0.1] * 4)])
    lines = path.read_text().splitlines()
    if garble == "number":
        lines[1] = lines[1].replace("0.7,", "0.7x,", 1)
    elif garble == "short":
        lines[2] = lines[2].rsplit(",", 2)[0]
    elif garble == "header":
        lines[0] = lines[0].replace("margin_ui", "margin")
    elif garble == "channel":
        lines[1] = lines[1].replace("long", "lung", 1)
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spread.SpreadError):
        spread.read_csv(path)


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(spread.SpreadError):
        spread.read_csv(tmp_path / "none.csv")


def test_missing_params_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spread, "PARAMS", tmp_path)
    with pytest.raises(spread.SpreadError):
        spread.load_params("tt", 1)


def test_garbled_params_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spread, "PARAMS", tmp_path)
    text = (CASES / "params_tt.param").read_text().replace(".param noise_rms", ".param noise_rns")
    spread.params_path("tt", 1).write_text(text)
    with pytest.raises(model_params.ParamError):
        spread.load_params("tt", 1)


def test_case_names_round_trip():
    assert spread.split_case(spread.case_name("ss", 2)) == ("ss", 2)
    with pytest.raises(spread.SpreadError):
        spread.split_case("tt_wire3")


# ------------------------------------------------------------------------------
# Eye height and the cocotb front end
# ------------------------------------------------------------------------------

class StubReceiver:
    def vref(self, code):
        return 0.01 * code

    def slicer_input(self, x, level):
        return 2.0 * (np.asarray(x) - level)


class StubByte:
    """One parity of samples set by hand, read back at the trained instant."""

    receiver = StubReceiver()

    def __init__(self, x, bits, previous, dfe_en):
        self.x = np.array(x)
        self.bits = np.array(bits)
        self.previous = np.array(previous)
        self.dfe_en = dfe_en

    def check_codes(self, codes):
        return codes["phase"], codes["vref"], codes["dac"], self.dfe_en

    def rows(self, bit, delay):
        return {"even": (np.arange(len(self.x)), self.bits, self.previous)}

    def pad_side_grid(self, bit, t, shifts):
        assert list(shifts) == [0.0]
        return self.x[np.asarray(t)][:, None]


def stub_height(rows, dfe_en, vref=0):
    byte = StubByte(*rows["even"], dfe_en)
    return spread.eye_height(byte, 0, {"phase": 0, "vref": vref, "dac": {}})


def test_eye_height_without_dfe_is_the_gap_between_ones_and_zeros():
    rows = {"even": ([0.10, 0.12, -0.05, -0.02], [1, 1, 0, 0], [0, 1, 1, 0])}
    assert stub_height(rows, dfe_en=0) == pytest.approx(2.0 * 0.12)
    assert stub_height(rows, dfe_en=0, vref=3) == pytest.approx(2.0 * 0.12)


def test_eye_height_with_dfe_takes_each_branch_apart():
    # previous 0: ones 0.10, zeros -0.05; previous 1: ones 0.12, zeros 0.08
    rows = {"even": ([0.10, 0.12, -0.05, 0.08], [1, 1, 0, 0], [0, 1, 0, 1])}
    assert stub_height(rows, dfe_en=1) == pytest.approx(2.0 * 0.04)
    assert stub_height(rows, dfe_en=0) == pytest.approx(2.0 * 0.02)


def test_eye_height_of_a_closed_eye_is_negative():
    rows = {"even": ([0.01, 0.12, 0.03, -0.02], [1, 1, 0, 0], [0, 1, 1, 0])}
    assert stub_height(rows, dfe_en=0) == pytest.approx(-2.0 * 0.02)


def test_eye_height_refuses_a_branch_without_zeros():
    rows = {"even": ([0.10, 0.12, -0.05, -0.02], [1, 1, 0, 0], [1, 1, 0, 0])}
    with pytest.raises(spread.SpreadError):
        stub_height(rows, dfe_en=1)


def test_board_front_end_takes_its_scales(monkeypatch):
    params = model_params.read(CASES / "params_tt.param", "tt")
    monkeypatch.setenv("SPREAD_BOARD", "1.15,0.8,1.0,0.9")
    front = spread.BoardFrontEnd(params, "short")
    nominal = spread.FrontEnd(params, "short")
    assert front.byte.decision.victim.dc != nominal.byte.decision.victim.dc
    assert front.best_key[-1] == (1.15, 0.8, 1.0, 0.9)


@pytest.mark.parametrize("text", ["", "1,1,1", "1,1,1,x", "1,1,1,1,1"])
def test_board_front_end_refuses_bad_scales(monkeypatch, text):
    params = model_params.read(CASES / "params_tt.param", "tt")
    monkeypatch.setenv("SPREAD_BOARD", text)
    with pytest.raises(spread.SpreadError):
        spread.BoardFrontEnd(params, "short")
