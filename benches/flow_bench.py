#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_bench.py   routed levels of the byte, timed at both corners
# ------------------------------------------------------------------------------
"""Runs flow/run_flow.sh, then times each routed level (the slice block, the
controller block when it is hardened, and the byte) in OpenROAD's OpenSTA with
one corner loaded per OpenROAD run. Prints the figures only when the flow,
every timing run and every report section were read.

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
FLOW_CONFIG = ROOT / "flow/config.mk"

FLOW_TIMEOUT = 240 * 60
STA_TIMEOUT = 10 * 60
SETTING_TIMEOUT = 60
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
CORNERS = ("slow", "fast")
SLICES = 8


class Level:
    """One routed level of the flow: its names, constraints and result files."""

    def __init__(self, name, design, nickname, sdc):
        self.name = name
        self.design = design
        self.sdc = ROOT / sdc
        self.results = Path("results/asap7") / nickname / "base"
        self.logs = Path("logs/asap7") / nickname / "base"


SLICE = Level("slice", "dq_slice", "dq_byte_dq_slice", "flow/dq_slice/constraint.sdc")
CONTROL = Level("control", "dq_ctrl", "dq_byte_dq_ctrl", "flow/dq_ctrl/constraint.sdc")
TOP = Level("top", "dq_byte", "dq_byte", "flow/constraint.sdc")
# levels for each value of DQ_CONTROLLER (flow/controller.mk)
STRUCTURES = {"hardened": (SLICE, CONTROL, TOP), "flat": (SLICE, TOP)}

ROUTED = "5_route.odb"
FLOORPLAN = "2_1_floorplan.odb"
ROUTE_LOG = "5_2_route.log"
GLOBAL_ROUTE_LOG = "5_1_grt.log"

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

NOTES = {
    "parasitics": "parasitics from OpenRCX extraction of each routed level with the platform's "
                  "rules (rcx_patterns.rules), one rule set for both corners; the byte reads its "
                  "blocks through their slow and fast abstracts",
    "crossings": "byte crossings are the slice's crossings timed again with the byte's clock "
                 "trees ahead of the slice pins as source latency, earliest and latest over the "
                 "eight slices; read is the max side (setup, recovery), overwrite the min side "
                 "(hold, removal)",
    "latency": "latencies in ps from each clock's source pin, earliest and latest; tree is a "
               "block's own tree from its pin, pins the byte's tree to the block pins, "
               "registers the two together",
    "hardened": "controller hardened as a block; nets are those between each slice's pins and "
                "the controller block's pins, traced through the byte's buffers and inverters; "
                "a controller net into one slice is that slice's select, into several a "
                "broadcast; nets from the byte's pins and tie cells are not counted",
    "flat": "controller flat in the byte; nets are those between each slice's pins and the "
            "byte's own logic cells (the controller's), traced through buffers and inverters; "
            "a net from that logic into one slice is that slice's select, into several a "
            "broadcast; nets from the byte's pins, tie cells and the clock trees are not "
            "counted, and logic that synthesis duplicated counts once for each copy",
}

MARK = "flow_bench section"
COMMON_SECTIONS = ["units", "setup", "hold", "area", "cells", "latency"]
SECTIONS = {
    "slice": COMMON_SECTIONS + ["bounds", "crossing"],
    "control": COMMON_SECTIONS,
    "top": COMMON_SECTIONS + ["nets"],
}
SLICE_CLOCKS = ("clk", "rx_ck_div", "tx_ck_div")
BIT_CLOCKS = ("rx_ck_div", "tx_ck_div")
# every launch and capture pair between clk and a bit clock, either way
CROSSING_PAIRS = [pair for bit_clock in BIT_CLOCKS
                  for pair in (("clk", bit_clock), (bit_clock, "clk"))]
SIDES = {"max": "read", "min": "overwrite"}

STAGES = {"1": "synth", "2": "floorplan", "3": "place", "4": "cts", "5_1": "grt",
          "5_2": "route", "5_3": "route", "6": "finish", "generate_abstract": "abstract",
          "generate_abstract_corners": "abstract"}

STA_SCRIPT = r"""read_db {{{odb}}}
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
# the gear clear's release and its removal are crossings too
set sta_recovery_removal_checks_enabled 1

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
{extra}puts "{mark} end"
"""

# Nets between the slices and the controller's side of the byte: the
# controller block's pins, or with a flat controller every logic cell of the
# byte. Buffers and inverters join the nets on either side into one.
NETS_SCRIPT = r"""puts "{mark} nets"
set block [ord::get_db_block]
set passes {{}}
proc passes_on {{master}} {{
    upvar #0 passes passes
    set name [$master getName]
    if {{![dict exists $passes $name]}} {{
        set cell [sta::find_liberty_cell $name]
        set passing [expr {{$cell ne "NULL" && ([$cell is_buffer] || [$cell is_inverter])}}]
        dict set passes $name $passing
    }}
    return [dict get $passes $name]
}}
proc signal_terms {{inst}} {{
    set terms {{}}
    foreach term [$inst getITerms] {{
        if {{[$term getSigType] ni {{POWER GROUND}} && [$term getNet] ne "NULL"}} {{
            lappend terms $term
        }}
    }}
    return $terms
}}
proc find_root {{net}} {{
    upvar #0 joined joined
    while {{[dict exists $joined $net]}} {{ set net [dict get $joined $net] }}
    return $net
}}

