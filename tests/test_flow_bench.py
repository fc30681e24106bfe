# ------------------------------------------------------------------------------
# test_flow_bench.py   report parsing of the flow bench
# ------------------------------------------------------------------------------
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench as fb  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def timed_runs(order=("slow", "fast")):
    runs = {"block slow": ("block", "flow_sta_slow.log"),
            "block fast": ("block", "flow_sta_fast.log"),
            "control slow": ("control", "flow_sta_ctrl_slow.log"),
            "control fast": ("control", "flow_sta_ctrl_fast.log"),
            "top slow": ("top", "flow_sta_top_slow.log"),
            "top fast": ("top", "flow_sta_top_fast.log")}
    timed = {}
    for level in ("top", "block", "control"):
        for corner in order:
            kind, name = runs[f"{level} {corner}"]
            timed[(level, corner)] = fb.parse_timing(case(name), kind)
    return timed


def pin_latencies(timed):
    return {corner: fb.slice_pin_latencies(timed[("top", corner)]) for corner in fb.CORNERS}


# ------------------------------------------------------------------------------
# Detailed router
# ------------------------------------------------------------------------------

def test_violations_after_last_iteration():
    assert fb.route_violations(case("flow_route.log")) == 0


def test_violations_of_the_last_router_run():
    assert fb.route_violations(case("flow_route_left.log")) == 2


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_garbled.log"])
def test_route_log_without_a_final_count_fails(name):
    with pytest.raises(fb.FlowReportError):
        fb.route_violations(case(name))


def test_empty_route_log_fails():
    with pytest.raises(fb.FlowReportError):
        fb.route_violations("")


# ------------------------------------------------------------------------------
# Stage CPU time
# ------------------------------------------------------------------------------

def test_stage_cpu_known_answer():
    text = case("flow_stage_cpu.log")
    logs = {"1_2_yosys.log": text, "1_synth.log": text, "5_2_route.log": text,
            "5_3_fillcell.log": text, "3_4_place_resized.tmp.log": "", "generate_abstract.log": text}
    seconds = fb.stage_cpu(logs)
    assert seconds["synth"] == pytest.approx(2 * 18.2)
    assert seconds["route"] == pytest.approx(2 * 18.2)
    assert seconds["abstract"] == pytest.approx(18.2)
    assert "place" not in seconds


def test_stage_cpu_garbled_fails():
    with pytest.raises(fb.FlowReportError):
        fb.stage_cpu({"2_1_floorplan.log": case("flow_stage_cpu_garbled.log")})


def test_stage_log_without_cpu_time_fails():
    with pytest.raises(fb.FlowReportError):
        fb.stage_cpu({"2_1_floorplan.log": "OpenROAD 26Q2\n"})


def test_stage_log_of_unknown_stage_fails():
    with pytest.raises(fb.FlowReportError):
        fb.stage_cpu({"7_lvs.log": case("flow_stage_cpu.log")})


def test_no_stage_logs_fail():
    with pytest.raises(fb.FlowReportError):
        fb.stage_cpu({})


# ------------------------------------------------------------------------------
# Timing runs of the block
# ------------------------------------------------------------------------------

def test_block_known_answer():
    figures = fb.parse_timing(case("flow_sta_slow.log"), "block")
    assert figures["setup"] == pytest.approx(0.1125)
    assert figures["hold"] == pytest.approx(0.00825)
    assert figures["area"] == pytest.approx(2014)
    assert figures["utilisation"] == pytest.approx(36)
    assert (figures["cells"], figures["macros"]) == (4365, 0)
    assert figures["latency"][("clk", "registers")] == (pytest.approx(162.62),
                                                        pytest.approx(213.60))
    assert figures["crossing"][("clk", "tx_ck_div")] == pytest.approx(-0.10985)
    assert figures["crossing"][("rx_ck_div", "clk")] == pytest.approx(0.12071)


def test_negative_slack_keeps_its_sign():
    assert fb.parse_timing(case("flow_sta_fast.log"), "block")["hold"] == pytest.approx(-0.0035)


