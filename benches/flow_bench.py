#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_bench.py   routed slice, controller and byte, timed at both corners
# ------------------------------------------------------------------------------
"""Runs flow/run_flow.sh, then times the routed slice block, the routed
controller block and the routed byte in OpenROAD's OpenSTA with one corner
loaded per OpenROAD run. Prints the
figures only when the flow, every timing run and every report section were read.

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

FLOW_TIMEOUT = 240 * 60
STA_TIMEOUT = 10 * 60
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
CORNERS = ("slow", "fast")
SLICES = 8


class Level:
    """One hardened level of the flow: its names, constraints and result files."""

    def __init__(self, name, design, nickname, sdc):
        self.name = name
        self.design = design
        self.sdc = ROOT / sdc
        self.results = Path("results/asap7") / nickname / "base"
        self.logs = Path("logs/asap7") / nickname / "base"


BLOCK = Level("block", "dq_slice", "dq_byte_dq_slice", "flow/dq_slice/constraint.sdc")
CONTROL = Level("control", "dq_ctrl", "dq_byte_dq_ctrl", "flow/dq_ctrl/constraint.sdc")
TOP = Level("top", "dq_byte", "dq_byte", "flow/constraint.sdc")
LEVELS = (BLOCK, CONTROL, TOP)
ROUTED = "5_route.odb"
FLOORPLAN = "2_1_floorplan.odb"
ROUTE_LOG = "5_2_route.log"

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
PARASITICS_NOTE = ("note: parasitics from OpenRCX extraction of each routed level with the "
                   "platform's rules (rcx_patterns.rules), one rule set for both corners; the "
                   "byte reads the slices and the controller through their slow and fast "
                   "abstracts")

MARK = "flow_bench section"
SECTIONS = {
    "block": ["units", "setup", "hold", "area", "cells", "latency", "crossing"],
    "control": ["units", "setup", "hold", "area", "cells", "latency"],
    "top": ["units", "setup", "hold", "area", "cells", "latency"],
}
# hardened blocks that each level holds
MACROS = {"block": 0, "control": 0, "top": SLICES + 1}
# launch and capture clock of each crossing of a slice
CROSSINGS = [("rx_ck_div", "clk"), ("clk", "tx_ck_div"), ("clk", "rx_ck_div")]
SLICE_CLOCKS = ("clk", "rx_ck_div", "tx_ck_div")

STAGES = {"1": "synth", "2": "floorplan", "3": "place", "4": "cts", "5_1": "grt",
          "5_2": "route", "5_3": "route", "6": "finish", "generate_abstract": "abstract"}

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

# early and late clock arrival (ps) at a pin over the given edges, by clock
proc arrivals {{pin edges}} {{
    set vertex [lindex [$pin vertices] 0]
    set found {{}}
    foreach edge $edges {{
        foreach side {{min max}} {{
            dict for {{key time}} [::clock_arrival::edges $vertex $edge $side] {{
                set clock [lindex $key 0]
                set time [expr {{$time * 1e12}}]
                if {{[dict exists $found $clock $side]}} {{
                    set time [expr {{$side eq "min" ? min($time, [dict get $found $clock $side])
                                                   : max($time, [dict get $found $clock $side])}}]
                }}
                dict set found $clock $side $time
            }}
        }}
    }}
    return $found
}}

# earliest and latest latency of each clock over a set of sinks
proc report_latencies {{pins kind}} {{
    set spans {{}}
    foreach pin $pins {{
        if {{$kind eq "registers"}} {{
            set edges [::clock_arrival::active_edge [lindex [$pin vertices] 0]]
            if {{$edges eq ""}} continue
        }} else {{
            set edges {{rise fall}}
        }}
        dict for {{clock sides}} [arrivals $pin $edges] {{
            if {{![dict exists $sides min] || ![dict exists $sides max]}} continue
            set early [dict get $sides min]
            set late  [dict get $sides max]
            if {{[dict exists $spans $clock]}} {{
                lassign [dict get $spans $clock] low high
                set early [expr {{min($early, $low)}}]
                set late  [expr {{max($late, $high)}}]
            }}
            dict set spans $clock [list $early $late]
        }}
    }}
    dict for {{clock span}} $spans {{
        puts [format "latency %s %s %.2f %.2f" $clock $kind {{*}}$span]
    }}
}}

# slice and controller clock pins in the byte, and every other register
set slice_pins {{}}
foreach cell [get_cells -quiet -filter "ref_name == {slice}" *] {{
    foreach pin [get_pins -of_objects $cell] {{
        if {{[get_property $pin lib_pin_name] in {{clk rx_ck_div tx_ck_div}}}} {{
            lappend slice_pins $pin
        }}
    }}
}}
set control_pins {{}}
foreach cell [get_cells -quiet -filter "ref_name == {control}" *] {{
    lappend control_pins [get_pins -of_objects $cell -filter "lib_pin_name == clk"]
}}
set registers {{}}
foreach pin [all_registers -clock_pins] {{
    if {{[get_property [$pin instance] ref_name] ni {{{slice} {control}}}}} {{
        lappend registers $pin
    }}
}}

puts "{mark} units"
report_units
puts "{mark} setup"
report_worst_slack -max -digits 4
puts "{mark} hold"
report_worst_slack -min -digits 4
puts "{mark} area"
report_design_area
puts "{mark} cells"
set floorplan [odb::dbDatabase_create]
odb::read_db $floorplan {{{floorplan}}}
set cells 0
set blocks 0
foreach inst [[[$floorplan getChip] getBlock] getInsts] {{
    if {{[[$inst getMaster] isBlock]}} {{ incr blocks }} else {{ incr cells }}
}}
puts "cells $cells macros $blocks"
puts "{mark} latency"
report_latencies $registers registers
report_latencies $slice_pins macros
report_latencies $control_pins controller

report_checks -path_delay max -group_path_count 5 -digits 2 > {{{paths}}}
report_checks -path_delay min -group_path_count 5 -digits 2 >> {{{paths}}}
check_setup -verbose > {{{setup_check}}}
{crossing}puts "{mark} end"
"""

