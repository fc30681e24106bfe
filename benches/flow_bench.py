#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_bench.py   routed byte logic, timed at the slow and fast corners
# ------------------------------------------------------------------------------
"""Runs flow/run_flow.sh, then times the routed design in OpenROAD's OpenSTA
with one corner loaded per OpenROAD run. Prints the figures only when the flow, both
timing runs and every report section were read.

    python3 benches/flow_bench.py [--skip-flow] [--work DIR]
"""
import argparse
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow/run_flow.sh"
SDC = ROOT / "flow/constraint.sdc"
FLOW_WORK = ROOT / "build/flow"
RESULTS = "results/asap7/dq_byte/base"
LOGS = "logs/asap7/dq_byte/base"
ROUTED = "5_route.odb"
ROUTE_LOG = "5_2_route.log"

FLOW_TIMEOUT = 60 * 60
STA_TIMEOUT = 15 * 60
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

PLATFORM = "platforms/asap7"
LIB_DIR = PLATFORM + "/lib/NLDM"
CORNER_LIBS = {
    "slow": ["asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz",
             "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz",
             "asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz",
             "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib",
             "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz"],
    "fast": ["asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz",
             "asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz",
             "asap7sc7p5t_OA_RVT_FF_nldm_211120.lib.gz",
             "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz",
             "asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib"],
}
RCX_RULES = PLATFORM + "/rcx_patterns.rules"
PARASITICS_NOTE = ("note: parasitics from OpenRCX extraction of the routed design with the "
                   "platform's rules (rcx_patterns.rules), one rule set for both corners")

SECTIONS = ["units", "setup", "hold", "area", "cells"]
MARK = "flow_bench section"

STA_SCRIPT = """\
read_db {{{odb}}}
foreach lib {{{libs}}} {{ read_liberty $lib }}
extract_parasitics -ext_model_file {{{rules}}}
write_spef {{{spef}}}

set ::clock_tree_built 1
source {{{sdc}}}
read_spef {{{spef}}}
set_timing_derate -early {early} -cell_delay
set_timing_derate -late  {late} -cell_delay
set_timing_derate -early {early} -net_delay
set_timing_derate -late  {late} -net_delay

puts "{mark} units"
report_units
puts "{mark} setup"
report_worst_slack -max -digits 4
puts "{mark} hold"
report_worst_slack -min -digits 4
puts "{mark} area"
report_design_area
puts "{mark} cells"
set cells 0
foreach inst [[ord::get_db_block] getInsts] {{
    set type [[$inst getMaster] getType]
    if {{![string match *WELLTAP* $type] && ![string match *SPACER* $type]}} {{ incr cells }}
}}
puts "cells $cells"
puts "{mark} end"

report_checks -path_delay max -group_path_count 5 -digits 2 > {{{paths}}}
report_checks -path_delay min -group_path_count 5 -digits 2 >> {{{paths}}}
check_setup -verbose > {{{setup_check}}}
"""


class FlowReportError(Exception):
    """A report that is missing, incomplete or not understood."""


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text} is not a finite value")
    return value


def route_violations(log_text):
    """Violations after the detailed router's last pass, from its log."""
    if "Complete detail routing" not in log_text:
        raise FlowReportError("the route log has no completed detailed routing")
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", log_text, re.MULTILINE)
    if not counts:
        raise FlowReportError("the route log gives no violation count")
    last = counts[-1]
    if not re.fullmatch(r"\d+", last):
        raise FlowReportError(f"violation count '{last}' is not a count")
    return int(last)


def split_sections(text):
    """Lines between the bench's section marks, by section name."""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith(MARK + " "):
            name = line[len(MARK) + 1:].strip()
            if name == "end":
                current = None
                sections["end"] = []
                continue
            if name in sections:
                raise FlowReportError(f"section {name} appears twice")
            sections[name] = []
            current = name
        elif current is not None:
            sections[current].append(line)
    missing = [name for name in SECTIONS + ["end"] if name not in sections]
    if missing:
        raise FlowReportError(f"report has no section {' '.join(missing)}")
    return sections


def _tool_message(line):
    return not line.strip() or line.lstrip().startswith(("[INFO", "[WARNING"))


def _one_match(lines, pattern, section, ignore=None):
    """The match of the section's one expected line; any other text fails."""
    found = []
    for line in lines:
        if _tool_message(line):
            continue
        match = re.fullmatch(pattern, line.strip())
        if match:
            found.append(match)
        elif ignore is None or not re.fullmatch(ignore, line.strip()):
            raise FlowReportError(f"section {section}: line not understood: {line.strip()}")
    if len(found) != 1:
        raise FlowReportError(f"section {section}: {len(found)} result lines, expected one")
    return found[0]


