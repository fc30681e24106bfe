#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wire_loads.py   model bench and lane at wire 1 and 2
# ------------------------------------------------------------------------------
"""Usage: wire_loads.py model [CORNER ...]   model bench at wire 1 and 2
       wire_loads.py lane CORNER WIRE      transistor lane at one wire factor
       wire_loads.py table                 rewrites the tables from the recorded runs

Each run is one `signoff sim` of the bench with the corner's wire parameter
set by --at. Results go to runs/wire2/, one folder a run, and the tables of
runs/wire2/README.md are rewritten from every folder found there.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossed import tree_label  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "runs/wire2"
WORK = ROOT / "build/wire2"
CONFIG = "signoff/dq.toml"
CORNERS = ("tt", "ss", "ff")
WIRES = (1, 2)
BITS = 8
TIMEOUT = {"model": 3600, "lane": 3 * 3600}

MARGINS = ("margin_ui", "margin_long_ui", "margin_short_ui")
EYES = ("eye_long_even_ui", "eye_long_odd_ui", "eye_height_long_even_ui",
        "eye_height_long_odd_ui", "eye_short_even_ui", "eye_short_odd_ui")
LANE = ("errors_long", "bits_long", "errors_short", "bits_short", "eye_long_ui",
        "eye_long_model_ui")

FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.\-]*)\s*=\s*(\S+)\s*$")


class RunError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def figures(text):
    """Every `name = number` line of a bench's command.log.

    Lines without an equals sign are the bench's messages. A line with one that
    is not a figure, or a figure that is not a number, makes the log unreadable.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "=" not in line or line.lstrip().startswith("#"):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise RunError(f"line {number} is not a figure: {line.strip()[:60]}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RunError(f"line {number}: {match.group(2)} is not a number") from None
    if not found:
        raise RunError("the log holds no figure")
    return found


def codes(found, channel):
    """Phase code, VREF code and DFE tap that training left on each bit."""
    try:
        rx = [int(found[f"train_{channel}_b{bit}_rx"]) for bit in range(BITS)]
        vref = [int(found[f"train_{channel}_b{bit}_vref"]) for bit in range(BITS)]
        tap = int(found[f"train_{channel}_tap"])
    except KeyError as missing:
        raise RunError(f"no trained code {missing} in the log") from None
    return rx, vref, tap


def command_log(out, bench):
    """The one command.log a signoff sim of one bench at one corner leaves."""
    logs = sorted((out / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise RunError(f"expected one command.log under {out}/spec/{bench}, found {len(logs)}")
    return logs[0]


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def sim_command(bench, corner, wire, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"wire={wire}",
            "--out", str(out.relative_to(ROOT)), "-j", os.environ.get("DQ_JOBS", "2")]


def run(bench, corner, wire, tree):
    """One signoff sim; its logs are copied to runs/wire2/BENCH/CORNER/wireW/."""
    out = WORK / f"{bench}_{corner}_wire{wire}"
    folder = RESULTS / bench / corner / f"wire{wire}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = sim_command(bench, corner, wire, out)
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    (folder / "command.txt").write_text(
        f"cd <project root> && DQ_JOBS={env.get('DQ_JOBS', '2')} {' '.join(command)}\n"
        f"# tree: commit {tree}\n")
    started = time.time()
    try:
        done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True,
                              timeout=TIMEOUT[bench])
        console = done.stdout + done.stderr
        status = done.returncode
    except subprocess.TimeoutExpired as expired:
        console = f"{expired.stdout or ''}\ntimed out after {TIMEOUT[bench]} s\n"
        status = "timeout"
    console += f"\nexit status {status}, wall time {time.time() - started:.0f} s\n"
    (folder / "console.log").write_text(console)
    try:
        shutil.copy(command_log(out, bench), folder / "command.log")
    except RunError as error:
        (folder / "command.log.missing").write_text(f"{error}\n")
    return folder


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def failure(console):
    """What signoff sim said of a bench that did not finish, or "" if it did."""
    status = re.findall(r"^exit status (\S+),", console, re.M)
    if not status:
        return "console.log does not say how the run ended"
    if status[-1] == "0":
        return ""
    said = [line for line in console.splitlines() if "exited with" in line or "timed out" in line]
    return (said[0].split(": ", 1)[-1] if said else f"exit status {status[-1]}")[:200]


def read_folder(folder):
    """Figures of one recorded run, or the reason there are none."""
    console = folder / "console.log"
    why = failure(console.read_text()) if console.exists() else "no console.log"
    if why:
        return None, why
    log = folder / "command.log"
    if not log.exists():
        return None, "no command.log (see console.log)"
    try:
        return figures(log.read_text()), ""
    except RunError as error:
        return None, str(error)


def cell(found, name, fmt="{:.3f}"):
    return fmt.format(found[name]) if found and name in found else "missing"


def recorded(results, bench):
    """Corner, wire factor, figures and reason of every recorded run of a bench."""
    for corner in CORNERS:
        for wire in WIRES:
            folder = results / bench / corner / f"wire{wire}"
            if folder.exists():
                yield (corner, wire, *read_folder(folder))


def model_tables(results=RESULTS):
    lines = ["Trained margin and eye from the model bench at each corner, wire 1 beside",
             "wire 2 (model estimates on schematic characterisation, 0.5 ps rms random",
             "jitter; UI).", "",
             "| Corner | Wire | " + " | ".join(MARGINS + EYES) + " |",
             "|---" * (2 + len(MARGINS) + len(EYES)) + "|"]
    notes, code_lines = [], []
    for corner, wire, found, why in recorded(results, "model"):
        if found is None:
            notes.append(f"- {corner} wire {wire}: {why}")
        values = [cell(found, name) for name in MARGINS + EYES]
        lines.append(f"| {corner} | {wire} | " + " | ".join(values) + " |")
        for channel in ("long", "short"):
            try:
                rx, vref, tap = codes(found or {}, channel)
            except RunError as error:
                code_lines.append(f"| {corner} | {wire} | {channel} | {error} | | |")
                continue
            code_lines.append(f"| {corner} | {wire} | {channel} | {' '.join(map(str, rx))} "
                              f"| {' '.join(map(str, vref))} | {tap} |")
    lines += ["", *notes, "", "Codes that the logic trained on the model, bits 0 to 7.", "",
              "| Corner | Wire | Channel | Receive phase | VREF | DFE tap |",
              "|---|---|---|---|---|---|", *code_lines]
    return lines


def lane_tables(results=RESULTS):
    lines = ["Transistor lane (schematic) with the codes trained on the model at the",
             "same wire factor.", "",
             "| Corner | Wire | " + " | ".join(LANE) + " |", "|---" * (2 + len(LANE)) + "|"]
    for corner, wire, found, why in recorded(results, "lane"):
        values = [cell(found, name, "{:g}") for name in LANE]
        lines.append(f"| {corner} | {wire} | " + " | ".join(values) + " |" + (f" {why}" if why else ""))
    return lines


def trees(results=RESULTS):
    """The commits that the recorded runs were made from."""
    found = set()
    for command in results.glob("*/*/wire*/command.txt"):
        found.update(re.findall(r"^# tree: commit (.+)$", command.read_text(), re.M))
    return sorted(found) or ["unknown"]


def write_readme(results=RESULTS):
    text = ["# Wire loads doubled", "",
            "Every estimated wire load of the schematics (0.15 fF a local net, 1 fF a",
            "clock net, the clock routes of the benches) is multiplied by the corner",
            "parameter wire. Each folder holds one run at wire 1 or 2, made with its",
            "`command.txt`; `console.log` is the output of signoff sim and",
            "`command.log` every figure the bench printed. Written by",
            f"benches/wire_loads.py; the runs were made from the trees of commits {', '.join(trees(results))}.", "",
            "## Model bench", "", *model_tables(results), "",
            "## Lane", "", *lane_tables(results), ""]
    (results / "README.md").write_text("\n".join(text))


def main(argv):
    if len(argv) < 1 or argv[0] not in ("model", "lane", "table"):
        raise SystemExit(__doc__)
    if argv[0] == "table":
        write_readme()
        return 0
    if argv[0] == "model":
        corners = argv[1:] or list(CORNERS)
        jobs = [("model", corner, wire) for corner in corners for wire in WIRES]
        parallel = int(os.environ.get("WIRE_RUNS", "2"))
    else:
        if len(argv) != 3:
            raise SystemExit(__doc__)
        jobs = [("lane", argv[1], int(argv[2]))]
        parallel = 1
    unknown = [corner for _, corner, _ in jobs if corner not in CORNERS]
    if unknown:
        raise SystemExit(f"unknown corner {unknown[0]}; known: {', '.join(CORNERS)}")
    tree = tree_label()
    with ThreadPoolExecutor(parallel) as pool:
        folders = list(pool.map(lambda job: run(*job, tree), jobs))
    write_readme()
    failed = [folder for folder in folders if read_folder(folder)[0] is None]
    for folder in failed:
        print(f"no figures in {folder.relative_to(ROOT)}: {read_folder(folder)[1]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
