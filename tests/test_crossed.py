# ------------------------------------------------------------------------------
# test_crossed.py   crossing arguments, console rows and deck headers
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossed  # noqa: E402

MET = ("row zq_driver, met on the schematic: 40.1456 ohm (at least 36, at most 44) "
       "at ss cfac=1.15 rfac=1.15 temp=0.0 vdd=0.665 vddq=0.665")
MISSED = ("row slicer_resolve, missed on the schematic: 53.2 ps (at most 50) "
          "at ss cfac=0.85 rfac=0.85 temp=100.0 vdd=0.665 vddq=0.665")
NOT_MEASURED = "row dfe_modes, not measured: 1 of 1 runs gave no value: at ss, the bench failed"

HEADER = """* ss cfac=1.15 rfac=1.15 temp=0.0 vdd=0.665 vddq=0.665
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 0.0
.param vdd=0.665
.param vddq=0.665
.param rfac=1.15
.param cfac=1.15
.param wire=1
"""


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_every_crossing_as_arguments():
    expected = {
        "slow_cold":          ["ss", "0", "0.665", "0.665", "1.15", "1.15"],
        "fast_hot_low":       ["ff", "100", "0.665", "0.665", "0.85", "0.85"],
        "slow_passives_low":  ["ss", "100", "0.665", "0.665", "0.85", "0.85"],
        "fast_passives_high": ["ff", "0", "0.735", "0.735", "1.15", "1.15"],
    }
    assert set(crossed.CROSSINGS) == set(expected)
    for crossing, (process, temp, vdd, vddq, rfac, cfac) in expected.items():
        assert crossed.at_arguments(crossing) == [
            "--corner", process, "--at", f"temp={temp}", "--at", f"vdd={vdd}", "--at", f"vddq={vddq}",
            "--at", f"rfac={rfac}", "--at", f"cfac={cfac}"]


def test_command_names_bench_and_own_folder():
    command = crossed.sim_command("fast_hot_low", "dfe")
    assert command[:4] == ["signoff", "sim", "signoff/dq.toml", "dfe"]
    assert command[command.index("--out") + 1] == "build/crossed/fast_hot_low/dfe"


# ------------------------------------------------------------------------------
# Console rows
# ------------------------------------------------------------------------------

def test_met_line_gives_figure_and_status():
    rows = crossed.parse_console("zq ss: driver_ohm=40.1456, zq_code=37\n" + MET + "\nNot a sign-off.\n")
    assert rows == [("zq_driver", "met", pytest.approx(40.1456), "ohm", "at least 36, at most 44")]


def test_missed_and_unmeasured_lines():
    rows = crossed.parse_console(MISSED + "\n" + NOT_MEASURED + "\n")
    assert rows[0] == ("slicer_resolve", "missed", pytest.approx(53.2), "ps", "at most 50")
    assert rows[1][:3] == ("dfe_modes", "not measured", None)
    assert "bench failed" in rows[1][4]


def test_negative_figure_keeps_its_sign():
    line = MET.replace("40.1456", "-4.1e-3")
    assert crossed.parse_console(line)[0][2] == pytest.approx(-0.0041)


@pytest.mark.parametrize("text", [
    "",
    "zq ss: driver_ohm=40.1456\nNot a sign-off.\n",
    "row zq_driver met 40\n",
    "row zq_driver, met on the schematic: forty ohm (at least 36) at ss\n",
])
def test_garbled_console_fails(text):
    with pytest.raises(crossed.CrossedError):
        crossed.parse_console(text)


def test_missing_console_fails(tmp_path):
    with pytest.raises(crossed.CrossedError):
        crossed.read_console(tmp_path / "console.log")


# ------------------------------------------------------------------------------
# Header check
# ------------------------------------------------------------------------------

def test_header_of_the_crossing_passes():
    assert crossed.header_mismatch("slow_cold", HEADER) == ""


def test_header_of_another_crossing_is_named():
    wrong = crossed.header_mismatch("fast_hot_low", HEADER)
    for part in ("process ss for ff", "temp 0.0 for 100", "rfac 1.15 for 0.85", "cfac 1.15 for 0.85"):
        assert part in wrong
    assert "vdd " not in wrong