set joined {{}}
foreach inst [$block getInsts] {{
    if {{[[$inst getMaster] isBlock] || ![passes_on [$inst getMaster]]}} continue
    set roots {{}}
    foreach term [signal_terms $inst] {{ lappend roots [find_root [[$term getNet] getId]] }}
    if {{[llength $roots] == 2 && [lindex $roots 0] != [lindex $roots 1]}} {{
        dict set joined [lindex $roots 1] [lindex $roots 0]
    }}
}}

set ends {{}}
set slices {{}}
foreach inst [$block getInsts] {{
    set master [$inst getMaster]
    set terms [signal_terms $inst]
    if {{[$master isBlock]}} {{
        switch -- [$master getName] {{
            {slice}   {{ set kind slice; lappend slices [$inst getName] }}
            {control} {{ set kind control }}
            default   {{ set kind other }}
        }}
    }} elseif {{[passes_on $master]}} {{
        continue
    }} else {{
        set kind tie
        foreach term $terms {{ if {{[$term getIoType] eq "INPUT"}} {{ set kind {logic} }} }}
    }}
    foreach term $terms {{
        switch -- [$term getIoType] {{
            OUTPUT  {{ set role driver }}
            INPUT   {{ set role sink }}
            default {{ continue }}
        }}
        dict lappend ends [find_root [[$term getNet] getId]] [list $role $kind [$inst getName]]
    }}
}}

set to_control {{}}
set select {{}}
foreach name $slices {{
    dict set to_control $name 0
    dict set select $name 0
}}
set broadcast 0
dict for {{root found}} $ends {{
    set drivers [lsearch -all -inline -index 0 $found driver]
    if {{[llength $drivers] > 1}} {{ error "nets: net $root has [llength $drivers] drivers" }}
    if {{![llength $drivers]}} continue
    lassign [lindex $drivers 0] role kind name
    set reached {{}}
    set controlled 0
    foreach sink [lsearch -all -inline -index 0 $found sink] {{
        lassign $sink role sink_kind sink_name
        if {{$sink_kind eq "slice" && $sink_name ni $reached}} {{ lappend reached $sink_name }}
        if {{$sink_kind eq "control"}} {{ set controlled 1 }}
    }}
    if {{$kind eq "slice" && $controlled}} {{
        dict incr to_control $name
    }} elseif {{$kind eq "control" && [llength $reached] > 1}} {{
        incr broadcast
    }} elseif {{$kind eq "control" && [llength $reached] == 1}} {{
        dict incr select [lindex $reached 0]
    }}
}}
foreach name [lsort -dictionary $slices] {{
    puts "nets slice $name [dict get $to_control $name] [dict get $select $name]"
}}
puts "nets broadcast $broadcast"
"""

# The slice's crossings again, with the byte's own trees ahead of the slice
# pins as source latency: earliest and latest over the eight slices. The
# exceptions come back from write_sdc one command a line, whatever the SDC's
# own syntax, so that the bench can tell which crossings the SDC bounds.
CROSSING_SCRIPT = r"""puts "{mark} bounds"
write_sdc -no_timestamp {{{written}}}
set file [open {{{written}}}]
set command ""
foreach line [split [read $file] "\n"] {{
    append command " " [string trimright $line "\\"]
    if {{[string index $line end] eq "\\"}} continue
    if {{[regexp {{^\s*set_(max_delay|min_delay|false_path|multicycle_path)\M}} $command]}} {{
        puts "bound [string trim [regsub -all {{\s+}} $command {{ }}]]"
    }}
    set command ""
}}
close $file

