#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rtl_cells.py   cells of the byte logic's modules after the floorplan
# ------------------------------------------------------------------------------
"""Synthesises the bit slice and the controller with the stock ORFS asap7
flow, keeping every module, and counts each one's cells after the floorplan,
which removes the synthesis buffers and adds a tie cell for every flip-flop
with reset. Counts the nets between the slices and the controller in the
byte's elaborated netlist. Prints the counts beside the budgets; exits
non-zero only when a count could not be made.

    python3 benches/rtl_cells.py [--work DIR]
"""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/cells.mk"
BITS = 8
BUDGETS = {"dq_slice": 2500, "dq_ctrl": 5000, "dq_byte": 25000}
# nets a slice sends, and nets the controller broadcasts
NET_BUDGETS = {"from_slice": 24, "broadcast": 48}
SLICE, CONTROLLER = "dq_slice", "dq_ctrl"
TIMEOUT = 30 * 60

COUNT_SCRIPT = """\
read_db {odb}
set cells 0
set ties 0
set flops 0
foreach inst [[ord::get_db_block] getInsts] {{
    set master [[$inst getMaster] getName]
    if {{[string match *TAP* $master] || [string match *FILL* $master] || [string match *DECAP* $master]}} continue
    incr cells
    if {{[string match TIE* $master]}} {{ incr ties }}
    if {{[string match DFF* $master]}} {{ incr flops }}
}}
puts "placed cells $cells ties $ties flops $flops"
"""


class CountError(Exception):
    """A report that is missing or not understood."""


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def synthesis_cells(text):
    """{module: cells} from a hierarchical synth_stat report, without the
    design total. Yosys reports each instance as module$path, and the
    instances of one module add up."""
    found = {}
    seen = set()
    module = None
    for line in text.splitlines():
        header = re.match(r"^=== (\S+) ===$", line.strip())
        if header:
            module = header.group(1)
            continue
        count = re.match(r"^\s*(\d+)\s+(?:\S+\s+)?cells$", line)
        if count and module is not None:
            if module == "design":
                break
            if module in seen:
                raise CountError(f"{module} appears twice")
            seen.add(module)
            name = module.split("$")[0]
            found[name] = found.get(name, 0) + int(count.group(1))
            module = None
    if not found:
        raise CountError("the synthesis report names no module")
    return found


def block_nets(netlist, top="dq_byte"):
    """Nets between the slices and the controller in a Yosys JSON netlist of
    the byte with both blocks as black boxes: the most any slice sends to the
    controller or takes from it, and the controller's nets that reach more
    than one slice (broadcast) or exactly one (selects)."""
    try:
        cells = netlist["modules"][top]["cells"]
    except (KeyError, TypeError):
        raise CountError(f"the netlist has no module {top}") from None
    controllers = [cell for cell in cells.values() if cell.get("type") == CONTROLLER]
    slices = [cell for cell in cells.values() if cell.get("type") == SLICE]
    if len(controllers) != 1 or not slices:
        raise CountError(f"the byte holds {len(controllers)} controllers and {len(slices)} slices")

    def nets(cell, direction):
        found = set()
        try:
            for port, bits in cell["connections"].items():
                if cell["port_directions"][port] == direction:
                    found.update(bit for bit in bits if isinstance(bit, int))
        except (KeyError, AttributeError):
            raise CountError("a block instance lacks its connections or port directions") from None
        return found

    driven = nets(controllers[0], "output")
    taken = nets(controllers[0], "input")
    reach = {}
    from_slice, to_slice = [], []
    for cell in slices:
        inputs = nets(cell, "input") & driven
        from_slice.append(len(nets(cell, "output") & taken))
        to_slice.append(len(inputs))
        for net in inputs:
            reach[net] = reach.get(net, 0) + 1
    return {"from_slice": max(from_slice), "to_slice": max(to_slice),
            "broadcast": sum(1 for count in reach.values() if count > 1),
            "selects": sum(1 for count in reach.values() if count == 1)}


def placed_cells(text):
    """(cells, ties, flops) from the count script's line."""
    lines = re.findall(r"^placed cells (\d+) ties (\d+) flops (\d+)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise CountError(f"{len(lines)} count lines, expected one")
    cells, ties, flops = (int(value) for value in lines[0])
    if ties > cells or flops > cells:
        raise CountError("more ties or flip-flops than cells")
    return cells, ties, flops


def byte_cells(slice_cells, controller_cells, bits=BITS):
    return bits * slice_cells + controller_cells


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, log, env=None):
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                  env=env, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise CountError(f"{command[0]} passed {TIMEOUT} s (see {log})") from None
    if done.returncode != 0:
        raise CountError(f"{' '.join(map(str, command))} exited with {done.returncode} (see {log})")


def count_nets(work):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    netlist = work / "byte_blocks.json"
    script = (f"read_slang {' '.join(map(str, sources))} --top dq_byte "
              f"--blackboxed-module {SLICE} --blackboxed-module {CONTROLLER}; "
              f"hierarchy -top dq_byte; write_json {netlist}")
    work.mkdir(parents=True, exist_ok=True)
    run(["yosys", "-q", "-p", script], work / "byte_blocks.log")
    try:
        return block_nets(json.loads(netlist.read_text()))
    except (OSError, ValueError) as exc:
        raise CountError(f"no netlist of the byte: {exc}") from None


def count_module(module, work, flow_home):
    folder = work / module
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"DESIGN_NAME={module}",
         f"WORK_HOME={folder}", "NUM_CORES=1", "floorplan"], folder / "flow.log", env)
    stat = folder / f"reports/asap7/{module}/base/synth_stat.txt"
    odb = folder / f"results/asap7/{module}/base/2_floorplan.odb"
    for path in (stat, odb):
        if not path.is_file():
            raise CountError(f"the flow left no {path}")
    script = folder / "count.tcl"
    script.write_text(COUNT_SCRIPT.format(odb=odb))
    log = folder / "count.log"
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)], log, env)
    return synthesis_cells(stat.read_text()), placed_cells(log.read_text())


def main(argv):
    parser = argparse.ArgumentParser(description="cells of the byte logic's modules")
    parser.add_argument("--work", default=str(ROOT / "build/rtl_cells"))
    options = parser.parse_args(argv[1:])
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        print("rtl_cells: FLOW_HOME does not name the ORFS flow directory", file=sys.stderr)
        return 1
    work = Path(options.work).resolve()
    totals = {}
    try:
        for module in ("dq_slice", "dq_ctrl"):
            modules, (cells, ties, flops) = count_module(module, work, flow_home)
            print(f"{module}: {cells} cells after the floorplan, {ties} of them ties, {flops} flip-flops")
            for name, count in sorted(modules.items()):
                print(f"    {name:<16} {count:>6} cells after synthesis")
            totals[module] = cells
        nets = count_nets(work)
    except CountError as exc:
        print(f"rtl_cells: {exc}", file=sys.stderr)
        return 1
    totals["dq_byte"] = byte_cells(totals["dq_slice"], totals["dq_ctrl"])
    print(f"dq_byte: {totals['dq_byte']} cells after the floorplan ({BITS} slices and the controller)")
    for module, budget in BUDGETS.items():
        verdict = "within" if totals[module] <= budget else "over"
        print(f"{module:<9} {totals[module]:>6} cells, budget {budget}, {verdict}")
    print(f"nets from a slice to the controller {nets['from_slice']}, budget "
          f"{NET_BUDGETS['from_slice']}; to a slice {nets['to_slice']}, of them "
          f"{nets['broadcast']} broadcast (budget {NET_BUDGETS['broadcast']}) "
          f"and {nets['selects']} selects over the byte")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