def test_slack_in_nanoseconds_is_not_scaled():
    text = case("flow_sta_slow.log").replace(" time 1ps", " time 1ns")
    figures = fb.parse_timing(text, "block")
    assert figures["setup"] == pytest.approx(112.5)
    assert figures["crossing"][("clk", "rx_ck_div")] == pytest.approx(-63.08)


@pytest.mark.parametrize("name", ["flow_sta_no_hold.log", "flow_sta_garbled.log",
                                  "flow_sta_stray.log", "flow_sta_unconstrained.log",
                                  "flow_sta_no_crossing.log", "flow_sta_crossing_none.log"])
def test_bad_block_report_fails(name):
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(case(name), "block")


def test_timing_report_without_end_fails():
    text = case("flow_sta_slow.log").replace("flow_bench section end", "")
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(text, "block")


def test_unknown_time_unit_fails():
    text = case("flow_sta_slow.log").replace(" time 1ps", " time 10ps")
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(text, "block")


def test_top_report_read_as_block_fails():
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(case("flow_sta_top_slow.log"), "block")


@pytest.mark.parametrize("bad", ["latency clk registers 16O.62 213.60",
                                 "latency clk registers 213.60 162.62",
                                 "latency clk registers 162.62",
                                 "latency clk registers 162.62 213.60\n"
                                 "latency clk registers 162.62 213.60"])
def test_bad_latency_line_fails(bad):
    text = case("flow_sta_slow.log").replace("latency clk registers 162.62 213.60", bad)
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(text, "block")


def test_empty_latency_section_fails():
    text = case("flow_sta_slow.log")
    for line in ("latency clk registers 162.62 213.60", "latency rx_ck_div registers 60.32 90.70",
                 "latency tx_ck_div registers 71.51 104.18"):
        text = text.replace(line + "\n", "")
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(text, "block")


def test_cells_line_without_macros_fails():
    text = case("flow_sta_slow.log").replace("cells 4365 macros 0", "cells 4365")
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(text, "block")


# ------------------------------------------------------------------------------
# Timing runs of the byte
# ------------------------------------------------------------------------------

def test_top_known_answer():
    figures = fb.parse_timing(case("flow_sta_top_slow.log"), "top")
    assert figures["setup"] == pytest.approx(-0.05525)
    assert (figures["cells"], figures["macros"]) == (310, 9)
    assert figures["latency"][("clk", "controller")] == (pytest.approx(30.0), pytest.approx(42.5))
    pins = fb.slice_pin_latencies(figures)
    assert pins["clk"] == (pytest.approx(120.25), pytest.approx(151.75))
    assert pins["rx_ck_div"] == (pytest.approx(10.0), pytest.approx(19.0))
    assert pins["tx_ck_div"] == (pytest.approx(11.0), pytest.approx(27.5))


def test_bit_clock_missing_at_the_slices_fails():
    figures = fb.parse_timing(case("flow_sta_top_missing_bit.log"), "top")
    with pytest.raises(fb.FlowReportError):
        fb.slice_pin_latencies(figures)


def test_crossing_script_sets_both_sides_of_each_clock():
    pins = fb.slice_pin_latencies(fb.parse_timing(case("flow_sta_top_slow.log"), "top"))
    script = fb.crossing_script(pins, Path("paths.rpt"))
    assert "set_clock_latency -source -early 120.25 [get_clocks clk]" in script
    assert "set_clock_latency -source -late 27.50 [get_clocks tx_ck_div]" in script
    assert "clk tx_ck_div" in script


# ------------------------------------------------------------------------------
# Worst over levels and corners
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_summary_in_either_order(order):
    timed = timed_runs(order)
    figures = fb.summarise(timed, pin_latencies(timed))
    assert figures["setup"] == pytest.approx(-0.10985)
    assert figures["setup_run"] == "byte crossings slow"
    assert figures["hold"] == pytest.approx(-0.0035)
    assert figures["hold_run"] == "block fast"
    assert figures["cells"] == {"block": 4365, "control": 8650, "top": 310,
                                "byte": 8 * 4365 + 8650 + 310}