puts "{mark} crossing"
{latencies}
close [open {{{paths}}} w]
foreach {{launch capture}} {{{pairs}}} {{
    foreach side {{max min}} {{
        set ends [find_timing_paths -from [get_clocks $launch] -to [get_clocks $capture] \
            -path_delay $side -group_path_count 100000 -endpoint_path_count 1]
        set worst {{}}
        foreach end $ends {{
            set role [string map {{" " _}} [$end check_role]]
            set slack [sta::time_sta_ui [$end slack]]
            set kind [expr {{[$end is_path_delay] ? "bounded" : "edges"}}]
            if {{[dict exists $worst $role]}} {{
                lassign [dict get $worst $role] low was
                set slack [expr {{min($slack, $low)}}]
                if {{$was eq "edges"}} {{ set kind edges }}
            }}
            dict set worst $role [list $slack $kind]
        }}
        if {{![dict size $worst]}} {{
            puts "crossing $launch $capture $side none"
            continue
        }}
        dict for {{role found}} $worst {{
            puts [format "crossing %s %s %s %s %.4f %s" $launch $capture $side $role {{*}}$found]
        }}
        report_checks -path_delay $side -from [get_clocks $launch] -to [get_clocks $capture] \
            -digits 2 >> {{{paths}}}
    }}
}}
"""


class FlowReportError(Exception):
    """A report that is missing, incomplete or not understood."""


# ------------------------------------------------------------------------------
# Structure
# ------------------------------------------------------------------------------

def structure(controller, blocks):
    """The levels of the flow for a controller setting and the byte's blocks."""
    if controller not in STRUCTURES:
        raise FlowReportError(f"DQ_CONTROLLER is '{controller}', not one of "
                              f"{', '.join(STRUCTURES)}")
    levels = STRUCTURES[controller]
    expected = sorted(level.design for level in levels if level is not TOP)
    if sorted(blocks) != expected:
        raise FlowReportError(f"flow/config.mk hardens {' '.join(blocks) or 'no block'} for a "
                              f"{controller} controller, expected {' '.join(expected)}")
    return levels


