# ------------------------------------------------------------------------------
# spice.py   corner context and ngspice runner for the command benches
# ------------------------------------------------------------------------------
"""Runs plain ngspice decks in their own folders, one thread a run.

A deck passed to run() must end its .control block with ``echo end_of_run``;
a run whose log lacks that line, prints an error, or exits non-zero raises
SimulationError, because ngspice can abort with exit code 0.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
END_MARK = "end_of_run"

SPICEINIT = f"""set num_threads=1
set ngbehavior=hsa
set wr_singlescale
set wr_vecnames
osdi {OSDI}
"""

ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"measure .* failed", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"could not find", re.I),
]

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not env.get(k)]
        if missing:
            raise SimulationError("not started by signoff, missing " + " ".join(missing))
        self.name = env["SIGNOFF_CORNER"]
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.dir = Path(env["SIGNOFF_DIR"])
        self.vdd = float(env["SIGNOFF_VDD"])
        self.vddq = float(env.get("SIGNOFF_VDDQ", env["SIGNOFF_VDD"]))
        self.temp = float(env["SIGNOFF_TEMP"])
        self.rfac = float(env.get("SIGNOFF_RFAC", "1"))
        self.cfac = float(env.get("SIGNOFF_CFAC", "1"))
        self.wire = float(env.get("SIGNOFF_WIRE", "1"))
        self.jobs = int(env.get("DQ_JOBS", "3"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")

    def includes(self, *tops):
        """Lines that pull in models, corner parameters, rules, leaves and tops."""
        lines = [f".include {self.header}",
                 f".include {ROOT / 'blocks/top/rules.inc'}",
                 f".include {self.netlist}"]
        lines += [f".include {ROOT / 'blocks/top' / t}" for t in tops]
        return "\n".join(lines)


def run(name, deck, folder, timeout=3600):
    """Runs one deck in folder/name and returns its log text and folder."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "deck.sp").write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: timed out after {timeout} s") from exc
    log = proc.stdout + proc.stderr
    (work / "run.log").write_text(log)
    check_log(name, log, proc.returncode)
    return log, work


def check_log(name, log, returncode=0):
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}")
    for line in log.splitlines():
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                raise SimulationError(f"{name}: {line.strip()}")
    if not any(line.strip() == END_MARK for line in log.splitlines()):
        raise SimulationError(f"{name}: the log does not end normally")


def run_all(jobs, folder, decks, timeout=3600):
    """Runs (name, deck) pairs side by side, jobs at a time; any failure raises."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run, name, deck, folder, timeout) for name, deck in decks]
        return [f.result() for f in futures]


def values(log):
    """The 'name = number' lines of a log, as floats; a repeated name raises."""
    found = {}
    for line in log.splitlines():
        m = VALUE_LINE.match(line)
        if not m:
            continue
        key = m.group(1).lower()
        if key in found:
            raise SimulationError(f"value {key} printed twice")
        found[key] = float(m.group(2))
    return found


def read_table(path):
    """Columns of a wrdata file, by vector name, as numpy arrays."""
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: garbled table")
    return {name: data[:, i] for i, name in enumerate(names)}


def emit(name, value, fmt="{:.6g}"):
    """Prints one figure for signoff."""
    print(f"{name} = {fmt.format(value)}", flush=True)


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr, flush=True)
    sys.exit(1)
