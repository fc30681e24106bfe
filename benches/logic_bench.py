#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_bench.py   reset test and cocotb bench of the byte logic
# ------------------------------------------------------------------------------
"""Prints reset_unknowns from the reset test and failures, the count of failed
checks of the cocotb cases, with the listed noisy-wall rate. Exits non-zero
only when something could not run: a tool, a build, the front end, a case that
raised, or a missing result.

    python3 benches/logic_bench.py [--frontend module:Class] [--params FILE]
                                   [--cases name,name] [--work DIR] [--icarus]
"""
import argparse
import importlib
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VENV_PYTHON = ROOT / "build/venv/bin/python"
DEFAULT_FRONTEND = "model.frontend:FrontEnd"
CASES = ["normal_long", "normal_short", "skews", "wrapped_windows", "position_carry",
         "stuck_and_garbage", "zq_open", "zq_short", "zq_stuck_high", "zq_stuck_low",
         "tap_saturation", "word_late", "resync", "vref_range_end", "transmit_sweep",
         "noisy_walls"]
# result names each case records; resync records two
RECORDS = {"resync": ["normal short channel before a resync",
                      "sync reissued after a phase change"]}
# cases that Verilator cannot serve, run in Icarus after the others
ICARUS_CASES = []


def fail(message):
    print(f"logic bench could not run: {message}", file=sys.stderr)
    sys.exit(1)


def ensure_cocotb():
    """Runs again under the project's environment when cocotb is missing here."""
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError:
        if VENV_PYTHON.is_file() and not os.environ.get("LOGIC_BENCH_VENV"):
            os.environ["LOGIC_BENCH_VENV"] = "1"
            os.execv(str(VENV_PYTHON), [str(VENV_PYTHON), *sys.argv])
        fail("cocotb is not installed (run make setup)")


def arguments(argv):
    parser = argparse.ArgumentParser(description="reset test and cocotb bench of the byte logic")
    parser.add_argument("--frontend", default=os.environ.get("LOGIC_FRONTEND", DEFAULT_FRONTEND),
                        help="front end class as module:Class (default %(default)s)")
    parser.add_argument("--params", default=str(ROOT / "tests/cases/params_tt.param"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build/logic"))
    parser.add_argument("--icarus", action="store_true", help="run every case in Icarus, to compare")
    return parser.parse_args(argv)


def check_frontend(name):
    module_name, _, class_name = name.partition(":")
    try:
        module = importlib.import_module(module_name)
        getattr(module, class_name or "FrontEnd")
    except (ImportError, AttributeError) as exc:
        fail(f"front end {name} cannot be imported: {exc}")


def cpu_seconds():
    """CPU seconds of this process and every child it waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def simulators(cases, icarus_only=False):
    """(simulator, cases) in running order, each with at least one case."""
    icarus = [case for case in cases if icarus_only or case in ICARUS_CASES]
    verilator = [case for case in cases if case not in icarus]
    return [(name, group) for name, group in (("verilator", verilator), ("icarus", icarus)) if group]


def main(argv):
    options = arguments(argv[1:])
    sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tests/cases"), str(ROOT)]
    ensure_cocotb()

    import cocotb_run
    import logic_checks
    import reset_test
    from spice import SimulationError

    cases = [c for c in options.cases.split(",") if c]
    unknown = sorted(set(cases) - set(CASES))
    if unknown:
        fail(f"no case {' '.join(unknown)}")
    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()

    # reset test, which needs no front end
    try:
        unknowns, log = reset_test.run(ROOT / "rtl", work / "reset")
    except (reset_test.ResetTestError, OSError, subprocess.SubprocessError) as exc:
        fail(f"reset test: {exc}")
    for line in log.splitlines():
        if line.startswith("unknown output"):
            print(line)
    print(f"reset_unknowns = {unknowns}", flush=True)
    reset_cpu = cpu_seconds() - started

    check_frontend(options.frontend)

    # cocotb cases, each group built once for its simulator
    results = work / "results.json"
    results.unlink(missing_ok=True)
    env = {"LOGIC_FRONTEND": options.frontend, "LOGIC_PARAMS": str(Path(options.params).resolve()),
           "LOGIC_CORNER": options.corner, "LOGIC_RESULTS": str(results),
           "LOGIC_TRACE": str(work)}
    groups = dict(simulators(cases, options.icarus))
    build_cpu = cases_cpu = 0.0
    for simulator, group in groups.items():
        before = cpu_seconds()
        try:
            runner = cocotb_run.build(work, simulator)
            built = cpu_seconds()
            cocotb_run.test(runner, simulator, "logic_tb", group, env, work)
        except SimulationError as exc:
            fail(str(exc))
        build_cpu += built - before
        cases_cpu += cpu_seconds() - built
    if not results.is_file():
        fail("no results were recorded")

    entries = json.loads(results.read_text())
    expected = []
    for case in cases:
        expected += RECORDS.get(case, [])
    failures, lines = logic_checks.summarise(entries, expected)
    if len(entries) < len(cases):
        fail(f"{len(cases)} cases ran but {len(entries)} recorded results")

    # report
    for entry in entries:
        bad = sum(not c["ok"] for c in entry["checks"])
        print(f"{entry['case']:<58} {len(entry['checks']):>4} checks  {bad:>3} failed")
    for line in lines:
        print(line)
    for entry in entries:
        for name, value in entry["figures"].items():
            print(f"{name} = {value:.4g}")
    print(f"cases = {len(cases)}")
    print(f"icarus_cases = {len(groups.get('icarus', []))}")
    print(f"reset_cpu_seconds = {reset_cpu:.0f}")
    print(f"build_cpu_seconds = {build_cpu:.0f}")
    print(f"cases_cpu_seconds = {cases_cpu:.0f}")
    print(f"cpu_seconds = {cpu_seconds() - started:.0f}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
