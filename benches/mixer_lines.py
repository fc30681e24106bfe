#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mixer_lines.py   mixer code lines of the slice logic and of a deck
# ------------------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from reset_test import ResetTestError, ports, sources

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MIXER = ROOT / "blocks/top/mixer.sp"
TABLE = ROOT / "benches/mixer_lines.txt"
SLICE = "dq_slice"
CODES = 256
OUTPUTS = ("rx_mix", "tx_mix")
DRIVEN = ("clk", "rst_n", "select", "command", "address", "operand", "slew")
LINE = re.compile(r"^lines (\d+) (\S+) (\S+)$")
LEVEL_TOLERANCE = 1e-3


class LinesError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Mixer pins
# ------------------------------------------------------------------------------

def subckt_ports(text, name):
    """Ports of a subcircuit, continuation lines joined, parameters left out."""
    lines = joined(text)
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word for word in words[2:] if "=" not in word]
    raise LinesError(f"no subcircuit {name}")


def mixer_pins(path=MIXER):
    """The mixer's code pins in port order, quad1 first, between the clocks and ck."""
    path = Path(path)
    if not path.is_file():
        raise LinesError(f"missing {path}")
    names = subckt_ports(path.read_text(), "mixer")
    try:
        pins = names[names.index("qb") + 1:names.index("ck")]
    except ValueError as exc:
        raise LinesError(f"{path}: the mixer has no qb or ck pin") from exc
    if len(pins) != 26:
        raise LinesError(f"{path}: {len(pins)} code pins, expected 26")
    return pins


# ------------------------------------------------------------------------------
# Slice logic
# ------------------------------------------------------------------------------

def testbench(port_map, width):
    """Icarus bench that sets both timing words of the slice to every code in
    turn by register writes and slew strobes, and prints both mixer buses."""
    inputs = {n: w for n, (d, w) in port_map.items() if d == "input"}
    outputs = {n: w for n, (d, w) in port_map.items() if d == "output"}
    missing = [n for n in DRIVEN if n not in inputs] + [n for n in OUTPUTS if n not in outputs]
    if missing:
        raise LinesError(f"{SLICE} has no port {' '.join(missing)}")
    for name in OUTPUTS:
        if outputs[name] != width:
            raise LinesError(f"{SLICE}.{name} has {outputs[name]} bits, the mixer {width} pins")

    lines = ["`timescale 1ps/1ps", "import dq_bus::*;", "", "module lines_tb;"]
    lines += [f"    reg  [{w - 1}:0] {n} = '0;" for n, w in inputs.items()]
    lines += [f"    wire [{w - 1}:0] {n};" for n, w in outputs.items()]
    lines += ["    integer code;",
              "    always #500 clk = ~clk;",
              f"    {SLICE} dut ({', '.join(f'.{n}({n})' for n in port_map)});",
              "",
              "    initial begin",
              "        repeat (8) @(posedge clk);",
              "        @(negedge clk) rst_n = 1'b1;",
              f"        for (code = 0; code < {CODES}; code = code + 1) begin",
              "            @(negedge clk) begin select = 1'b1; command = WRITE; address = R_RX; operand = code; end",
              "            @(negedge clk) address = R_TX;",
              "            @(negedge clk) begin select = 1'b0; command = NONE; slew = 1'b1; end",
              "            repeat (8) @(negedge clk);",
              "            slew = 1'b0;",
              "            $display(\"lines %0d %b %b\", code, rx_mix, tx_mix);",
              "        end",
              "        $finish;",
              "    end",
              "endmodule", ""]
    return "\n".join(lines)


