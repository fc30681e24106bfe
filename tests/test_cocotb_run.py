# ------------------------------------------------------------------------------
# test_cocotb_run.py   builds of the logic bench in Icarus and Verilator
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tests/cases"), str(ROOT)]

import cocotb_run  # noqa: E402
import logic_bench  # noqa: E402
import reset_test  # noqa: E402
from spice import SimulationError  # noqa: E402

STOCK_VERILATE = ["/usr/local/bin/verilator", "-cc", "--exe", "-Mdir", "/w/sim_verilator",
                  "--top-module", "logic_top", "--vpi", "--public-flat-rw", "--prefix", "Vtop",
                  "-o", "logic_top", "--timing", "--timescale", "1ps/1fs", "top.sv"]
STOCK_MAKE = ["make", "-j", "4", "-C", "/w/sim_verilator", "-f", "Vtop.mk", "VM_TRACE=0"]

# ------------------------------------------------------------------------------
# Verilator commands
# ------------------------------------------------------------------------------

def test_verilator_command_keeps_every_argument_but_the_flat_access():
    command = cocotb_run.verilator_command(STOCK_VERILATE)
    assert "--public-flat-rw" not in command
    assert command == [arg for arg in STOCK_VERILATE if arg != "--public-flat-rw"]


@pytest.mark.parametrize("command", [
    [], ["iverilog", "-g2012", "top.sv"], [arg for arg in STOCK_VERILATE if arg != "--vpi"],
    [*STOCK_VERILATE, "--trace"], [*STOCK_VERILATE, "--trace-fst"],
])
def test_unexpected_verilator_command_is_refused(command):
    with pytest.raises(SimulationError):
        cocotb_run.verilator_command(command)


def test_compile_takes_two_jobs_and_one_model_file():
    assert cocotb_run.compile_command(STOCK_MAKE) == [
        "make", "-j", "2", "-C", "/w/sim_verilator", "-f", "Vtop.mk", "VM_TRACE=0", "VM_PARALLEL_BUILDS=0"]


@pytest.mark.parametrize("command", [
    [], ["make"], ["ninja", "-j", "4"], ["make", "-C", "/w", "-f", "Vtop.mk", "VM_TRACE=0"],
    ["make", "-j", "four", "VM_TRACE=0"], ["make", "-j", "4", "-f", "Vtop.mk", "VM_TRACE=1"],
])
def test_unexpected_compile_command_is_refused(command):
    with pytest.raises(SimulationError):
        cocotb_run.compile_command(command)


def test_verilator_build_as_cocotb_runs_it(tmp_path, monkeypatch):
    pytest.importorskip("cocotb_tools.runner")
    issued = []
    runner = cocotb_run.verilator_runner()
    monkeypatch.setattr(cocotb_run, "verilator_runner", lambda: runner)
    monkeypatch.setattr(runner, "_execute", lambda commands, cwd: issued.extend(commands))
    cocotb_run.build(tmp_path, "verilator")

    verilate, compile_ = issued
    assert Path(verilate[0]).name == "verilator"
    assert "--timing" in verilate and "--public-flat-rw" not in verilate
    assert verilate[verilate.index("--timescale") + 1] == "1ps/1fs"
    assert str(ROOT / cocotb_run.CONTROL) in verilate
    assert not any(arg.startswith("--trace") for arg in verilate)
    assert compile_[:3] == ["make", "-j", "2"] and "VM_TRACE=0" in compile_
    assert not any("march" in arg for arg in verilate + compile_)
    assert str(tmp_path) in verilate[verilate.index("-Mdir") + 1]


# ------------------------------------------------------------------------------
# Failures to build or run
# ------------------------------------------------------------------------------

def test_missing_simulator_fails(tmp_path, monkeypatch):
    pytest.importorskip("cocotb_tools.runner")
    monkeypatch.setattr(cocotb_run.shutil, "which", lambda name: None)
    for simulator in cocotb_run.SIMULATORS:
        with pytest.raises(SimulationError, match="not on PATH"):
            cocotb_run.build(tmp_path, simulator)


def test_unknown_simulator_fails(tmp_path):
    pytest.importorskip("cocotb_tools.runner")
    with pytest.raises(SimulationError):
        cocotb_run.build(tmp_path, "xcelium")


def test_verilator_build_of_broken_logic_fails(tmp_path, monkeypatch):
    pytest.importorskip("cocotb_tools.runner")
    broken = tmp_path / "broken.sv"
    broken.write_text("module logic_top (input logic clk);\n    assign = ;\nendmodule\n")
    monkeypatch.setattr(cocotb_run, "sources", lambda: [broken])
    with pytest.raises(SimulationError, match="build of the logic failed"):
        cocotb_run.build(tmp_path / "work", "verilator")