def flow_setting(name):
    """A variable of the byte's flow configuration, as make resolves it."""
    command = ["make", "--no-print-directory", "-s", "-f", str(FLOW_CONFIG),
               "--eval", f"dq-show: ; @echo $({name})", "dq-show"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=SETTING_TIMEOUT,
                              cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise FlowReportError(f"make did not resolve {name} within {SETTING_TIMEOUT} s") from None
    if done.returncode != 0:
        raise FlowReportError(f"make could not resolve {name}: {done.stderr.strip()}")
    return done.stdout.strip()


# ------------------------------------------------------------------------------
# Flow logs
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


def global_route_um(log_text):
    """Wire length (um) of the global router's last total, from its log."""
    totals = re.findall(r"^\[INFO GRT-0018\] Total wirelength:\s*(.*?)\s*$", log_text,
                        re.MULTILINE)
    if not totals:
        raise FlowReportError("the global route log gives no total wire length")
    match = re.fullmatch(r"(\d+(?:\.\d+)?)\s+um", totals[-1])
    if not match:
        raise FlowReportError(f"global route length '{totals[-1]}' is not a length in um")
    return _number(match.group(1), "global route length")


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


# ------------------------------------------------------------------------------
# Timing reports
# ------------------------------------------------------------------------------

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


def _option_clocks(text, option):
    """Clocks named after one option (-from, -to) of a written SDC command."""
    parts = re.split(r"\s(-(?:rise_|fall_)?(?:from|to|through))(?=\s)", " " + text)
    names = []
    for keyword, value in zip(parts[1::2], parts[2::2]):
        if keyword.endswith(option):
            names += re.findall(r"get_clocks\s+\{?([^\s{}\[\]]+)\}?", value)
    return names


def sdc_bounds(lines):
    """How the slice's SDC bounds each crossing pair, by side: the exception
    (max_delay, min_delay, multicycle_path or false_path) that governs it."""
    bounds = {}
    pattern = r"bound\s+set_(max_delay|min_delay|false_path|multicycle_path)(\s.*)"
    for match in _matches(lines, pattern, "bounds"):
        command, text = match.groups()
        flags = set(re.findall(r"(?<!\S)-(setup|hold)(?!\S)", text))
        if command == "max_delay":
            sides = ["read"]
        elif command == "min_delay":
            sides = ["overwrite"]
        elif command == "multicycle_path":
            sides = ["overwrite"] if "hold" in flags else ["read"]
        else:
            sides = [side for flag, side in (("setup", "read"), ("hold", "overwrite"))
                     if not flags or flag in flags]
        for launch in _option_clocks(text, "from"):
            for capture in _option_clocks(text, "to"):
                if (launch, capture) not in CROSSING_PAIRS:
                    continue
                for side in sides:
                    held = bounds.setdefault((launch, capture), {}).get(side)
                    # a false path overrides every other exception
                    if held != "false_path":
                        bounds[(launch, capture)][side] = command
    if not bounds:
        raise FlowReportError("section bounds: the slice's SDC bounds no crossing between clk "
                              "and a bit clock")
    return bounds


def crossing_slacks(lines, bounds, scale):
    """Worst slack (ns) of each bounded crossing by side and check, from the byte
    crossing runs; every bounded side needs a path, and a crossing with paths
    needs a bound."""
    timed = {}
    pattern = (r"crossing\s+(\S+)\s+(\S+)\s+(max|min)\s+"
               r"(?:(none)|([a-z_]+)\s+(\S+)\s+(bounded|edges))")
    for match in _matches(lines, pattern, "crossing"):
        launch, capture, side, none, role, slack, kind = match.groups()
        key = ((launch, capture), SIDES[side])
        found = timed.setdefault(key, {})
        if none:
            if found:
                raise FlowReportError(f"section crossing: {launch} to {capture} {side} is both "
                                      f"timed and without paths")
            found[None] = None
            continue
        if None in found or role in found:
            raise FlowReportError(f"section crossing: {launch} to {capture} {side} {role} "
                                  f"given twice")
        if kind == "edges":
            raise FlowReportError(f"section crossing: {launch} to {capture} has {role} ends "
                                  f"timed against the clock edges, with no bound")
        found[role] = _number(slack, "crossing") * scale
    missing = [f"{launch} to {capture} ({side})" for launch, capture in CROSSING_PAIRS
               for side in SIDES.values() if ((launch, capture), side) not in timed]
    if missing:
        raise FlowReportError(f"section crossing: no report of {', '.join(missing)}")

    slacks = {}
    for pair in CROSSING_PAIRS:
        launch, capture = pair
        if pair not in bounds:
            if any(None not in timed[(pair, side)] for side in SIDES.values()):
                raise FlowReportError(f"section crossing: {launch} to {capture} has paths "
                                      f"but the slice's SDC does not bound them")
            continue
        for side in SIDES.values():
            if bounds[pair].get(side) == "false_path":
                raise FlowReportError(f"the {side} side of {launch} to {capture} is a false "
                                      f"path in the slice's SDC")
            found = timed[(pair, side)]
            if None in found:
                raise FlowReportError(f"section crossing: no {side} path from {launch} to "
                                      f"{capture}")
            slacks.setdefault(pair, {})[side] = found
    return slacks


def net_counts(lines):
    """Nets from each slice to the controller and the controller's selects into it
    by bit, and the controller's broadcast nets."""
    slices = {}
    broadcast = None
    pattern = r"nets\s+(?:slice\s+(\S+)\s+(\d+)\s+(\d+)|broadcast\s+(\d+))"
    for match in _matches(lines, pattern, "nets"):
        name, to_control, select, shared = match.groups()
        if shared is not None:
            if broadcast is not None:
                raise FlowReportError("section nets: broadcast given twice")
            broadcast = int(shared)
            continue
        found = re.fullmatch(r"lane\\?\[(\d+)\\?\]\.bit_logic", name)
        if not found:
            raise FlowReportError(f"section nets: {name} is no slice instance")
        bit = int(found.group(1))
        if bit in slices:
            raise FlowReportError(f"section nets: slice {bit} given twice")
        slices[bit] = {"to_control": int(to_control), "select": int(select)}
    if broadcast is None:
        raise FlowReportError("section nets: no broadcast count")
    if sorted(slices) != list(range(SLICES)):
        raise FlowReportError(f"section nets: slices {sorted(slices)}, expected 0 to "
                              f"{SLICES - 1}")
    return {"slices": slices, "broadcast": broadcast}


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
    if "crossing" in SECTIONS[level]:
        figures["crossing"] = crossing_slacks(sections["crossing"],
                                              sdc_bounds(sections["bounds"]), scale)
    if "nets" in SECTIONS[level]:
        figures["nets"] = net_counts(sections["nets"])
    return figures


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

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


def _added(first, second):
    return first[0] + second[0], first[1] + second[1]


def level_latencies(timed, pins, corner, levels):
    """Each block's own tree, the byte's tree to its pins and the two together:
    the slice's three clocks, and clk at the controller's registers."""
    found = {}
    for clock in SLICE_CLOCKS:
        tree = span(timed[("slice", corner)]["latency"], [clock], "registers")
        found[f"{clock}_slice_tree"] = tree
        found[f"{clock}_slice_pins"] = pins[corner][clock]
        found[f"{clock}_slice_registers"] = _added(tree, pins[corner][clock])
    top = timed[("top", corner)]["latency"]
    if CONTROL in levels:
        tree = span(timed[("control", corner)]["latency"], ["clk"], "registers")
        pin = span(top, ["clk"], "controller")
        found["clk_control_tree"] = tree
        found["clk_control_pin"] = pin
        found["clk_control_registers"] = _added(tree, pin)
    else:
        found["clk_control_registers"] = span(top, ["clk"], "registers")
    return found


def slice_pin_latencies(top):
    """Earliest and latest arrival of each slice clock at the slice pins in the byte."""
    bits = range(SLICES)
    return {
        "clk": span(top["latency"], ["clk"], "macros"),
        "rx_ck_div": span(top["latency"], [f"rx_ck_div_{bit}" for bit in bits], "macros"),
        "tx_ck_div": span(top["latency"], [f"tx_ck_div_{bit}" for bit in bits], "macros"),
    }


def _side_worst(checks):
    return min(checks.values())


def summarise(timed, pins, levels):
    """Worst slacks over levels, corners and byte crossings, cells, latencies and nets."""
    missing = [f"{level.name} {corner}" for level in levels for corner in CORNERS
               if (level.name, corner) not in timed]
    if missing:
        raise FlowReportError(f"no timing run of {', '.join(missing)}")
    strays = [f"{name} {corner}" for name, corner in timed
              if name not in [level.name for level in levels]]
    if strays:
        raise FlowReportError(f"timing runs of {', '.join(strays)} belong to no level")
    blocks = [level for level in levels if level is not TOP]
    for (level, corner), timing in timed.items():
        expected = SLICES + len(blocks) - 1 if level == "top" else 0
        if timing["macros"] != expected:
            raise FlowReportError(f"the {level} floorplan holds {timing['macros']} macros, "
                                  f"expected {expected}")

    setups = {f"{level} {corner}": timing["setup"] for (level, corner), timing in timed.items()}
    holds = {f"{level} {corner}": timing["hold"] for (level, corner), timing in timed.items()}
    for corner in CORNERS:
        for (launch, capture), sides in timed[("slice", corner)]["crossing"].items():
            run = f"byte crossing {launch} to {capture} {corner}"
            setups[run] = _side_worst(sides["read"])
            holds[run] = _side_worst(sides["overwrite"])
    setup, setup_run = worst({run: {"slack": slack} for run, slack in setups.items()}, "slack")
    hold, hold_run = worst({run: {"slack": slack} for run, slack in holds.items()}, "slack")

    cells = {level.name: timed[(level.name, "slow")]["cells"] for level in levels}
    cells["byte"] = (SLICES * cells["slice"] + cells["top"]
                     + sum(cells[level.name] for level in blocks if level is not SLICE))
    nets = {corner: timed[("top", corner)]["nets"] for corner in CORNERS}
    if nets["slow"] != nets["fast"]:
        raise FlowReportError("the byte's nets differ between its two timing runs")
    return {
        "setup": setup, "setup_run": setup_run, "hold": hold, "hold_run": hold_run,
        "cells": cells, "nets": nets["slow"],
        "latency": {corner: level_latencies(timed, pins, corner, levels) for corner in CORNERS},
    }


def report(controller, levels, timed, figures, flow):
    """The bench's printed lines: notes, then figures."""
    lines = [f"note: {NOTES['parasitics']}",
             f"note: {DERATE_EARLY:g} early and {DERATE_LATE:g} late derate on cells and nets; "
             f"worst setup at {figures['setup_run']}, worst hold at {figures['hold_run']}",
             f"note: {NOTES['crossings']}", f"note: {NOTES['latency']}",
             f"note: {NOTES[controller]}",
             "note: global route lengths are the global router's total wire length (um)"]
    for level in levels:
        for corner in CORNERS:
            timing = timed[(level.name, corner)]
            lines.append(f"setup_slack_{level.name}_{corner}_ns = {timing['setup']:.4f}")
            lines.append(f"hold_slack_{level.name}_{corner}_ns = {timing['hold']:.4f}")
    for corner in CORNERS:
        for (launch, capture), sides in timed[("slice", corner)]["crossing"].items():
            stem = f"crossing_{launch}_to_{capture}"
            for side, checks in sides.items():
                lines.append(f"{stem}_{side}_byte_{corner}_ns = {_side_worst(checks):.4f}")
                for role, slack in sorted(checks.items()):
                    lines.append(f"{stem}_{role}_byte_{corner}_ns = {slack:.4f}")
    for corner in CORNERS:
        for name, (early, late) in figures["latency"][corner].items():
            lines.append(f"latency_{name}_{corner}_min_ps = {early:.1f}")
            lines.append(f"latency_{name}_{corner}_max_ps = {late:.1f}")
    nets = figures["nets"]
    for bit, counts in sorted(nets["slices"].items()):
        lines.append(f"nets_slice_{bit}_to_control = {counts['to_control']}")
        lines.append(f"nets_slice_{bit}_select = {counts['select']}")
    lines.append(f"nets_to_control_max = "
                 f"{max(counts['to_control'] for counts in nets['slices'].values())}")
    lines.append(f"nets_select_max = "
                 f"{max(counts['select'] for counts in nets['slices'].values())}")
    lines.append(f"nets_broadcast = {nets['broadcast']}")
    for level in levels:
        lines.append(f"cells_{level.name} = {figures['cells'][level.name]}")
    lines.append(f"cells_byte = {figures['cells']['byte']}")
    for level in levels:
        timing = timed[(level.name, "slow")]
        lines.append(f"area_{level.name}_um2 = {timing['area']:.1f}")
        lines.append(f"utilisation_{level.name}_pct = {timing['utilisation']:.1f}")
        lines.append(f"route_violations_{level.name} = {flow['violations'][level.name]}")
        lines.append(f"global_route_{level.name}_um = {flow['global_route'][level.name]:.0f}")
        for stage, seconds in flow["stages"][level.name].items():
            lines.append(f"flow_cpu_{level.name}_{stage}_seconds = {seconds:.0f}")
        lines.append(f"flow_cpu_{level.name}_seconds = "
                     f"{sum(flow['stages'][level.name].values()):.0f}")
    lines.append(f"flow_cpu_seconds = {flow['flow_cpu']:.0f}")
    lines.append(f"cpu_seconds = {flow['cpu']:.0f}")
    lines.append(f"setup_slack_ns = {figures['setup']:.4f}")
    lines.append(f"hold_slack_ns = {figures['hold']:.4f}")
    lines.append(f"route_violations = {sum(flow['violations'].values())}")
    return lines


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


def crossing_script(pins, paths, written):
    """Tcl that reads back the slice's exceptions and times its crossings behind
    the byte's trees."""
    lines = []
    for clock in SLICE_CLOCKS:
        early, late = pins[clock]
        lines.append(f"set_clock_latency -source -early {early:.2f} [get_clocks {clock}]")
        lines.append(f"set_clock_latency -source -late {late:.2f} [get_clocks {clock}]")
    pairs = " ".join(f"{launch} {capture}" for launch, capture in CROSSING_PAIRS)
    return CROSSING_SCRIPT.format(mark=MARK, latencies="\n".join(lines), pairs=pairs,
                                  paths=paths, written=written)


def nets_script(controller):
    """Tcl that counts the nets between the slices and the controller's side."""
    logic = "control" if controller == "flat" else "logic"
    return NETS_SCRIPT.format(mark=MARK, slice=SLICE.design, control=CONTROL.design,
                              logic=logic)


def timing_script(level, corner, levels, controller, flow_home, flow_work, work, pins=None):
    """Tcl of one timing run, with the Liberty it reads."""
    blocks = [block for block in levels if block is not TOP]
    libs = [flow_home / LIB_DIR / name for name in CORNER_LIBS[corner]]
    stem = f"{level.name}_{corner}"
    extra = ""
    if level is TOP:
        libs += [flow_work / block.results / f"{block.design}_{corner}.lib" for block in blocks]
        extra = nets_script(controller)
    elif level is SLICE:
        extra = crossing_script(pins, work / f"paths_{stem}_in_byte.rpt",
                                work / f"written_{stem}.sdc")
    text = STA_SCRIPT.format(
        odb=flow_work / level.results / ROUTED, floorplan=flow_work / level.results / FLOORPLAN,
        libs=" ".join(str(path) for path in libs), rules=flow_home / RCX_RULES,
        spef=work / f"{stem}.spef", sdc=level.sdc, early=DERATE_EARLY, late=DERATE_LATE,
        mark=MARK, slice=SLICE.design, control=CONTROL.design, extra=extra,
        paths=work / f"paths_{stem}.rpt", setup_check=work / f"check_setup_{stem}.rpt")
    return text, libs


def time_level(level, corner, levels, controller, flow_home, flow_work, work, pins=None):
    text, libs = timing_script(level, corner, levels, controller, flow_home, flow_work, work,
                               pins)
    env = None
    if level is TOP:
        # the byte's port budgets read both corners' block trees, as in the flow
        env = dict(os.environ, DQ_CONTROLLER=controller)
        for name in CORNER_LIBS:
            block_libs = [flow_work / block.results / f"{block.design}_{name}.lib"
                          for block in levels if block is not TOP]
            libs += block_libs
            env[f"ADDITIONAL_{name.upper()}_LIBS"] = " ".join(map(str, block_libs))
    for path in libs:
        if not path.is_file():
            raise FlowReportError(f"no Liberty {path}")
    stem = f"{level.name}_{corner}"
    script = work / f"sta_{stem}.tcl"
    report_path = work / f"sta_{stem}.log"
    script.write_text(text)
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
        report_path, STA_TIMEOUT, env)
    return parse_timing(report_path.read_text(), level.name)