def test_header_without_a_parameter_fails():
    text = HEADER.replace(".param vddq=0.665\n", "")
    assert crossed.header_mismatch("slow_cold", text) == "vddq None for 0.665"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def write_run(folder, console, outcome="exit 0", arrived="yes"):
    folder.mkdir(parents=True)
    (folder / "command.txt").write_text("signoff sim\n")
    if console is not None:
        (folder / "console.log").write_text(console)
    (folder / "status.txt").write_text(f"outcome = {outcome}\narrived = {arrived}\ntree = abc1234\n")


def test_crash_and_timeout_never_pass(tmp_path):
    write_run(tmp_path / "slow_cold/zq", MET + "\n", outcome="exit 1")
    write_run(tmp_path / "fast_hot_low/zq", None, outcome="timed out after 3600 s")
    write_run(tmp_path / "slow_passives_low/zq", "Traceback (most recent call last):\n", outcome="exit 1")
    write_run(tmp_path / "fast_passives_high/zq", MET + "\n", arrived="temp 25.0 for 0")
    lines = crossed.write_readme(tmp_path)
    assert len(lines) == 4
    assert all(line[5] != "met" for line in lines)
    assert "timed out" in lines[1][5]
    assert "not applied" in lines[3][5]
    readme = (tmp_path / "README.md").read_text()
    assert "commit abc1234" in readme and "| slow_cold | zq | zq_driver | 40.15 ohm |" in readme


def test_clean_run_is_met(tmp_path):
    write_run(tmp_path / "slow_cold/zq", MET + "\n" + MISSED + "\n", outcome="exit 1")
    lines = crossed.write_readme(tmp_path)
    assert [line[5] for line in lines] == ["met", "missed"]


def test_missing_status_fails(tmp_path):
    folder = tmp_path / "slow_cold/zq"
    folder.mkdir(parents=True)
    (folder / "command.txt").write_text("signoff sim\n")
    (folder / "console.log").write_text(MET + "\n")
    with pytest.raises(crossed.CrossedError):
        crossed.write_readme(tmp_path)


# ------------------------------------------------------------------------------
# Preamp probe
# ------------------------------------------------------------------------------

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "runs/crossed/preamp_probe"))

import numpy as np  # noqa: E402

import probe  # noqa: E402
from spice import SimulationError  # noqa: E402

PROBE_LOG = "supply_ua = 622.0\ndrop_mv = 133.4\nend_of_run\n"


def write_probe_tables(folder, first, total, peak_ghz=4.0, peak=1.1):
    sweep = np.linspace(0.46, 0.47, 21)
    rows = np.column_stack([sweep, first * (sweep - 0.465), total * (sweep - 0.465)])
    np.savetxt(folder / "dc.txt", rows, header="v-sweep v(xpre.o1p)-v(xpre.o1n) v(outp)-v(outn)", comments="")
    frequency = np.logspace(8, 11, 121)
    response = abs(total) * (1 + (peak - 1) * np.exp(-np.log(frequency / (peak_ghz * 1e9)) ** 2 / 0.1))
    np.savetxt(folder / "ac.txt", np.column_stack([frequency, response]), header="frequency response", comments="")


def test_probe_stage_gains(tmp_path):
    write_probe_tables(tmp_path, 2.0, 1.8)
    first, second, total, peak, where, drop, supply = probe.figures(PROBE_LOG, tmp_path)
    assert (first, second, total) == (pytest.approx(2.0), pytest.approx(0.9), pytest.approx(1.8))
    assert peak == pytest.approx(1.98, rel=0.01) and where == pytest.approx(4.0, rel=0.05)
    assert (drop, supply) == (pytest.approx(133.4), pytest.approx(622.0))


def test_probe_keeps_an_inverting_stage(tmp_path):
    write_probe_tables(tmp_path, 2.0, -1.0)
    first, second, total = probe.figures(PROBE_LOG, tmp_path)[:3]
    assert second == pytest.approx(-0.5) and total == pytest.approx(-1.0)


def test_probe_missing_table_fails(tmp_path):
    write_probe_tables(tmp_path, 2.0, 1.8)
    (tmp_path / "ac.txt").unlink()
    with pytest.raises(SimulationError):
        probe.figures(PROBE_LOG, tmp_path)


def test_probe_missing_value_fails(tmp_path):
    write_probe_tables(tmp_path, 2.0, 1.8)
    with pytest.raises(SimulationError):
        probe.figures("supply_ua = 622.0\n", tmp_path)
