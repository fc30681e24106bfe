# ------------------------------------------------------------------------------
# test_logic_inputs.py   nominal parameters and stand-in front end of the bench
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path[:0] = [str(CASES), str(ROOT / "benches"), str(ROOT)]

import logic_checks as lc  # noqa: E402
import nominal_params  # noqa: E402
from frontend_standin import FrontEnd  # noqa: E402
from model.spice_params import format_params, read_params  # noqa: E402

CODE = 1 / (7e9 * 256)


@pytest.fixture(scope="module")
def params():
    return read_params(CASES / "nominal_tt.param", corner="tt")


def test_committed_parameters_match_their_generator():
    assert (CASES / "nominal_tt.param").read_text() == \
        format_params(nominal_params.nominal(), "tt", nominal_params.TITLE)


def test_parameters_hold_every_key_of_the_set(params):
    for key in ("vdd", "vddq", "temp", "rx_spacing", "aperture", "aperture_width", "pre_clip",
                "term_r", "pad_c", "dac_lsb", "noise_rms", "vref_tau", "zq_offset"):
        assert key in params
    for prefix, count in (("rx_phase_", 256), ("pre_vref_", 8), ("pre_gain_", 8),
                          ("pre_ac_f_", 41), ("pre_ac_mag_", 41), ("pre_ac_ph_", 41),
                          ("vref_", 64), ("zq_v_", 64), ("drv_ohm_", 64)):
        assert all(f"{prefix}{n}" in params for n in range(count))
    assert params["vref_27"] == pytest.approx(0.70 * 0.70)
    assert params["vref_1"] - params["vref_0"] == pytest.approx(0.35 / 63 * 0.70)


def test_wrong_corner_is_refused():
    with pytest.raises(ValueError):
        read_params(CASES / "nominal_tt.param", corner="ss")


def window(front, bit, code):
    front.apply(0.0, bit, phase=code % 256, vref=front.best(bit)["vref"],
                dac={s: front.best(bit)["trims"][s] for s in ("eh", "el", "oh", "ol")},
                dfe_en=0, cal=0, sel_force=0, sel=0)
    bits = []
    for _ in range(20):
        bits += front.next_word(bit)[1]
    return lc.window_passes(bits[-134:])


def test_stand_in_eye_passes_at_its_centre_and_fails_half_a_ui_away(params):
    front = FrontEnd(params, "short", jitter_rms=0.0)
    centre = front.best(0)["phase"]
    for code in range(0, centre + 1, 16):
        front.apply(0.0, 0, phase=code % 256, vref=27, dac={"eh": 0, "el": 0, "oh": 0, "ol": 0},
                    dfe_en=0, cal=0, sel_force=0, sel=0)
    assert window(front, 0, centre)
    for code in range(centre, centre + 65, 16):
        front.apply(0.0, 0, phase=code % 256, vref=27, dac={"eh": 0, "el": 0, "oh": 0, "ol": 0},
                    dfe_en=0, cal=0, sel_force=0, sel=0)
    assert not window(front, 0, centre + 64)


def test_stand_in_loads_come_every_four_ck_cycles(params):
    front = FrontEnd(params, "long")
    times = [front.next_word(1)[0] for _ in range(5)]
    steps = {round((b - a) / CODE) for a, b in zip(times, times[1:])}
    assert steps == {1024}


def test_stand_in_zq_follows_the_swap_and_faults(params):
    front = FrontEnd(params, "long")
    best = front.best(0)["zq"]
    assert front.zq_decision(0, best - 3, 0) == 1 and front.zq_decision(0, best + 3, 0) == 0
    assert front.zq_decision(0, best - 3, 1) == 0 and front.zq_decision(0, best + 3, 1) == 1
    stuck = FrontEnd(params, "long", faults=[("zq_stuck", 1)])
    assert {stuck.zq_decision(0, c, s) for c in (0, 63) for s in (0, 1)} == {1}


@pytest.mark.parametrize("fault", [("dead_bit", 0, 2), ("nokit",), ("late_bit", 1)])
def test_stand_in_refuses_a_garbled_fault(params, fault):
    with pytest.raises(ValueError):
        FrontEnd(params, "long", faults=[fault])


def test_bench_refuses_a_front_end_it_cannot_import():
    run = subprocess.run([sys.executable, str(ROOT / "benches/logic_bench.py"),
                          "--frontend", "nosuchmodule:FrontEnd", "--cases", "zq_short"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "cannot be imported" in run.stderr
    assert "failures =" not in run.stdout
    assert "reset_unknowns = 0" in run.stdout


def test_bench_refuses_an_unknown_case():
    run = subprocess.run([sys.executable, str(ROOT / "benches/logic_bench.py"),
                          "--frontend", "frontend_standin:FrontEnd", "--cases", "nosuchcase"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no case nosuchcase" in run.stderr

