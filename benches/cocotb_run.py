# ------------------------------------------------------------------------------
# cocotb_run.py   byte logic built and run under cocotb in Icarus
# ------------------------------------------------------------------------------
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from spice import ROOT, SimulationError

SOURCES = ["benches/logic_top.sv", "benches/load_player.sv"]
TOP = "logic_top"


def sources():
    return sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / name for name in SOURCES]


def raised_cases(results_xml):
    """Cases that raised or failed in cocotb, from its JUnit file."""
    results_xml = Path(results_xml)
    if not results_xml.is_file():
        raise SimulationError(f"cocotb wrote no {results_xml}")
    raised = []
    for case in ElementTree.parse(results_xml).iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            raised.append(case.get("name"))
    return raised


def run(test_module, cases, env, work):
    """Builds the logic with the bench top and runs the named cases; any failure raises."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise SimulationError("cocotb is not installed (run make setup)") from exc
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    # the runner hands the simulator's Python this process's sys.path
    for folder in (ROOT / "tests/cases", ROOT, ROOT / "benches"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    extra = {"OPENBLAS_NUM_THREADS": "1"}
    extra.update(env)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=work / "sim", timescale=("1ps", "1fs"),
                     build_args=["-g2012"], always=True, log_file=work / "build.log")
        xml = runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=work / "sim", test_dir=work,
                          testcase=list(cases), extra_env=extra, log_file=work / "sim.log")
    except Exception as exc:  # any build or simulator failure means no result
        raise SimulationError(f"cocotb run of {test_module}: {exc}") from exc
    raised = raised_cases(xml)
    if raised:
        raise SimulationError(f"cocotb cases raised: {' '.join(raised)} (see {work / 'sim.log'})")
    return xml
