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


def test_synthesis_module_twice_fails():
    text = "=== a$x ===\n   5   1.0 cells\n=== a$y ===\n   6   1.0 cells\n"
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
