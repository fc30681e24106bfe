#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reset_test.py   unknown outputs of the byte logic after reset
# ------------------------------------------------------------------------------
"""Holds reset, releases it and counts the top's outputs that show X or Z on
any word clock after release, in Icarus.

The port list comes from Yosys, so an output added later is checked too. The
count is printed as reset_unknowns; the command exits non-zero only when the
test cannot run.
"""
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "dq_byte"
RESET_CYCLES = 8
CHECK_CYCLES = 400
RESULT = re.compile(r"^reset_unknowns = (\d+)$", re.M)


class ResetTestError(RuntimeError):
    pass


def sources(rtl):
    files = sorted(Path(rtl).glob("*.sv"))
    if not files:
        raise ResetTestError(f"no SystemVerilog in {rtl}")
    return files


def ports(rtl, work, top=TOP):
    """{name: (direction, width)} of the top, read by Yosys."""
    netlist = Path(work) / "ports.json"
    script = (f"read_slang {' '.join(str(f) for f in sources(rtl))} --top {top}; "
              f"hierarchy -top {top}; write_json {netlist}")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if run.returncode != 0 or not netlist.is_file():
        raise ResetTestError(f"yosys could not read the design:\n{run.stderr[-2000:]}")
    module = json.loads(netlist.read_text())["modules"].get(top)
    if module is None:
        raise ResetTestError(f"no module {top} in the design")
    return {name: (port["direction"], len(port["bits"])) for name, port in module["ports"].items()}


def testbench(port_map, top=TOP):
    """Text of the Icarus testbench for the given ports."""
    inputs = {n: w for n, (d, w) in port_map.items() if d == "input"}
    outputs = {n: w for n, (d, w) in port_map.items() if d == "output"}
    for name in ("clk", "rst_n"):
        if name not in inputs:
            raise ResetTestError(f"the top has no input {name}")
    if not outputs:
        raise ResetTestError("the top has no outputs")

    lines = ["`timescale 1ps/1fs", "module reset_tb;"]
    for name, width in inputs.items():
        lines.append(f"    reg  [{width - 1}:0] {name} = '0;")
    for name, width in outputs.items():
        lines.append(f"    wire [{width - 1}:0] {name};")
    lines.append(f"    reg  [{len(outputs) - 1}:0] unknown = '0;")
    lines.append("    integer count, cycle;")
    lines.append("")
    lines.append("    // word clock, and every ck_div at 1.75 GHz")
    lines.append("    always #571.4285 clk = ~clk;")
    for name in ("rx_ck_div", "tx_ck_div"):
        if name in inputs:
            lines.append(f"    always #285.714 {name} = ~{name};")
    connections = ", ".join(f".{n}({n})" for n in port_map)
    lines.append(f"    {top} dut ({connections});")
    lines.append("")
    lines.append("    initial begin")
    lines.append(f"        repeat ({RESET_CYCLES}) @(posedge clk);")
    lines.append("        rst_n = 1'b1;")
    lines.append(f"        for (cycle = 0; cycle < {CHECK_CYCLES}; cycle = cycle + 1) begin")
    lines.append("            @(negedge clk);")
    for index, name in enumerate(outputs):
        lines.append(f"            if ($isunknown({name})) unknown[{index}] = 1'b1;")
    lines.append("        end")
    lines.append("        count = 0;")
    for index, name in enumerate(outputs):
        lines.append(f"        if (unknown[{index}]) begin count = count + 1; "
                     f"$display(\"unknown output {name}\"); end")
    lines.append("        $display(\"reset_unknowns = %0d\", count);")
    lines.append("        $finish;")
    lines.append("    end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run(rtl, work):
    """Number of outputs seen unknown after reset, and the simulator's log."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    bench = work / "reset_tb.sv"
    bench.write_text(testbench(ports(rtl, work)))
    binary = work / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_tb", str(bench),
                            *map(str, sources(rtl))], capture_output=True, text=True)
    if build.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{build.stderr[-2000:]}")
    sim = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    found = RESULT.findall(sim.stdout)
    if sim.returncode != 0 or len(found) != 1:
        raise ResetTestError(f"the reset test did not finish:\n{sim.stdout[-2000:]}{sim.stderr[-2000:]}")
    return int(found[0]), sim.stdout


def main(argv):
    rtl = Path(argv[1]) if len(argv) > 1 else ROOT / "rtl"
    work = Path(argv[2]) if len(argv) > 2 else ROOT / "build/logic/reset"
    try:
        count, log = run(rtl, work)
    except (ResetTestError, OSError, subprocess.SubprocessError) as exc:
        print(f"reset test could not run: {exc}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("unknown output"):
            print(line)
    print(f"reset_unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