def test_byte_latency_adds_the_top_tree():
    timed = timed_runs()
    latency = fb.summarise(timed, pin_latencies(timed))["latency"]["slow"]
    assert latency["clk_byte"] == (pytest.approx(162.62 + 120.25), pytest.approx(213.60 + 151.75))
    assert latency["tx_ck_div_byte"] == (pytest.approx(71.51 + 11.0),
                                         pytest.approx(104.18 + 27.5))
    assert latency["clk_control_block"] == (pytest.approx(110.0), pytest.approx(160.5))
    assert latency["clk_controller"] == (pytest.approx(110.0 + 30.0), pytest.approx(160.5 + 42.5))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_in_either_order(order):
    slow = fb.parse_timing(case("flow_sta_slow.log"), "block")
    fast = fb.parse_timing(case("flow_sta_fast.log"), "block")
    timed = {"slow": slow, "fast": fast}
    corners = {name: timed[name] for name in order}
    assert fb.worst(corners, "setup") == (pytest.approx(0.1125), "slow")
    assert fb.worst(corners, "hold") == (pytest.approx(-0.0035), "fast")


@pytest.mark.parametrize("level, macros", [("top", 8), ("control", 1)])
def test_level_with_wrong_macros_fails(level, macros):
    timed = timed_runs()
    timed[(level, "fast")]["macros"] = macros
    with pytest.raises(fb.FlowReportError):
        fb.summarise(timed, pin_latencies(timed))


def test_controller_report_known_answer():
    figures = fb.parse_timing(case("flow_sta_ctrl_slow.log"), "control")
    assert figures["setup"] == pytest.approx(0.1855)
    assert figures["hold"] == pytest.approx(0.00925)
    assert (figures["cells"], figures["macros"]) == (8650, 0)
    assert "crossing" not in figures


def test_controller_hold_worst_in_either_order():
    timed = timed_runs()
    timed[("control", "slow")]["hold"] = -0.02
    pins = pin_latencies(timed)
    assert fb.summarise(timed, pins)["hold_run"] == "control slow"
    reordered = dict(reversed(list(timed.items())))
    assert fb.summarise(reordered, pins)["hold_run"] == "control slow"


def test_top_without_controller_pin_fails():
    timed = timed_runs()
    del timed[("top", "slow")]["latency"][("clk", "controller")]
    with pytest.raises(fb.FlowReportError):
        fb.summarise(timed, pin_latencies(timed))


def test_missing_timing_run_fails():
    timed = timed_runs()
    pins = pin_latencies(timed)
    del timed[("block", "fast")]
    with pytest.raises(fb.FlowReportError):
        fb.summarise(timed, pins)


def test_missing_controller_run_fails():
    timed = timed_runs()
    pins = pin_latencies(timed)
    del timed[("control", "slow")]
    with pytest.raises(fb.FlowReportError):
        fb.summarise(timed, pins)


def test_no_corner_fails():
    with pytest.raises(fb.FlowReportError):
        fb.worst({}, "setup")


# ------------------------------------------------------------------------------
# Time-out
# ------------------------------------------------------------------------------

def test_time_out_stops_the_command_and_its_children(tmp_path):
    # run in a group of its own, since the bench stops every process of its group
    marker = tmp_path / "child.pid"
    script = (f"import sys; sys.path.insert(0, {str(ROOT / 'benches')!r}); import flow_bench as fb\n"
              f"try:\n"
              f"    fb.run(['sh', '-c', 'sleep 60 & echo $! > {marker}; wait'], "
              f"{str(tmp_path / 'run.log')!r}, 2)\n"
              f"except fb.FlowReportError as error:\n"
              f"    print('time-out:', error)\n")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                          timeout=30, start_new_session=True)
    assert "time-out:" in done.stdout
    child = int(marker.read_text())
    for _ in range(50):
        if not Path(f"/proc/{child}").exists() or "Z" in Path(f"/proc/{child}/stat").read_text().split()[2]:
            break
        time.sleep(0.1)
    else:
        raise AssertionError("the command's child outlived the time-out")
