# ------------------------------------------------------------------------------
# test_channel.py   telegrapher model and channel check measures
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from channel_check import judge, loss_at, pulse_error, s21_error  # noqa: E402
from model.channel import Channel, line_chain, line_zy, load  # noqa: E402

UI = 71.43e-12
EDGE = 20e-12


@pytest.fixture(scope="module")
def params():
    return load()


# ------------------------------------------------------------------------------
# Line and channel
# ------------------------------------------------------------------------------

def test_lossless_line_chain_matches_telegrapher(params):
    p = dict(params, strip_rdc=0.0, strip_rs=0.0, strip_tand=0.0, strip_lm=0.0, strip_cm=0.0)
    f, length = np.array([1e9, 7e9]), 0.05
    t = line_chain(*line_zy(f, p, "strip"), length)
    z0 = np.sqrt(p["strip_l"] / p["strip_cg"])
    beta = 2 * np.pi * f * np.sqrt(p["strip_l"] * p["strip_cg"])
    assert np.allclose(t[:, 1, 1], np.cos(beta * length), atol=1e-9)
    assert np.allclose(t[:, 1, 4], -1j * z0 * np.sin(beta * length), atol=1e-6)
    assert np.allclose(t[:, 4, 1], -1j * np.sin(beta * length) / z0, atol=1e-9)
    assert np.allclose(t[:, 0, 1], 0, atol=1e-12)


def test_dc_gain_is_the_resistive_divider(params):
    for name in ("long", "short"):
        series = (params["strip_rdc"] * params[f"strip_{name}_len"]
                  + params["pkg_rdc"] * params["pkg_len"] + params["ball_r"])
        expected = 60 / (40 + series + 60)
        assert abs(Channel(name, params).through([0.0])[0]) == pytest.approx(expected, rel=1e-9)


def test_model_meets_its_loss_targets(params):
    assert Channel("long", params).loss_db() == pytest.approx(9.0, abs=0.3)
    assert Channel("short", params).loss_db() == pytest.approx(3.0, abs=0.3)


def test_loss_grows_with_length(params):
    p = dict(params, strip_short_len=2 * params["strip_short_len"])
    assert Channel("short", p).loss_db() > Channel("short", params).loss_db() + 1.0


def test_no_coupling_no_crosstalk(params):
    p = dict(params, strip_lm=0.0, strip_cm=0.0, pkg_lm=0.0, pkg_cm=0.0)
    f = np.array([1e9, 7e9, 14e9])
    channel = Channel("long", p)
    assert np.max(np.abs(channel.fext(f))) < 1e-12
    assert np.max(np.abs(channel.next(f))) < 1e-12
    assert np.min(np.abs(Channel("long", params).fext(f))) > 1e-4


def test_pulse_area_delay_and_no_precursor(params):
    channel = Channel("short", params)
    t, v = channel.pulse(UI, EDGE, start=50e-12)
    dt = t[1] - t[0]
    dc = abs(channel.through([0.0])[0])
    assert np.sum(v) * dt == pytest.approx(dc * UI, rel=0.02)
    delay = (params["strip_short_len"] * np.sqrt(params["strip_l"] * params["strip_cg"])
             + params["pkg_len"] * np.sqrt(params["pkg_l"] * params["pkg_cg"]))
    peak_time = t[np.argmax(v)]
    assert 50e-12 + delay < peak_time < 50e-12 + delay + 2 * UI
    assert np.max(np.abs(v[t < 50e-12 + 0.8 * delay])) < 0.02 * np.max(v)


def test_unknown_channel_raises(params):
    with pytest.raises(ValueError):
        Channel("medium", params)


# ------------------------------------------------------------------------------
# Check measures
# ------------------------------------------------------------------------------

def test_loss_at_known_answer():
    f = np.array([1e3, 3.5e9, 7e9])
    assert loss_at(f, np.array([0.6, 0.5, 0.3])) == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert loss_at(f, np.array([0.3, 0.5, 0.6])) == pytest.approx(-20 * np.log10(2), abs=1e-9)


@pytest.mark.parametrize("f, h", [
    (np.array([1e9, 7e9]), np.array([0.6, 0.3])),
    (np.array([1e3, 6e9]), np.array([0.6, 0.3])),
    (np.array([1e3, 7e9]), np.array([0.6, np.nan])),
    (np.array([1e3, 7e9]), np.array([0.0, 0.3])),
    (np.array([1e3]), np.array([0.6])),
    (np.array([1e3, 7e9, 8e9]), np.array([0.6, 0.3])),
])
def test_loss_at_garbled_raises(f, h):
    with pytest.raises(ValueError):
        loss_at(f, h)


def test_s21_error_takes_the_worst_in_either_order():
    model = np.array([0.6, 0.5, 0.3])
    first = np.array([0.6, 0.47, 0.3])
    second = np.array([0.6, 0.5, 0.36])
    assert s21_error(first, model, 0.6) == pytest.approx(0.05)
    assert s21_error(second, model, 0.6) == pytest.approx(0.10)
    assert s21_error(model, second, 0.6) == pytest.approx(0.10)
    assert s21_error(model * np.exp(1j), model, 0.6) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("ladder, model, reference", [
    (np.array([0.5, np.inf]), np.array([0.5, 0.4]), 0.6),
    (np.array([0.5]), np.array([0.5, 0.4]), 0.6),
    (np.array([]), np.array([]), 0.6),
    (np.array([0.5]), np.array([0.5]), 0.0),
])
def test_s21_error_garbled_raises(ladder, model, reference):
    with pytest.raises(ValueError):
        s21_error(ladder, model, reference)


