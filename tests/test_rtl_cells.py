# ------------------------------------------------------------------------------
# test_rtl_cells.py   cell counts of the byte logic's modules
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rtl_cells  # noqa: E402


def test_synthesis_cells_by_module():
    text = (ROOT / "tests/cases/rtl_cells_stat.txt").read_text()
    assert rtl_cells.synthesis_cells(text) == {"bit_walls": 487, "dq_slice": 1268, "rx_gear": 751}


def test_synthesis_report_without_modules_fails():
    with pytest.raises(rtl_cells.CountError):
        rtl_cells.synthesis_cells("19. Printing statistics.\n\n=== design hierarchy ===\n  10 cells\n")


def test_synthesis_instances_of_a_module_add_up():
    text = "=== a$x ===\n   5   1.0 cells\n=== a$y ===\n   6   1.0 cells\n=== b ===\n   2   1.0 cells\n"
    assert rtl_cells.synthesis_cells(text) == {"a": 11, "b": 2}


def test_synthesis_instance_twice_fails():
    text = "=== a$x ===\n   5   1.0 cells\n=== a$x ===\n   6   1.0 cells\n"
    with pytest.raises(rtl_cells.CountError):
        rtl_cells.synthesis_cells(text)


def test_placed_cells():
    assert rtl_cells.placed_cells("[INFO] x\nplaced cells 4452 ties 339 flops 930\n") == (4452, 339, 930)


@pytest.mark.parametrize("text", ["", "placed cells 10 ties 3\n",
                                  "placed cells 10 ties 3 flops 2\nplaced cells 11 ties 3 flops 2\n",
                                  "placed cells 10 ties 30 flops 2\n"])
def test_placed_cells_garbled_fails(text):
    with pytest.raises(rtl_cells.CountError):
        rtl_cells.placed_cells(text)


def test_byte_is_eight_slices_and_the_controller():
    assert rtl_cells.byte_cells(2000, 3000) == 19000
    assert rtl_cells.byte_cells(3000, 2000) == 26000


# ------------------------------------------------------------------------------
# Nets between the blocks
# ------------------------------------------------------------------------------

def block(kind, ports):
    return {"type": kind,
            "port_directions": {name: direction for name, (direction, _) in ports.items()},
            "connections": {name: bits for name, (_, bits) in ports.items()}}


def byte_netlist(slices):
    controller = block("dq_ctrl", {"clk": ("input", [2]), "bus": ("output", [10, 11]),
                                   "select": ("output", [12, 13]),
                                   "status": ("input", [20, 21, 22])})
    cells = {"control": controller}
    cells.update(slices)
    return {"modules": {"dq_byte": {"cells": cells}}}


SLICE_A = block("dq_slice", {"clk": ("input", [2]), "bus": ("input", [10, 11]),
                             "select": ("input", [12]), "status": ("output", [20]),
                             "pin": ("output", [30, "0"])})
SLICE_B = block("dq_slice", {"clk": ("input", [2]), "bus": ("input", [10, 11]),
                             "select": ("input", [13]), "status": ("output", [21, 22])})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_block_nets_of_a_known_byte(order):
    slices = {"a": SLICE_A, "b": SLICE_B}
    netlist = byte_netlist({name: slices[name] for name in order})
    assert rtl_cells.block_nets(netlist) == {"from_slice": 2, "to_slice": 3,
                                             "broadcast": 2, "selects": 2}


def test_block_nets_without_the_controller_fails():
    netlist = byte_netlist({"a": SLICE_A})
    del netlist["modules"]["dq_byte"]["cells"]["control"]
    with pytest.raises(rtl_cells.CountError):
        rtl_cells.block_nets(netlist)


@pytest.mark.parametrize("netlist", [{}, {"modules": {}}, {"modules": {"dq_byte": {}}}])
def test_block_nets_of_a_garbled_netlist_fails(netlist):
    with pytest.raises(rtl_cells.CountError):
        rtl_cells.block_nets(netlist)


def test_block_nets_without_port_directions_fails():
    bare = {"type": "dq_slice", "connections": {"bus": [10, 11]}}
    with pytest.raises(rtl_cells.CountError):
        rtl_cells.block_nets(byte_netlist({"a": bare}))