def time_scale_ns(lines):
    """Nanoseconds per unit of time in the timing run's reports."""
    units = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
    match = _one_match(lines, r"time\s+1(fs|ps|ns)", "units",
                       ignore=r"(capacitance|resistance|voltage|current|power|distance)\s+\S+")
    return units[match.group(1)]


def worst_slack_ns(lines, section, scale):
    match = _one_match(lines, r"worst slack(?: (?:max|min))?\s+(\S+)", section)
    return _number(match.group(1), section) * scale


def design_area(lines):
    """Cell area (um2) and utilisation (%) from report_design_area."""
    match = _one_match(lines, r"Design area\s+(\S+)\s+um\^2\s+(\S+)%\s+utilization\.", "area")
    return _number(match.group(1), "area"), _number(match.group(2), "utilisation")


def cell_count(lines):
    match = _one_match(lines, r"cells\s+(\d+)", "cells")
    return int(match.group(1))


def parse_corner(text):
    """Setup and hold slack (ns), area, utilisation and cells of one timing run."""
    sections = split_sections(text)
    scale = time_scale_ns(sections["units"])
    area, utilisation = design_area(sections["area"])
    return {
        "setup": worst_slack_ns(sections["setup"], "setup", scale),
        "hold": worst_slack_ns(sections["hold"], "hold", scale),
        "area": area,
        "utilisation": utilisation,
        "cells": cell_count(sections["cells"]),
    }


def worst(corners, kind):
    """Smallest slack of a kind over the corners, with the corner that gave it."""
    if not corners:
        raise FlowReportError("no corner was timed")
    name = min(corners, key=lambda corner: corners[corner][kind])
    return corners[name][kind], name


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def fail(message):
    print(f"flow bench could not run: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log_path, timeout, env=None):
    """Runs a command in its own process group, its output into log_path."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT,
                                   env=env, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowReportError(f"{command[0]} passed its time-out of {timeout} s "
                                  f"(see {log_path})") from None
    if code != 0:
        raise FlowReportError(f"{' '.join(map(str, command))} exited with {code} (see {log_path})")


def time_corner(corner, flow_home, routed, work):
    libs = " ".join(str(flow_home / LIB_DIR / name) for name in CORNER_LIBS[corner])
    script = work / f"sta_{corner}.tcl"
    report = work / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(
        odb=routed, libs=libs, rules=flow_home / RCX_RULES, spef=work / f"{corner}.spef",
        sdc=SDC, early=DERATE_EARLY, late=DERATE_LATE, mark=MARK,
        paths=work / f"paths_{corner}.rpt", setup_check=work / f"check_setup_{corner}.rpt"))
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
        report, STA_TIMEOUT)
    return parse_corner(report.read_text())


def arguments(argv):
    parser = argparse.ArgumentParser(description="routed byte logic through the stock flow, timed")
    parser.add_argument("--skip-flow", action="store_true",
                        help="time the routed design already in the flow's work folder")
    # outside build/flow, which the flow script empties at its start
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build/flow_timing"))
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv[1:])
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        fail("FLOW_HOME does not name the ORFS flow directory")
    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, FLOW_WORK=str(FLOW_WORK), OPENBLAS_NUM_THREADS="1")

    try:
        if not options.skip_flow:
            run([str(FLOW_SCRIPT)], work / "flow.log", FLOW_TIMEOUT, env)
        flow_cpu = sum(os.times()[2:4])
        routed = FLOW_WORK / RESULTS / ROUTED
        route_log = FLOW_WORK / LOGS / ROUTE_LOG
        for path in (routed, route_log):
            if not path.is_file():
                raise FlowReportError(f"the flow left no {path}")
        violations = route_violations(route_log.read_text())
        corners = {corner: time_corner(corner, flow_home, routed, work)
                   for corner in ("slow", "fast")}
        setup, setup_corner = worst(corners, "setup")
        hold, hold_corner = worst(corners, "hold")
    except (FlowReportError, OSError) as exc:
        fail(str(exc))
    cpu = sum(os.times()[2:4])

    print(PARASITICS_NOTE)
    print(f"note: {DERATE_EARLY:g} early and {DERATE_LATE:g} late derate on cells and nets; "
          f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
    slow = corners["slow"]
    print(f"cells = {slow['cells']}")
    print(f"area_um2 = {slow['area']:.1f}")
    print(f"utilisation_pct = {slow['utilisation']:.1f}")
    print(f"flow_cpu_seconds = {flow_cpu:.0f}")
    print(f"cpu_seconds = {cpu:.0f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