# The slices' crossings again, with the byte's own trees ahead of the slice
# pins as source latency: earliest and latest over the eight slices.
CROSSING_SCRIPT = """\
puts "{mark} crossing"
{latencies}
close [open {{{paths}}} w]
foreach {{launch capture}} {{{pairs}}} {{
    set ends [find_timing_paths -from [get_clocks $launch] -to [get_clocks $capture] \\
        -path_delay max -group_path_count 1]
    if {{![llength $ends]}} {{
        puts "crossing $launch $capture none"
    }} else {{
        puts [format "crossing %s %s %.4f" $launch $capture \\
            [sta::time_sta_ui [[lindex $ends 0] slack]]]
        report_checks -path_delay max -from [get_clocks $launch] -to [get_clocks $capture] \\
            -digits 2 >> {{{paths}}}
    }}
}}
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


def stage_cpu(logs):
    """CPU seconds of each flow stage, from the logs of one level by file name."""
    seconds = {}
    for name, text in logs.items():
        if name.endswith(".tmp.log"):
            continue
        stem = name[:-len(".log")]
        stage = STAGES.get(stem) or STAGES.get(stem[:3]) or STAGES.get(stem[:1])
        if stage is None:
            raise FlowReportError(f"log {name} belongs to no known stage")
        found = re.findall(r"CPU time: user (\S+) sys (\S+) \(", text)
        if len(found) != 1:
            raise FlowReportError(f"log {name} gives {len(found)} CPU times, expected one")
        user, system = found[0]
        seconds[stage] = (seconds.get(stage, 0.0) + _number(user, name)
                          + _number(system, name))
    if not seconds:
        raise FlowReportError("the flow left no stage logs")
    return seconds


def split_sections(text, names):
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
    missing = [name for name in list(names) + ["end"] if name not in sections]
    if missing:
        raise FlowReportError(f"report has no section {' '.join(missing)}")
    return sections


def _tool_message(line):
    return not line.strip() or line.lstrip().startswith(("[INFO", "[WARNING"))


def _matches(lines, pattern, section, ignore=None):
    """Matches of the section's result lines; any other text fails."""
    found = []
    for line in lines:
        if _tool_message(line):
            continue
        match = re.fullmatch(pattern, line.strip())
        if match:
            found.append(match)
        elif ignore is None or not re.fullmatch(ignore, line.strip()):
            raise FlowReportError(f"section {section}: line not understood: {line.strip()}")
    return found


def _one_match(lines, pattern, section, ignore=None):
    """The match of the section's one expected line; any other text fails."""
    found = _matches(lines, pattern, section, ignore)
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
    """Cells and macros of the level after the floorplan."""
    match = _one_match(lines, r"cells\s+(\d+)\s+macros\s+(\d+)", "cells")
    return int(match.group(1)), int(match.group(2))


