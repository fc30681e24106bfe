#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossed.py   block benches at crossed process, supply and temperature
# ------------------------------------------------------------------------------
"""Usage: crossed.py BENCH [BENCH ...]. Results go to runs/crossed/."""

import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/dq.toml"
RESULTS = ROOT / "runs/crossed"
BUILD = ROOT / "build/crossed"
BENCHES = ("slicer", "zq", "preamp", "dfe", "mixer", "model")

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# name                  process  temp  vdd     vddq    rfac  cfac
CROSSINGS = {
    "slow_cold":          ("ss", 0,   0.665, 0.665, 1.15, 1.15),
    "fast_hot_low":       ("ff", 100, 0.665, 0.665, 0.85, 0.85),
    "slow_passives_low":  ("ss", 100, 0.665, 0.665, 0.85, 0.85),
    "fast_passives_high": ("ff", 0,   0.735, 0.735, 1.15, 1.15),
}
SETTINGS = ("temp", "vdd", "vddq", "rfac", "cfac")

# A run may take this many times its bench's declared minutes before it is stopped.
TIMEOUT_FACTOR = 3

ROW_LINE = re.compile(r"^row (\S+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")
FIGURE_TEXT = re.compile(r"^([-+0-9.eE]+|nan|inf)\s*([^(]*?)\s*\(([^)]*)\) at (.+)$", re.I)


class CrossedError(RuntimeError):
    pass


def conditions(crossing):
    process, *values = CROSSINGS[crossing]
    return process, dict(zip(SETTINGS, values))


def at_arguments(crossing):
    process, values = conditions(crossing)
    arguments = ["--corner", process]
    for name, value in values.items():
        arguments += ["--at", f"{name}={value:g}"]
    return arguments


def sim_command(crossing, bench):
    out = (BUILD / crossing / bench).relative_to(ROOT)
    return ["signoff", "sim", CONFIG, bench, *at_arguments(crossing), "-j", "1", "--out", str(out)]


# ------------------------------------------------------------------------------
# Console and header
# ------------------------------------------------------------------------------

