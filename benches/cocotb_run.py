# ------------------------------------------------------------------------------
# cocotb_run.py   byte logic built and run under cocotb
# ------------------------------------------------------------------------------
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from spice import ROOT, SimulationError

SOURCES = ["benches/logic_top.sv", "benches/load_player.sv"]
CONTROL = "benches/logic_top.vlt"
TOP = "logic_top"
TIMESCALE = ("1ps", "1fs")
SIMULATORS = ("icarus", "verilator")

# ------------------------------------------------------------------------------
# Verilator build
# ------------------------------------------------------------------------------
# A player's delay that rounds below 1 fs is a #0, which Verilator must keep
# scheduling (logic note 15). cocotb's own build makes every signal public,
# which halves the model's speed, so only the top's ports are (logic_top.vlt,
# logic note 16). The model's C++ is compiled as one file, which costs less
# CPU than a file a class with precompiled headers.
VERILATOR_ARGS = ["--timing", "--sched-zero-delay"]
COMPILE_JOBS = 2
COMPILE_VARIABLES = ["VM_PARALLEL_BUILDS=0"]


def sources():
    return sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / name for name in SOURCES]


def verilator_command(command):
    """The runner's Verilator command with cocotb's access cut back to the top."""
    if not command or Path(command[0]).name != "verilator" or "--vpi" not in command:
        raise SimulationError(f"unexpected Verilator command from cocotb: {command!r}")
    if any(arg.startswith("--trace") for arg in command):
        raise SimulationError("the Verilator build would trace every signal")
    return [arg for arg in command if arg != "--public-flat-rw"]


def compile_command(command, jobs=COMPILE_JOBS):
    """The runner's make of the generated C++ with the job count and build mode set."""
    if len(command) < 3 or command[0] != "make" or command[1] != "-j" or not command[2].isdigit():
        raise SimulationError(f"unexpected compile command from cocotb: {command!r}")
    if "VM_TRACE=0" not in command:
        raise SimulationError("the C++ compile would include tracing")
    return ["make", "-j", str(jobs), *command[3:], *COMPILE_VARIABLES]


def verilator_runner():
    from cocotb_tools.runner import Verilator

    class Runner(Verilator):
        def _build_command(self):
            verilate, compile_ = super()._build_command()
            return [verilator_command(verilate), compile_command(compile_)]

    return Runner()


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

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


def build(work, simulator="icarus"):
    """Builds the logic with the bench top in work; returns the runner for run()."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise SimulationError("cocotb is not installed (run make setup)") from exc
    if simulator not in SIMULATORS:
        raise SimulationError(f"no simulator {simulator}")
    tool = "iverilog" if simulator == "icarus" else "verilator"
    if shutil.which(tool) is None:
        raise SimulationError(f"{tool} is not on PATH")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # the runner hands the simulator's Python this process's sys.path
    for folder in (ROOT / "tests/cases", ROOT, ROOT / "benches"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    log = work / f"build_{simulator}.log"
    try:
        if simulator == "icarus":
            runner = get_runner("icarus")
            runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=work / "sim_icarus", timescale=TIMESCALE,
                         build_args=["-g2012"], always=True, log_file=log)
        else:
            # a fresh folder, so that every build compiles all of its C++
            runner = verilator_runner()
            runner.build(sources=[*sources(), ROOT / CONTROL], hdl_toplevel=TOP, build_dir=work / "sim_verilator",
                         timescale=TIMESCALE, build_args=VERILATOR_ARGS, clean=True, log_file=log)
    except SimulationError:
        raise
    except Exception as exc:  # any build failure means no result
        raise SimulationError(f"{simulator} build of the logic failed (see {log}): {exc}") from exc
    return runner


def test(runner, simulator, test_module, cases, env, work):
    """Runs the named cases on the runner that build() returned; any failure raises."""
    work = Path(work).resolve()
    extra = {"OPENBLAS_NUM_THREADS": "1"}
    extra.update(env)
    log = work / f"sim_{simulator}.log"
    try:
        xml = runner.test(test_module=test_module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                          build_dir=runner.build_dir, test_dir=work, testcase=list(cases), extra_env=extra,
                          results_xml=str(work / f"results_{simulator}.xml"), log_file=log)
    except Exception as exc:  # any simulator failure means no result
        raise SimulationError(f"cocotb run of {test_module} on {simulator}: {exc}") from exc
    raised = raised_cases(xml)
    if raised:
        raise SimulationError(f"cocotb cases raised: {' '.join(raised)} (see {log})")
    return xml


def run(test_module, cases, env, work, simulator="icarus"):
    """Builds the logic with the bench top and runs the named cases; any failure raises."""
    runner = build(work, simulator)
    return test(runner, simulator, test_module, cases, env, work)