def latencies(lines):
    """Earliest and latest clock arrival (ps) by clock and kind of sink."""
    spans = {}
    for match in _matches(lines, r"latency\s+(\S+)\s+(registers|macros|controller)\s+(\S+)\s+(\S+)",
                          "latency"):
        key = (match.group(1), match.group(2))
        if key in spans:
            raise FlowReportError(f"section latency: {key[0]} at {key[1]} given twice")
        early = _number(match.group(3), "latency")
        late = _number(match.group(4), "latency")
        if early > late:
            raise FlowReportError(f"section latency: {key[0]} arrives earliest after its latest")
        spans[key] = (early, late)
    if not spans:
        raise FlowReportError("section latency: no clock reaches a sink")
    return spans


def crossing_slacks(lines, scale):
    """Worst slack (ns) of each crossing of the slice, by launch and capture clock."""
    slacks = {}
    for match in _matches(lines, r"crossing\s+(\S+)\s+(\S+)\s+(\S+)", "crossing"):
        key = (match.group(1), match.group(2))
        if key in slacks:
            raise FlowReportError(f"section crossing: {key[0]} to {key[1]} given twice")
        if match.group(3) == "none":
            raise FlowReportError(f"section crossing: no path from {key[0]} to {key[1]}")
        slacks[key] = _number(match.group(3), "crossing") * scale
    missing = [f"{launch} to {capture}" for launch, capture in CROSSINGS
               if (launch, capture) not in slacks]
    if missing:
        raise FlowReportError(f"section crossing: no slack for {', '.join(missing)}")
    return slacks


def parse_timing(text, level):
    """Figures of one timing run of a level at one corner."""
    sections = split_sections(text, SECTIONS[level])
    scale = time_scale_ns(sections["units"])
    area, utilisation = design_area(sections["area"])
    cells, macros = cell_count(sections["cells"])
    figures = {
        "setup": worst_slack_ns(sections["setup"], "setup", scale),
        "hold": worst_slack_ns(sections["hold"], "hold", scale),
        "area": area,
        "utilisation": utilisation,
        "cells": cells,
        "macros": macros,
        "latency": latencies(sections["latency"]),
    }
    if level == "block":
        figures["crossing"] = crossing_slacks(sections["crossing"], scale)
    return figures


def worst(timed, kind):
    """Smallest figure of a kind over the timing runs, with the run that gave it."""
    if not timed:
        raise FlowReportError("no corner was timed")
    name = min(timed, key=lambda run: timed[run][kind])
    return timed[name][kind], name


def span(spans, clocks, kind):
    """Earliest and latest arrival over the named clocks at one kind of sink."""
    found = [spans[(clock, kind)] for clock in clocks if (clock, kind) in spans]
    if len(found) != len(clocks):
        missing = [clock for clock in clocks if (clock, kind) not in spans]
        raise FlowReportError(f"no latency of {' '.join(missing)} at the {kind}")
    return min(early for early, _ in found), max(late for _, late in found)


def slice_latencies(timed, pins, corner):
    """Latency of each slice clock at the slice's registers, alone and in the byte, and of
    clk at the controller's registers, alone and in the byte."""
    block = timed[("block", corner)]["latency"]
    found = {}
    for clock in SLICE_CLOCKS:
        early, late = span(block, [clock], "registers")
        pin_early, pin_late = pins[corner][clock]
        found[f"{clock}_block"] = (early, late)
        found[f"{clock}_slice_pins"] = (pin_early, pin_late)
        found[f"{clock}_byte"] = (early + pin_early, late + pin_late)
    early, late = span(timed[("control", corner)]["latency"], ["clk"], "registers")
    pin_early, pin_late = span(timed[("top", corner)]["latency"], ["clk"], "controller")
    found["clk_control_block"] = (early, late)
    found["clk_controller"] = (early + pin_early, late + pin_late)
    return found


def slice_pin_latencies(top):
    """Earliest and latest arrival of each slice clock at the slice pins in the byte."""
    bits = range(SLICES)
    return {
        "clk": span(top["latency"], ["clk"], "macros"),
        "rx_ck_div": span(top["latency"], [f"rx_ck_div_{bit}" for bit in bits], "macros"),
        "tx_ck_div": span(top["latency"], [f"tx_ck_div_{bit}" for bit in bits], "macros"),
    }