def test_pulse_error_known_answer_and_late_edge():
    t_model = np.linspace(0, 2e-9, 2001)
    v_model = np.exp(-((t_model - 1e-9) / 50e-12) ** 2)
    t = np.linspace(0, 1.5e-9, 1501)
    assert pulse_error(t, np.interp(t, t_model, v_model), t_model, v_model) < 1e-12
    assert pulse_error(t, 0.9 * np.interp(t, t_model, v_model), t_model, v_model) == \
        pytest.approx(0.1, rel=1e-6)
    late = np.interp(t - 50e-12, t_model, v_model)
    assert pulse_error(t, late, t_model, v_model) > 0.5


@pytest.mark.parametrize("case", ["short_model", "nan", "negative", "length"])
def test_pulse_error_garbled_raises(case):
    t_model = np.linspace(0, 2e-9, 201)
    v_model = np.exp(-((t_model - 1e-9) / 50e-12) ** 2)
    t, v = t_model.copy(), v_model.copy()
    if case == "short_model":
        t = np.linspace(0, 3e-9, 201)
    elif case == "nan":
        v[5] = np.nan
    elif case == "negative":
        v_model = -v_model
    else:
        v = v[:-1]
    with pytest.raises(ValueError):
        pulse_error(t, v, t_model, v_model)


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

GOOD_FIGURES = {
    "loss_long_db": 9.06, "loss_short_db": 3.09,
    "model_loss_long_db": 8.98, "model_loss_short_db": 2.99,
    "loss_long_db_tt": 9.06, "loss_long_db_ss": 9.06, "loss_long_db_ff": 9.06,
    "loss_short_db_tt": 3.09, "loss_short_db_ss": 3.09, "loss_short_db_ff": 3.09,
    "worst_s21_error": 0.042, "worst_pulse_error": 0.047,
}


def test_judge_passes_good_figures():
    assert judge(GOOD_FIGURES) == []


@pytest.mark.parametrize("key, value, words", [
    ("loss_long_db", 9.35, "loss of long"),
    ("model_loss_short_db", 2.65, "model_loss of short"),
    ("loss_short_db_ss", 3.20, "moves"),
    ("loss_long_db_tt", 9.00, "moves"),
    ("worst_s21_error", 0.06, "S21"),
    ("worst_pulse_error", 0.07, "pulse"),
])
def test_judge_flags_each_miss(key, value, words):
    failures = judge(dict(GOOD_FIGURES, **{key: value}))
    assert len(failures) == 1 and words in failures[0]


@pytest.mark.parametrize("key, value", [("worst_s21_error", None), ("loss_long_db_ff", np.nan)])
def test_judge_refuses_missing_or_nan(key, value):
    figures = dict(GOOD_FIGURES)
    if value is None:
        del figures[key]
    else:
        figures[key] = value
    with pytest.raises(ValueError):
        judge(figures)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_netlists_use_every_channel_parameter_and_no_unknown_one(params):
    import re
    text = "\n".join(p.read_text() for p in sorted((ROOT / "channel").glob("*.sp")))
    used = set()
    for expression in re.findall(r"\{([^}]*)\}", text):
        used.update(w.lower() for w in re.findall(r"(?<![\w.])[A-Za-z_]\w*", expression))
    local = {w.lower() for w in re.findall(r"^\.param\s+(\w+)", text, re.M)}
    for header in re.findall(r"^\.subckt\s+\S+(.*)$", text, re.M):
        local.update(w.lower() for w in re.findall(r"(\w+)=", header))
    functions = {"sqrt"}
    globals_ = {"vdd"}
    unknown = used - set(params) - local - functions - globals_
    assert not unknown, f"undefined in channel netlists: {sorted(unknown)}"
    assert set(params) - used == set(), f"unused: {sorted(set(params) - used)}"


# ------------------------------------------------------------------------------
# Victim load and one-pass transfer
# ------------------------------------------------------------------------------

def test_victim_load_sets_its_dc_gain_alone(params):
    series = (params["strip_rdc"] * params["strip_long_len"]
              + params["pkg_rdc"] * params["pkg_len"] + params["ball_r"])
    channel = Channel("long", params, victim_term_r=50.0, victim_pad_c=400e-15)
    assert abs(channel.through([0.0])[0]) == pytest.approx(50 / (40 + series + 50), rel=1e-9)
    nominal = Channel("long", params)
    assert abs(nominal.through([0.0])[0]) == pytest.approx(60 / (40 + series + 60), rel=1e-9)
    # a larger pad capacitance costs more at 7 GHz
    assert channel.loss_db() > nominal.loss_db() + 0.2


def test_transfer_matches_through_and_fext(params):
    channel = Channel("short", params, victim_term_r=55.0)
    f = np.array([0.0, 1e9, 7e9, 21e9])
    through, fext = channel.transfer(f)
    assert np.allclose(through, channel.through(f), rtol=1e-12, atol=1e-15)
    assert np.allclose(fext, channel.fext(f), rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("option", ["drive_r", "term_r", "victim_term_r"])
def test_non_positive_resistance_raises(params, option):
    with pytest.raises(ValueError):
        Channel("long", params, **{option: 0.0})
