# ------------------------------------------------------------------------------
# test_block_tree.py   block tree delays read by the byte's constraints
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/block_tree_dq_slice_slow.lib"


def block_tree_proc():
    text = (ROOT / "flow/constraint.sdc").read_text()
    found = re.search(r"^proc block_tree .*?^}\n", text, re.S | re.M)
    assert found, "flow/constraint.sdc holds no block_tree"
    return found.group(0)


def tree(tmp_path, libs, design="dq_slice", corner="slow"):
    script = tmp_path / "tree.tcl"
    script.write_text(block_tree_proc() + f"puts [block_tree {design} {corner}]\n")
    env = {"PATH": "/usr/bin:/bin"}
    if libs is not None:
        env[f"ADDITIONAL_{corner.upper()}_LIBS"] = " ".join(map(str, libs))
    return subprocess.run([shutil.which("tclsh") or "tclsh", str(script)], env=env,
                          capture_output=True, text=True, timeout=30)


def lib_copy(tmp_path, text, name="dq_slice_slow.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_mean_of_the_clk_pin_paths(tmp_path):
    # rising arcs 100 and 140 at clk, not the negative arc or another pin's
    lib = lib_copy(tmp_path, CASE.read_text())
    result = tree(tmp_path, [tmp_path / "other.lib", lib])
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(120.0)


def test_larger_paths_give_a_larger_tree(tmp_path):
    text = CASE.read_text().replace('"140.00000"', '"240.00000"')
    result = tree(tmp_path, [lib_copy(tmp_path, text)])
    assert float(result.stdout) == pytest.approx(170.0)


@pytest.mark.parametrize("libs", [None, []])
def test_no_block_liberty_fails(tmp_path, libs):
    result = tree(tmp_path, libs)
    assert result.returncode != 0
    assert "block_tree" not in result.stdout


def test_other_corner_file_fails(tmp_path):
    lib = lib_copy(tmp_path, CASE.read_text(), "dq_slice_fast.lib")
    result = tree(tmp_path, [lib])
    assert result.returncode != 0


def test_clk_pin_missing_fails(tmp_path):
    text = CASE.read_text().replace('pin("clk")', 'pin("clk_in")')
    result = tree(tmp_path, [lib_copy(tmp_path, text)])
    assert result.returncode != 0
    assert "no clk pin" in result.stderr


def test_max_path_missing_fails(tmp_path):
    text = CASE.read_text().replace("timing_type : max_clock_tree_path;\n        cell_rise(scalar) {\n          values(\"140",
                                    "timing_type : combinational;\n        cell_rise(scalar) {\n          values(\"140")
    result = tree(tmp_path, [lib_copy(tmp_path, text)])
    assert result.returncode != 0
    assert "max_clock_tree_path" in result.stderr


def test_garbled_value_fails(tmp_path):
    text = CASE.read_text().replace('values("100.00000")', 'values("1O0.00000")')
    result = tree(tmp_path, [lib_copy(tmp_path, text)])
    assert result.returncode != 0