def summarise(timed, pins):
    """Worst slacks over levels and corners, cell counts and clock latencies."""
    for (level, corner), timing in timed.items():
        expected = MACROS[level]
        if timing["macros"] != expected:
            raise FlowReportError(f"the {level} floorplan holds {timing['macros']} macros, "
                                  f"expected {expected}")
    missing = [f"{level.name} {corner}" for level in LEVELS for corner in CORNERS
               if (level.name, corner) not in timed]
    if missing:
        raise FlowReportError(f"no timing run of {', '.join(missing)}")
    setups = {f"{level} {corner}": {"setup": timing["setup"]}
              for (level, corner), timing in timed.items()}
    for corner in CORNERS:
        setups[f"byte crossings {corner}"] = {
            "setup": min(timed[("block", corner)]["crossing"].values())}
    setup, setup_run = worst(setups, "setup")
    hold, hold_run = worst({f"{level} {corner}": timing
                            for (level, corner), timing in timed.items()}, "hold")
    cells = {level.name: timed[(level.name, "slow")]["cells"] for level in LEVELS}
    cells["byte"] = SLICES * cells["block"] + cells["control"] + cells["top"]
    return {
        "setup": setup, "setup_run": setup_run, "hold": hold, "hold_run": hold_run,
        "cells": cells,
        "latency": {corner: slice_latencies(timed, pins, corner) for corner in CORNERS},
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def fail(message):
    print(f"flow bench could not run: {message}", file=sys.stderr)
    sys.exit(1)


def stop_group():
    """Stops every other process of the bench's process group, the bench excepted."""
    previous = signal.signal(signal.SIGTERM, signal.SIG_IGN)
    try:
        os.killpg(os.getpgrp(), signal.SIGTERM)
    finally:
        signal.signal(signal.SIGTERM, previous)


def run(command, log_path, timeout, env=None):
    """Runs a command in the bench's own process group, its output into log_path.

    The command stays in the group, so that a caller which stops the group on
    its own time-out (signoff does) stops the flow's tools with the bench."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT,
                                   env=env)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            stop_group()
            process.wait()
            raise FlowReportError(f"{command[0]} passed its time-out of {timeout} s "
                                  f"(see {log_path})") from None
    if code != 0:
        raise FlowReportError(f"{' '.join(map(str, command))} exited with {code} (see {log_path})")


def crossing_script(pins, paths):
    """Tcl that times the slice's crossings behind the byte's trees."""
    lines = []
    for clock in SLICE_CLOCKS:
        early, late = pins[clock]
        lines.append(f"set_clock_latency -source -early {early:.2f} [get_clocks {clock}]")
        lines.append(f"set_clock_latency -source -late {late:.2f} [get_clocks {clock}]")
    pairs = " ".join(f"{launch} {capture}" for launch, capture in CROSSINGS)
    return CROSSING_SCRIPT.format(mark=MARK, latencies="\n".join(lines), pairs=pairs,
                                  paths=paths)


def time_level(level, corner, flow_home, flow_work, work, pins=None):
    libs = [flow_home / LIB_DIR / name for name in CORNER_LIBS[corner]]
    env = None
    if level is TOP:
        for block in (BLOCK, CONTROL):
            libs.append(flow_work / block.results / f"{block.design}_{corner}.lib")
        # the byte's port budgets read both corners' block trees, as in the flow
        env = dict(os.environ)
        for name in CORNER_LIBS:
            block_libs = [flow_work / block.results / f"{block.design}_{name}.lib"
                          for block in (BLOCK, CONTROL)]
            for path in block_libs:
                if not path.is_file():
                    raise FlowReportError(f"no Liberty {path}")
            env[f"ADDITIONAL_{name.upper()}_LIBS"] = " ".join(map(str, block_libs))
    for path in libs:
        if not path.is_file():
            raise FlowReportError(f"no Liberty {path}")
    stem = f"{level.name}_{corner}"
    script = work / f"sta_{stem}.tcl"
    report = work / f"sta_{stem}.log"
    script.write_text(STA_SCRIPT.format(
        odb=flow_work / level.results / ROUTED, floorplan=flow_work / level.results / FLOORPLAN,
        libs=" ".join(str(path) for path in libs), rules=flow_home / RCX_RULES,
        spef=work / f"{stem}.spef", sdc=level.sdc, early=DERATE_EARLY, late=DERATE_LATE,
        mark=MARK, slice=BLOCK.design, control=CONTROL.design,
        crossing=crossing_script(pins, work / f"paths_{stem}_in_byte.rpt") if pins else "",
        paths=work / f"paths_{stem}.rpt", setup_check=work / f"check_setup_{stem}.rpt"))
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
        report, STA_TIMEOUT, env)
    return parse_timing(report.read_text(), level.name)


def level_files(level, flow_work):
    """The routed database and the route log of a level, and its stage CPU seconds."""
    for path in (flow_work / level.results / ROUTED, flow_work / level.logs / ROUTE_LOG):
        if not path.is_file():
            raise FlowReportError(f"the flow left no {path}")
    logs = {path.name: path.read_text() for path in (flow_work / level.logs).glob("*.log")}
    return route_violations(logs[ROUTE_LOG]), stage_cpu(logs)


def arguments(argv):
    parser = argparse.ArgumentParser(description="routed slice and byte through the stock "
                                                 "flow, timed")
    parser.add_argument("--skip-flow", action="store_true",
                        help="time the routed levels already in the work folder")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR")
                        or str(ROOT / "build/flow_bench"))
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv[1:])
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        fail("FLOW_HOME does not name the ORFS flow directory")
    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_work = work / "flow"
    env = dict(os.environ, FLOW_WORK=str(flow_work), OPENBLAS_NUM_THREADS="1")

    try:
        if not options.skip_flow:
            run([str(FLOW_SCRIPT)], work / "flow.log", FLOW_TIMEOUT, env)
        flow_cpu = sum(os.times()[2:4])
        violations, stages = {}, {}
        for level in LEVELS:
            violations[level.name], stages[level.name] = level_files(level, flow_work)
        timed = {}
        for corner in CORNERS:
            timed[("top", corner)] = time_level(TOP, corner, flow_home, flow_work, work)
        pins = {corner: slice_pin_latencies(timed[("top", corner)]) for corner in CORNERS}
        for corner in CORNERS:
            timed[("block", corner)] = time_level(BLOCK, corner, flow_home, flow_work, work,
                                                  pins[corner])
            timed[("control", corner)] = time_level(CONTROL, corner, flow_home, flow_work,
                                                    work)
        figures = summarise(timed, pins)
    except (FlowReportError, OSError) as exc:
        fail(str(exc))
    cpu = sum(os.times()[2:4])

    print(PARASITICS_NOTE)
    print(f"note: {DERATE_EARLY:g} early and {DERATE_LATE:g} late derate on cells and nets; "
          f"worst setup at {figures['setup_run']}, worst hold at {figures['hold_run']}")
    print("note: byte crossings are the slice's crossings with the byte's clock trees ahead "
          "of the slice pins as source latency, earliest and latest over the eight slices")
    print("note: latencies in ps from each clock's source pin, earliest and latest; the byte "
          "figures add the byte's tree to the slice pins and the slice's own tree")
    for (level, corner), timing in timed.items():
        print(f"setup_slack_{level}_{corner}_ns = {timing['setup']:.4f}")
        print(f"hold_slack_{level}_{corner}_ns = {timing['hold']:.4f}")
    for corner in CORNERS:
        for (launch, capture), slack in timed[("block", corner)]["crossing"].items():
            print(f"crossing_{launch}_to_{capture}_byte_{corner}_ns = {slack:.4f}")
    for corner in CORNERS:
        for name, (early, late) in figures["latency"][corner].items():
            print(f"latency_{name}_{corner}_min_ps = {early:.1f}")
            print(f"latency_{name}_{corner}_max_ps = {late:.1f}")
    for name in ("block", "control", "top", "byte"):
        print(f"cells_{name} = {figures['cells'][name]}")
    for level in ("block", "control", "top"):
        timing = timed[(level, "slow")]
        print(f"area_{level}_um2 = {timing['area']:.1f}")
        print(f"utilisation_{level}_pct = {timing['utilisation']:.1f}")
        print(f"route_violations_{level} = {violations[level]}")
        for stage, seconds in stages[level].items():
            print(f"flow_cpu_{level}_{stage}_seconds = {seconds:.0f}")
    print(f"flow_cpu_seconds = {flow_cpu:.0f}")
    print(f"cpu_seconds = {cpu:.0f}")
    print(f"setup_slack_ns = {figures['setup']:.4f}")
    print(f"hold_slack_ns = {figures['hold']:.4f}")
    print(f"route_violations = {sum(violations.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