def parse_console(text):
    """(row, status, figure, unit, limit) for every row line; a log without one raises."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise CrossedError(f"garbled row line: {line!r}")
        name, status, rest = match.groups()
        if status == "not measured":
            rows.append((name, status, None, "", rest.strip()))
            continue
        figure = FIGURE_TEXT.match(rest.strip())
        if not figure:
            raise CrossedError(f"garbled figure in row {name}: {rest!r}")
        rows.append((name, status, float(figure.group(1)), figure.group(2), figure.group(3)))
    if not rows:
        raise CrossedError("no row line in the console log")
    return rows


def read_console(path):
    path = Path(path)
    if not path.is_file():
        raise CrossedError(f"missing {path}")
    return parse_console(path.read_text())


def header_values(text):
    """Process, temperature and parameters that a deck header sets."""
    found = {}
    card = re.search(r"(?im)^\.include\s+\S*7nm_(\w+)\.pm\s*$", text)
    if card:
        found["process"] = card.group(1).lower()
    temp = re.search(r"(?im)^\.temp\s+(\S+)\s*$", text)
    if temp:
        found["temp"] = float(temp.group(1))
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            found[name.lower()] = value
    return found


def header_mismatch(crossing, text):
    """Settings of the crossing that the header does not carry, as text; empty if all arrived."""
    process, values = conditions(crossing)
    found = header_values(text)
    wrong = []
    if found.get("process") != process:
        wrong.append(f"process {found.get('process')} for {process}")
    for name, value in values.items():
        got = found.get(name)
        if not isinstance(got, float) or abs(got - value) > 1e-9:
            wrong.append(f"{name} {got} for {value:g}")
    return ", ".join(wrong)


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def bench_minutes(bench):
    config = tomllib.loads((ROOT / CONFIG).read_text())
    for entry in config["bench"]:
        if entry["name"] == bench:
            return float(entry.get("minutes", 30))
    raise CrossedError(f"no bench {bench} in {CONFIG}")


def tree_label():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise CrossedError("git can't name the commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "blocks", "benches", "signoff", "channel", "model"],
                             cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    changed = sorted({line[3:] for line in changed if line.strip()})
    return head.stdout.strip() + (" with local changes to " + ", ".join(changed) if changed else "")


def run_one(crossing, bench, tree):
    folder = RESULTS / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("console.log", "status.txt", "header.spice"):
        (folder / old).unlink(missing_ok=True)
    command = sim_command(crossing, bench)
    env = dict(os.environ, DQ_JOBS="1", OPENBLAS_NUM_THREADS="1")
    (folder / "command.txt").write_text("cd " + str(ROOT) + " && DQ_JOBS=1 OPENBLAS_NUM_THREADS=1 "
                                        + " ".join(command) + "\n")
    timeout = TIMEOUT_FACTOR * 60 * bench_minutes(bench)
    start = time.monotonic()
    with open(folder / "console.log", "w") as console:
        proc = subprocess.Popen(command, cwd=ROOT, env=env, stdout=console, stderr=subprocess.STDOUT,
                                start_new_session=True)
        try:
            code = proc.wait(timeout=timeout)
            outcome = f"exit {code}"
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, 9)
            proc.wait()
            outcome = f"timed out after {timeout:.0f} s"
    seconds = time.monotonic() - start

    headers = sorted((BUILD / crossing / bench / "spec" / bench).glob("*/header.spice"))
    if len(headers) != 1:
        arrived = f"{len(headers)} deck headers found"
    else:
        (folder / "header.spice").write_text(headers[0].read_text())
        arrived = header_mismatch(crossing, headers[0].read_text()) or "yes"
    (folder / "status.txt").write_text(f"outcome  = {outcome}\nwall_s   = {seconds:.0f}\n"
                                       f"arrived  = {arrived}\ntree     = {tree}\n")
    print(f"{crossing} {bench}: {outcome}, {seconds:.0f} s", flush=True)


def read_status(path):
    path = Path(path)
    if not path.is_file():
        raise CrossedError(f"missing {path}")
    status = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition("=")
        status[key.strip()] = value.strip()
    for key in ("outcome", "arrived", "tree"):
        if key not in status:
            raise CrossedError(f"{path} lacks {key}")
    return status


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table_rows(crossing, bench, folder):
    """Rows of the results table for one run; a run that ended badly gives no pass."""
    status = read_status(folder / "status.txt")
    outcome = status["outcome"]
    try:
        rows = read_console(folder / "console.log")
    except CrossedError as error:
        return [(crossing, bench, "", "", "", f"no result ({outcome}, {error})")]
    found = []
    for name, verdict, figure, unit, limit in rows:
        text = "" if figure is None else f"{figure:.4g} {unit}".strip()
        if status["arrived"] != "yes":
            verdict = f"not applied ({status['arrived']})"
        elif outcome.startswith("timed out"):
            verdict = outcome
        elif figure is None:
            verdict = f"not measured ({limit})"
            limit = ""
        found.append((crossing, bench, name, text, limit, verdict))
    if outcome != "exit 0" and all(row[5] == "met" for row in found):
        found = [row[:5] + (f"met, but the run ended with {outcome}",) for row in found]
    return found


def write_readme(results=RESULTS):
    lines, trees, runs = [], {}, []
    for crossing in CROSSINGS:
        for bench in BENCHES:
            folder = Path(results) / crossing / bench
            if not (folder / "command.txt").is_file():
                continue
            status = read_status(folder / "status.txt")
            trees.setdefault(status["tree"], []).append(f"{crossing}/{bench}")
            runs.append(f"| {crossing} | {bench} | {status['outcome']} | {status.get('wall_s', '')} |")
            lines += table_rows(crossing, bench, folder)
    if not lines:
        raise CrossedError(f"no runs under {results}")

    text = ["# Crossed-corner runs", "",
            "Each folder CROSSING/BENCH holds one `signoff sim` run of a block bench at a crossing of",
            "process, supply, temperature and passives outside the three locked corners, made by",
            "`make crossed` (benches/crossed.py). `command.txt` is the command, `console.log` its",
            "output, `header.spice` the deck header that ran and `status.txt` the exit, the wall",
            "time and whether every setting reached the header. Every figure comes from the",
            "schematic. The crossings are set as follows.", "",
            "| Crossing | Process | Temp (C) | vdd, vddq (V) | rfac, cfac |",
            "|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        process, values = conditions(crossing)
        text.append(f"| {crossing} | {process} | {values['temp']:g} | {values['vdd']:g} | {values['rfac']:g} |")
    text.append("")
    if len(trees) == 1:
        text.append(f"Every run used the tree of commit {next(iter(trees))}.")
    else:
        text += [f"The runs {', '.join(names)} used the tree of commit {tree}." for tree, names in trees.items()]
    text += ["", "The runs ended as listed below, each with one ngspice process (DQ_JOBS=1). Exit 1",
             "is signoff's exit when a row is missed.", "",
             "| Crossing | Bench | Outcome | Wall (s) |", "|---|---|---|---|", *runs, "",
             "The table below lists every row that signoff judged in each run. A row stated at one",
             "corner (preamp_power at tt) is judged at every crossing as well, because `--corner`",
             "takes the place of each row's corners.", "",
             "| Crossing | Bench | Row | Figure | Limit | Status |", "|---|---|---|---|---|---|"]
    text += ["| " + " | ".join(cell.replace("|", "/") for cell in row) + " |" for row in lines]
    (Path(results) / "README.md").write_text("\n".join(text) + "\n")
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    benches = argv[1:]
    if not benches or any(bench not in BENCHES for bench in benches):
        raise SystemExit("usage: crossed.py " + "|".join(BENCHES) + " ...")
    jobs = int(os.environ.get("DQ_JOBS", "3"))
    tree = tree_label()
    pairs = [(crossing, bench) for bench in benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for future in [pool.submit(run_one, crossing, bench, tree) for crossing, bench in pairs]:
            future.result()
    lines = write_readme()
    bad = [line for line in lines if line[5] != "met"]
    print(f"{len(lines) - len(bad)} of {len(lines)} rows met; see {RESULTS.relative_to(ROOT)}/README.md")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
