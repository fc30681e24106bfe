# ------------------------------------------------------------------------------
# test_reset_test.py   reset test of the byte logic in Icarus
# ------------------------------------------------------------------------------
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import reset_test  # noqa: E402

PORTS = {"clk": ("input", 1), "rst_n": ("input", 1), "rx_ck_div": ("input", 8),
         "data": ("input", 16), "flag": ("output", 1), "word": ("output", 12)}


def test_testbench_checks_every_output_and_drives_every_input():
    text = reset_test.testbench(PORTS, top="toy")
    for name in ("flag", "word"):
        assert re.search(rf"if \(\$isunknown\({name}\)\) unknown\[\d\] = 1'b1;", text)
        assert f"wire [{PORTS[name][1] - 1}:0] {name};" in text
    for name in ("clk", "rst_n", "rx_ck_div", "data"):
        assert f"reg  [{PORTS[name][1] - 1}:0] {name} = '0;" in text
    assert "always #285.714 rx_ck_div = ~rx_ck_div;" in text
    assert "toy dut (.clk(clk), .rst_n(rst_n), .rx_ck_div(rx_ck_div), .data(data), " \
           ".flag(flag), .word(word));" in text
    assert text.count("$isunknown") == 2


def test_testbench_refuses_a_top_without_clock_or_outputs():
    with pytest.raises(reset_test.ResetTestError):
        reset_test.testbench({"rst_n": ("input", 1), "q": ("output", 1)})
    with pytest.raises(reset_test.ResetTestError):
        reset_test.testbench({"clk": ("input", 1), "rst_n": ("input", 1)})


def test_missing_rtl_folder_fails(tmp_path):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.run(tmp_path / "none", tmp_path / "work")


def test_clean_logic_has_no_unknown_output(tmp_path):
    count, _ = reset_test.run(ROOT / "rtl", tmp_path)
    assert count == 0


def test_an_output_left_unknown_in_a_copy_is_counted(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    control = copy / "dq_ctrl.sv"
    text = control.read_text()
    assert "    assign train_done = finished;" in text
    control.write_text(text.replace("    assign train_done = finished;", "    assign train_done = 1'bx;"))
    count, log = reset_test.run(copy, tmp_path / "work")
    assert count == 1
    assert "unknown output train_done" in log