def test_cocotb_failures_are_read_from_the_junit_file(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b">'
                   '<failure message="boom"/></testcase><testcase name="c"><error/></testcase>'
                   '</testsuite></testsuites>')
    assert cocotb_run.raised_cases(xml) == ["b", "c"]
    with pytest.raises(SimulationError):
        cocotb_run.raised_cases(tmp_path / "missing.xml")


# ------------------------------------------------------------------------------
# The bench around the runs
# ------------------------------------------------------------------------------

def test_cases_go_to_verilator_unless_listed_for_icarus(monkeypatch):
    monkeypatch.setattr(logic_bench, "ICARUS_CASES", ["zq_short"])
    cases = ["normal_long", "zq_short", "resync"]
    assert logic_bench.simulators(cases) == [("verilator", ["normal_long", "resync"]),
                                             ("icarus", ["zq_short"])]
    assert logic_bench.simulators(cases, icarus_only=True) == [("icarus", cases)]
    monkeypatch.setattr(logic_bench, "ICARUS_CASES", [])
    assert logic_bench.simulators(cases) == [("verilator", cases)]


def test_bench_cpu_counts_its_children(monkeypatch):
    times = logic_bench.os.times_result((1.5, 0.5, 20.0, 3.0, 9999.0))
    monkeypatch.setattr(logic_bench.os, "times", lambda: times)
    assert logic_bench.cpu_seconds() == pytest.approx(25.0)


@pytest.fixture
def bench_stand_ins(monkeypatch):
    """Reset test and cocotb runs that do no simulation."""
    monkeypatch.setattr(reset_test, "run", lambda rtl, work: (0, "reset_unknowns = 0\n"))
    monkeypatch.setattr(cocotb_run, "build", lambda work, simulator: simulator)
    monkeypatch.setattr(logic_bench, "ensure_cocotb", lambda: None)


def bench_output(capsys, tmp_path, cases):
    argv = ["logic_bench.py", "--frontend", "frontend_standin:FrontEnd", "--cases", cases,
            "--work", str(tmp_path)]
    try:
        code = logic_bench.main(argv)
    except SystemExit as exc:
        code = exc.code
    out = capsys.readouterr()
    return code, out.out, out.err


def test_bench_without_results_fails(tmp_path, capsys, monkeypatch, bench_stand_ins):
    monkeypatch.setattr(cocotb_run, "test", lambda *args: None)
    code, out, err = bench_output(capsys, tmp_path, "zq_short")
    assert code != 0 and "no results were recorded" in err
    assert "failures =" not in out


def test_bench_with_a_case_short_fails(tmp_path, capsys, monkeypatch, bench_stand_ins):
    def one_result(runner, simulator, module, cases, env, work):
        Path(env["LOGIC_RESULTS"]).write_text(json.dumps(
            [{"case": "ZQ pin shorted to VDDQ", "checks": [{"label": "a", "ok": True, "detail": ""}],
              "figures": {}}]))
    monkeypatch.setattr(cocotb_run, "test", one_result)
    code, out, err = bench_output(capsys, tmp_path, "zq_short,zq_stuck_high")
    assert code != 0 and "2 cases ran but 1 recorded" in err
    assert "failures =" not in out


def test_bench_reports_a_failed_build(tmp_path, capsys, monkeypatch, bench_stand_ins):
    def no_build(work, simulator):
        raise SimulationError("verilator build of the logic failed")
    monkeypatch.setattr(cocotb_run, "build", no_build)
    code, out, err = bench_output(capsys, tmp_path, "zq_short")
    assert code != 0 and "build of the logic failed" in err
    assert "failures =" not in out and "cpu_seconds" not in out


def test_bench_prints_failures_and_its_cpu_parts(tmp_path, capsys, monkeypatch, bench_stand_ins):
    def results(runner, simulator, module, cases, env, work):
        Path(env["LOGIC_RESULTS"]).write_text(json.dumps(
            [{"case": "ZQ pin shorted to VDDQ", "figures": {},
              "checks": [{"label": "a", "ok": True, "detail": ""}, {"label": "b", "ok": False, "detail": ""}]}]))
    monkeypatch.setattr(cocotb_run, "test", results)
    code, out, err = bench_output(capsys, tmp_path, "zq_short")
    assert code == 0
    lines = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert lines["failures"] == "1" and lines["icarus_cases"] == "0"
    for name in ("reset_cpu_seconds", "build_cpu_seconds", "cases_cpu_seconds", "cpu_seconds"):
        assert float(lines[name]) >= 0
