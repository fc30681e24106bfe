# ------------------------------------------------------------------------------
# test_gears.py   receive and transmit gears on their own testbench
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/gear_tb.sv"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# ring bounds at the source pins, in codes
AGE = 1536
GAP = 3264


def run(work, rtl=ROOT / "rtl", **parameters):
    """Figures printed by the testbench, by name."""
    binary = work / "gear_tb.vvp"
    options = [f"-Pgear_tb.{name.upper()}={value}" for name, value in parameters.items()]
    build = subprocess.run(["iverilog", "-g2012", *options, "-o", str(binary), "-s", "gear_tb",
                            str(BENCH), str(rtl / "rx_gear.sv"), str(rtl / "tx_gear.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    sim = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    assert sim.returncode == 0, sim.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(sim.stdout)}
    assert "gear_failures" in figures, sim.stdout[-2000:]
    return figures


def planted(tmp_path, name, old, new):
    """A copy of both gears with one line changed in one of them."""
    copy = tmp_path / "rtl"
    copy.mkdir()
    for gear in ("rx_gear.sv", "tx_gear.sv"):
        shutil.copy(ROOT / "rtl" / gear, copy / gear)
    text = (copy / name).read_text()
    assert old in text
    (copy / name).write_text(text.replace(old, new))
    return copy


def test_gears_keep_word_labels_and_ring_bounds(tmp_path):
    figures = run(tmp_path)
    assert figures["gear_failures"] == 0
    assert figures["rx_words_checked"] > 20000
    assert figures["tx_bytes_checked"] > 40000
    assert figures["entry_reads"] > 90000
    assert figures["worst_age_codes"] >= AGE - 1e-6
    assert figures["worst_gap_codes"] >= GAP - 1e-6


def test_a_start_beyond_the_margin_is_caught(tmp_path):
    figures = run(tmp_path, rounds=16, spread=200)
    assert figures["gear_failures"] > 0
    assert figures["worst_age_codes"] < AGE


def test_a_pick_blind_to_the_lag_change_is_caught(tmp_path):
    rtl = planted(tmp_path, "rx_gear.sv",
                  "pick <= (here == read_lag[0] && older == read_lag[0]) ? base : base << 1;",
                  "pick <= base;")
    assert run(tmp_path, rtl, rounds=16)["gear_failures"] > 0


def test_a_serializer_byte_out_of_place_is_caught(tmp_path):
    rtl = planted(tmp_path, "tx_gear.sv", "read_pointer <= 3'd7;", "read_pointer <= 3'd0;")
    assert run(tmp_path, rtl, rounds=4)["gear_failures"] > 0