def parse(text, width):
    """{"rx": [...], "tx": [...]}: each code's lines as a string of 0 and 1,
    the mixer's first pin first."""
    found = {"rx": [], "tx": []}
    for line in text.splitlines():
        if not line.startswith("lines "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise LinesError(f"unreadable line: {line.strip()}")
        code, rx, tx = int(match.group(1)), match.group(2), match.group(3)
        if code != len(found["rx"]):
            raise LinesError(f"code {code} out of order")
        for bits in (rx, tx):
            if len(bits) != width or set(bits) - {"0", "1"}:
                raise LinesError(f"code {code}: lines {bits} are not {width} known levels")
        found["rx"].append(rx)
        found["tx"].append(tx)
    if len(found["rx"]) != CODES:
        raise LinesError(f"{len(found['rx'])} codes printed, expected {CODES}")
    return found


def simulate(work, rtl=RTL, width=26):
    """Each code's receive and transmit mixer lines at the slice's ports, from
    the slice logic in Icarus."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        port_map = ports(rtl, work, top=SLICE)
        files = sources(rtl)
    except ResetTestError as exc:
        raise LinesError(str(exc)) from exc
    bench = work / "lines_tb.sv"
    bench.write_text(testbench(port_map, width))
    binary = work / "lines_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "lines_tb",
                            *map(str, files), str(bench)], capture_output=True, text=True)
    if build.returncode != 0:
        raise LinesError(f"iverilog failed:\n{build.stderr[-2000:]}")
    sim = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    if sim.returncode != 0:
        raise LinesError(f"vvp exited with {sim.returncode}:\n{sim.stderr[-2000:]}")
    return parse(sim.stdout, width)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def joined(text):
    """Deck lines with continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _source(words, vdd):
    """Times and levels of a PWL source, or one level of a DC source."""
    rest = " ".join(words[3:])
    match = re.fullmatch(r"pwl\s*\(([^)]*)\)", rest.strip(), re.I)
    try:
        if match:
            numbers = [float(v) for v in match.group(1).split()]
            if len(numbers) < 2 or len(numbers) % 2:
                raise LinesError(f"{words[0]}: odd PWL list")
            times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
            if np.any(np.diff(times) < 0):
                raise LinesError(f"{words[0]}: PWL times fall")
            return times, values / vdd
        return np.array([0.0]), np.array([float(rest.strip().removeprefix("dc").strip())]) / vdd
    except ValueError as exc:
        raise LinesError(f"{words[0]}: unreadable source {rest.strip()}") from exc


def deck_levels(text, times, vdd, instance="xmix", pins=None):
    """Each mixer pin's level (0 or 1) at each time, read from the deck's mixer
    instance and the voltage source on the node at each of its code pins."""
    pins = pins or mixer_pins()
    ports = subckt_ports(MIXER.read_text(), "mixer")
    lines = joined(text)
    calls = [line.split() for line in lines if line.split()[0].lower() == instance]
    if len(calls) != 1:
        raise LinesError(f"{len(calls)} instances {instance} in the deck, expected one")
    nodes = [word for word in calls[0][1:] if "=" not in word][:-1]
    if len(nodes) != len(ports):
        raise LinesError(f"{instance} has {len(nodes)} nodes, the mixer {len(ports)} ports")
    sources = {}
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "v" and len(words) >= 4 and words[2] == "0":
            if words[1] in sources:
                raise LinesError(f"two sources on {words[1]}")
            sources[words[1]] = words
    levels = {}
    for pin in pins:
        node = nodes[ports.index(pin)]
        if node not in sources:
            raise LinesError(f"no source on {node}, pin {pin}")
        source_times, values = _source(sources[node], vdd)
        level = np.interp(np.asarray(times, dtype=float), source_times, values)
        if np.any(np.abs(level - np.round(level)) > LEVEL_TOLERANCE) or np.any((level < -0.5) | (level > 1.5)):
            raise LinesError(f"pin {pin} is off the rails at a sampled time")
        levels[pin] = np.round(level).astype(int)
    return [{pin: int(levels[pin][k]) for pin in pins} for k in range(len(times))]


def line_levels(bits, pins=None):
    """A code's lines as printed, the mixer's first pin first, by pin name."""
    pins = pins or mixer_pins()
    if len(bits) != len(pins) or set(bits) - {"0", "1"}:
        raise LinesError(f"lines {bits!r} are not {len(pins)} known levels")
    return {pin: int(bit) for pin, bit in zip(pins, bits)}


def differing_codes(applied, block, pins=None):
    """Codes whose levels in the deck differ from the block's lines on any pin."""
    pins = pins or mixer_pins()
    if len(applied) != len(block):
        raise LinesError(f"{len(applied)} codes in the deck against {len(block)} from the block")
    return [code for code, (deck, bits) in enumerate(zip(applied, block))
            if deck != line_levels(bits, pins)]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table_text(found, pins=None):
    """The table file of one decode, refused where the two mixers differ."""
    pins = pins or mixer_pins()
    if found["rx"] != found["tx"]:
        differing = [code for code in range(CODES) if found["rx"][code] != found["tx"][code]]
        raise LinesError(f"the receive and transmit lines differ at codes {differing[:16]}")
    header = ["# mixer_lines.txt   mixer lines by phase code",
              "# Written by benches/mixer_lines.py from dq_slice in Icarus; do not edit.",
              "pins " + " ".join(pins)]
    return "\n".join(header + [f"{code} {bits}" for code, bits in enumerate(found["rx"])]) + "\n"


def read_table(path=TABLE):
    """{code: {pin: level}} from a table file."""
    path = Path(path)
    if not path.is_file():
        raise LinesError(f"missing {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not rows or rows[0][0] != "pins":
        raise LinesError(f"{path}: no pins line")
    pins, table = rows[0][1:], {}
    for row in rows[1:]:
        if len(row) != 2 or not row[0].isdigit() or int(row[0]) != len(table):
            raise LinesError(f"{path}: unreadable row {' '.join(row)}")
        table[int(row[0])] = line_levels(row[1], pins)
    if len(table) != CODES:
        raise LinesError(f"{path}: {len(table)} codes, expected {CODES}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes or checks benches/mixer_lines.txt "
                                                 "from the slice logic")
    parser.add_argument("--check", action="store_true", help="fail if the table differs")
    parser.add_argument("--work", type=Path, default=ROOT / "build/mixer_lines")
    args = parser.parse_args(argv)
    try:
        text = table_text(simulate(args.work))
    except (LinesError, OSError, subprocess.SubprocessError) as exc:
        sys.exit(f"mixer lines could not be simulated: {exc}")
    if args.check:
        if not TABLE.is_file() or TABLE.read_text() != text:
            sys.exit(f"{TABLE} differs from the slice logic's lines")
        return
    TABLE.write_text(text)


if __name__ == "__main__":
    main()
