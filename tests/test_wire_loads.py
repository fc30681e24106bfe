# ------------------------------------------------------------------------------
# test_wire_loads.py   wire-load runs, their logs and tables
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import wire_loads as wl  # noqa: E402


def model_log(margin, tap=33):
    lines = ["char_vdd = 0.665", "# model estimate, 2.34 mV rms noise", f"train_long_tap = {tap}",
             "train_short_tap = 0", f"margin_ui = {margin}", "margin_long_ui = 0.44",
             "margin_short_ui = 0.47", "eye_long_even_ui = 0.88"]
    for bit in range(8):
        lines += [f"train_long_b{bit}_rx = {100 + bit}", f"train_long_b{bit}_vref = 24",
                  f"train_short_b{bit}_rx = {200 + bit}", f"train_short_b{bit}_vref = 31"]
    return "\n".join(lines) + "\n"


def test_figures_read_numbers_and_skip_messages():
    found = wl.figures("a = 1.5\ncal check: slicer eh does not read 1 at trim - 1\nb_c = -2e-3\n")
    assert found == {"a": 1.5, "b_c": -0.002}


@pytest.mark.parametrize("text", ["", "cal check only\n", "a = one\n", "a b = 1\n", "= 3\n"])
def test_figures_refuse_garbled_or_empty_logs(text):
    with pytest.raises(wl.RunError):
        wl.figures(text)


def test_codes_in_bit_order():
    rx, vref, tap = wl.codes(wl.figures(model_log(0.4)), "short")
    assert rx == [200 + bit for bit in range(8)]
    assert vref == [31] * 8
    assert tap == 0


def test_codes_missing_bit_fails():
    text = model_log(0.4).replace("train_long_b5_rx = 105\n", "")
    with pytest.raises(wl.RunError, match="b5_rx"):
        wl.codes(wl.figures(text), "long")


def test_command_sets_the_wire_factor_and_corner():
    command = wl.sim_command("model", "ss", 2, wl.WORK / "model_ss_wire2")
    assert command[:4] == ["signoff", "sim", "signoff/dq.toml", "model"]
    assert command[command.index("--corner") + 1] == "ss"
    assert command[command.index("--at") + 1] == "wire=2"
    assert command[command.index("--out") + 1] == "build/wire2/model_ss_wire2"


def test_command_log_must_be_one(tmp_path):
    with pytest.raises(wl.RunError):
        wl.command_log(tmp_path, "model")
    for folder in ("ss_wire_2", "ss_wire_2b"):
        (tmp_path / "spec/model" / folder).mkdir(parents=True)
        (tmp_path / "spec/model" / folder / "command.log").write_text("a = 1\n")
    with pytest.raises(wl.RunError):
        wl.command_log(tmp_path, "model")


FINISHED = "row trained_margin, met on the schematic: 0.4 UI\n\nexit status 0, wall time 200 s\n"
FAILED = ("model ss wire=2.0: the command of bench model exited with 1: mixer_decks.MeasureError: "
          "0 edges near 887.3 ps, expected one\n\nexit status 1, wall time 62 s\n")


def test_failure_reads_how_the_run_ended():
    assert wl.failure(FINISHED) == ""
    assert wl.failure(FAILED).startswith("the command of bench model exited with 1")
    assert wl.failure("timed out after 3600 s\n\nexit status timeout, wall time 3600 s\n") \
        == "timed out after 3600 s"
    assert "does not say" in wl.failure("row trained_margin, met\n")


def test_failed_run_is_not_read_for_figures(tmp_path):
    folder = tmp_path / "model/ss/wire2"
    folder.mkdir(parents=True)
    (folder / "console.log").write_text(FAILED)
    (folder / "command.log").write_text(model_log(0.4))
    found, why = wl.read_folder(folder)
    assert found is None and "887.3 ps" in why


def test_tables_put_wire_1_and_2_side_by_side(tmp_path):
    for wire, margin, tap in ((1, 0.4186, 33), (2, 0.3012, 35)):
        folder = tmp_path / "model/ss" / f"wire{wire}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(model_log(margin, tap))
        (folder / "console.log").write_text(FINISHED)
    broken = tmp_path / "model/ff/wire2"
    broken.mkdir(parents=True)
    text = "\n".join(wl.model_tables(tmp_path))
    assert "| ss | 1 | 0.419 |" in text
    assert "| ss | 2 | 0.301 |" in text
    assert "| ss | 2 | long | 100 101 102 103 104 105 106 107 | 24 24 24 24 24 24 24 24 | 35 |" in text
    assert "| ff | 2 | missing |" in text
    assert "ff wire 2: no console.log" in text
    assert text.index("| ss | 1 |") < text.index("| ss | 2 |")