def level_files(level, flow_work):
    """The level's detailed router violations, global route length and stage CPU
    seconds, from its logs."""
    logs_dir = flow_work / level.logs
    for path in (flow_work / level.results / ROUTED, logs_dir / ROUTE_LOG,
                 logs_dir / GLOBAL_ROUTE_LOG):
        if not path.is_file():
            raise FlowReportError(f"the flow left no {path}")
    logs = {path.name: path.read_text() for path in logs_dir.glob("*.log")}
    return (route_violations(logs[ROUTE_LOG]), global_route_um(logs[GLOBAL_ROUTE_LOG]),
            stage_cpu(logs))


def arguments(argv):
    parser = argparse.ArgumentParser(description="routed levels of the byte through the stock "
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
        controller = flow_setting("DQ_CONTROLLER")
        levels = structure(controller, flow_setting("BLOCKS").split())
        if not options.skip_flow:
            run([str(FLOW_SCRIPT)], work / "flow.log", FLOW_TIMEOUT, env)
        flow = {"flow_cpu": sum(os.times()[2:4]), "violations": {}, "global_route": {},
                "stages": {}}
        for level in levels:
            (flow["violations"][level.name], flow["global_route"][level.name],
             flow["stages"][level.name]) = level_files(level, flow_work)
        timed = {}
        for corner in CORNERS:
            timed[("top", corner)] = time_level(TOP, corner, levels, controller, flow_home,
                                                flow_work, work)
        pins = {corner: slice_pin_latencies(timed[("top", corner)]) for corner in CORNERS}
        for level in levels:
            if level is TOP:
                continue
            for corner in CORNERS:
                timed[(level.name, corner)] = time_level(
                    level, corner, levels, controller, flow_home, flow_work, work,
                    pins[corner] if level is SLICE else None)
        figures = summarise(timed, pins, levels)
    except (FlowReportError, OSError) as exc:
        fail(str(exc))
    flow["cpu"] = sum(os.times()[2:4])

    for line in report(controller, levels, timed, figures, flow):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
