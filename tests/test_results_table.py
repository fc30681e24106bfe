# ------------------------------------------------------------------------------
# test_results_table.py   results tables from a sign-off run
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import results_table as table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    return path


def test_cells_in_corner_order_with_counts(tmp_path):
    values = table.read_values(values_file(tmp_path, (
        "prbs_long,ff,1.0,bits,schematic\n"
        "prbs_long,tt,0.0,bits,schematic\n"
        "prbs_long_bits,tt,272.0,bits,schematic\n"
        "prbs_long_bits,ff,280.0,bits,schematic\n")))
    row = {"name": "prbs_long", "max": 0, "unit": "bits"}
    assert table.cells(row, values) == ["0 (272)", "not run", "1 (280)"]
    assert table.limit_text(row) == "at most 0 bits"


def test_single_corner_rows_leave_other_corners_blank(tmp_path):
    values = table.read_values(values_file(tmp_path, "slicer_resolve,ss,39.1,ps,schematic\n"))
    row = {"name": "slicer_resolve", "max": 50, "unit": "ps", "corners": ["ss"]}
    assert table.cells(row, values) == ["", "39.1", ""]


def test_limits_and_sources():
    assert table.limit_text({"name": "z", "min": 36, "max": 44, "unit": "ohm"}) == "36 to 44 ohm"
    assert table.limit_text({"name": "m", "min": 0.2, "unit": "UI"}) == "at least 0.2 UI"
    assert table.limit_text({"name": "i", "max": 8, "stretch": True}) == "at most 8, stretch"
    assert table.source({"name": "trained_margin"}, {}) == "model"
    with pytest.raises(table.ResultsError):
        table.limit_text({"name": "unbounded"})


def test_printed_figure_fills_a_row_left_out(tmp_path):
    log = tmp_path / "lane" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("errors_write = 9\nbits_write = 100\nerrors_write = 8\n")
    values = {}
    table.fill_printed([{"name": "prbs_write", "figure": "lane.errors_write"}], values, tmp_path)
    assert values == {"prbs_write": {"tt": (8.0, "schematic, printed only")}}


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(table.ResultsError):
        table.read_values(tmp_path / "absent.csv")
    with pytest.raises(table.ResultsError):
        table.read_values(values_file(tmp_path, "prbs_long,tt,none,bits,schematic\n"))
    with pytest.raises(table.ResultsError):
        table.read_values(values_file(tmp_path, ""))
    bad = tmp_path / "columns.csv"
    bad.write_text("row,value\nprbs_long,0\n")
    with pytest.raises(table.ResultsError):
        table.read_values(bad)


def test_readme_block_is_replaced_and_required():
    text = f"intro\n{table.README_START}\nold\n{table.README_END}\nrest\n"
    out = table.replace_block(text, f"{table.README_START}\nnew\n{table.README_END}")
    assert out == f"intro\n{table.README_START}\nnew\n{table.README_END}\nrest\n"
    with pytest.raises(table.ResultsError):
        table.replace_block("no block here\n", "x")


def test_row_without_a_bench_says_so():
    row = {"name": "flow_setup", "figure": "flow.setup_slack_ns", "min": 0, "corners": ["tt"]}
    assert table.cells(row, {}, benches={"lane", "model"}) == ["no bench", "", ""]
    assert table.source(row, {}, benches={"lane", "model"}) == "no bench"
    assert table.cells(row, {}, benches={"flow"}) == ["not run", "", ""]
