#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_compare.py   two logic bench results compared case by case
# ------------------------------------------------------------------------------
"""Compares the results.json of two logic bench runs, such as a Verilator run
and an Icarus run of the same tree. Prints each case's checks and failed
checks in both, and exits 1 when a case, a check, its detail or a figure
differs, or when a file cannot be read.

    python3 benches/logic_compare.py FIRST/results.json SECOND/results.json
"""
import json
import math
import sys
from pathlib import Path

# a figure is a computed float, so it is held within a relative tolerance
FIGURE_TOLERANCE = 1e-9


class CompareError(RuntimeError):
    pass


def load(path):
    """Entries of one run, each with a case name, its checks and figures."""
    path = Path(path)
    try:
        entries = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise CompareError(f"cannot read {path}: {exc}") from exc
    if not isinstance(entries, list) or not entries:
        raise CompareError(f"{path} holds no cases")
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("case"), str) \
                or not isinstance(entry.get("checks"), list) or not isinstance(entry.get("figures"), dict):
            raise CompareError(f"{path} holds an entry without case, checks and figures")
        for check in entry["checks"]:
            if not isinstance(check, dict) or not {"label", "ok", "detail"} <= set(check):
                raise CompareError(f"{path}: a check of {entry['case']} lacks label, ok or detail")
    return entries


def same_figures(first, second):
    if set(first) != set(second):
        return False
    return all(math.isclose(first[name], second[name], rel_tol=FIGURE_TOLERANCE, abs_tol=0.0)
               for name in first)


def compare(first, second):
    """(report lines, number of cases that differ) for two runs' entries."""
    by_name = [{entry["case"]: entry for entry in run} for run in (first, second)]
    names = list(by_name[0]) + [name for name in by_name[1] if name not in by_name[0]]
    lines, differing = [], 0
    for name in names:
        pair = [run.get(name) for run in by_name]
        counts = []
        for entry in pair:
            if entry is None:
                counts.append("   missing")
            else:
                failed = sum(not check["ok"] for check in entry["checks"])
                counts.append(f"{len(entry['checks']):>4} {failed:>4}")
        same = None not in pair and pair[0]["checks"] == pair[1]["checks"] \
            and same_figures(pair[0]["figures"], pair[1]["figures"])
        differing += not same
        lines.append(f"{name:<58} {counts[0]}  {counts[1]}  {'same' if same else 'DIFFERS'}")
        if None not in pair and not same:
            for one, other in zip(pair[0]["checks"], pair[1]["checks"]):
                if one != other:
                    lines.append(f"    {one['label']}: {one['detail']} / {other['detail']}")
            if len(pair[0]["checks"]) != len(pair[1]["checks"]):
                lines.append("    the runs hold different numbers of checks")
            if not same_figures(pair[0]["figures"], pair[1]["figures"]):
                lines.append(f"    figures {pair[0]['figures']} / {pair[1]['figures']}")
    return lines, differing


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        first, second = load(argv[1]), load(argv[2])
    except CompareError as exc:
        print(f"logic compare could not run: {exc}", file=sys.stderr)
        return 1
    lines, differing = compare(first, second)
    print(f"{'case':<58} checks/failed in each run")
    for line in lines:
        print(line)
    print(f"cases_differing = {differing}")
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
