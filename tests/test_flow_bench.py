# ------------------------------------------------------------------------------
# test_flow_bench.py   report parsing of the flow bench
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench as fb  # noqa: E402

HARDENED = fb.STRUCTURES["hardened"]
FLAT = fb.STRUCTURES["flat"]
LOGS = {"slice": "flow_sta_{}.log", "control": "flow_sta_ctrl_{}.log"}
TOP_LOGS = {"hardened": "flow_sta_top_{}.log", "flat": "flow_sta_flat_{}.log"}


def case(name):
    return (CASES / name).read_text()


def timed_runs(controller="hardened", order=("slow", "fast")):
    levels = fb.STRUCTURES[controller]
    timed = {}
    for level in reversed(levels):
        for corner in order:
            name = (TOP_LOGS[controller] if level is fb.TOP else LOGS[level.name]).format(corner)
            timed[(level.name, corner)] = fb.parse_timing(case(name), level.name)
    return timed


def pin_latencies(timed):
    return {corner: fb.slice_pin_latencies(timed[("top", corner)]) for corner in fb.CORNERS}


def summary(controller="hardened", order=("slow", "fast"), change=None):
    timed = timed_runs(controller, order)
    if change:
        change(timed)
    return fb.summarise(timed, pin_latencies(timed), fb.STRUCTURES[controller])


def printed(lines):
    figures = {}
    for line in lines:
        if line.startswith("note:"):
            continue
        name, value = line.split(" = ")
        assert name not in figures, name
        figures[name] = float(value)
    return figures


# ------------------------------------------------------------------------------
# Detailed and global router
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


def test_global_route_known_answer():
    assert fb.global_route_um(case("flow_grt.log")) == pytest.approx(29632)


@pytest.mark.parametrize("later", [31250, 27010])
def test_global_route_takes_the_last_total(later):
    text = case("flow_grt.log") + f"[INFO GRT-0018] Total wirelength: {later} um\n"
    assert fb.global_route_um(text) == pytest.approx(later)


@pytest.mark.parametrize("text", [case("flow_grt_garbled.log"), "",
                                  case("flow_grt.log").replace("29632 um", "29.6 mm"),
                                  case("flow_grt.log").replace("29632 um", "29,632 um"),
                                  case("flow_grt.log").replace("[INFO GRT-0018] Total", "Total")])
def test_global_route_without_a_length_in_um_fails(text):
    with pytest.raises(fb.FlowReportError):
        fb.global_route_um(text)


# ------------------------------------------------------------------------------
# Stage CPU time
# ------------------------------------------------------------------------------

def test_stage_cpu_known_answer():
    text = case("flow_stage_cpu.log")
    logs = {"1_2_yosys.log": text, "1_synth.log": text, "5_2_route.log": text,
            "5_3_fillcell.log": text, "3_4_place_resized.tmp.log": "",
            "generate_abstract.log": text, "generate_abstract_corners.log": text}
    seconds = fb.stage_cpu(logs)
    assert seconds["synth"] == pytest.approx(2 * 18.2)
    assert seconds["route"] == pytest.approx(2 * 18.2)
    assert seconds["abstract"] == pytest.approx(2 * 18.2)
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
# Hardened or flat controller
# ------------------------------------------------------------------------------

def test_structures_known_answer():
    assert fb.structure("hardened", ["dq_slice", "dq_ctrl"]) == (fb.SLICE, fb.CONTROL, fb.TOP)
    assert fb.structure("flat", ["dq_slice"]) == (fb.SLICE, fb.TOP)


@pytest.mark.parametrize("controller, blocks", [("flat", ["dq_slice", "dq_ctrl"]),
                                                ("hardened", ["dq_slice"]),
                                                ("hardened", []), ("both", ["dq_slice"]),
                                                ("", ["dq_slice", "dq_ctrl"])])
def test_setting_and_blocks_that_disagree_fail(controller, blocks):
    with pytest.raises(fb.FlowReportError):
        fb.structure(controller, blocks)


@pytest.mark.parametrize("value", [None, "hardened", "flat"])
def test_configuration_resolves_to_a_structure(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("DQ_CONTROLLER", raising=False)
    else:
        monkeypatch.setenv("DQ_CONTROLLER", value)
    controller = fb.flow_setting("DQ_CONTROLLER")
    levels = fb.structure(controller, fb.flow_setting("BLOCKS").split())
    assert value is None or controller == value
    sources = fb.flow_setting("VERILOG_FILES").split()
    assert str(ROOT / "rtl/dq_byte.sv") in sources
    assert str(ROOT / "rtl/dq_slice.sv") not in sources
    assert (str(ROOT / "rtl/dq_ctrl.sv") in sources) == (levels == FLAT)


@pytest.mark.parametrize("value", ["flatt", "flat hardened", ""])
def test_unknown_controller_setting_fails(monkeypatch, value):
    monkeypatch.setenv("DQ_CONTROLLER", value)
    with pytest.raises(fb.FlowReportError):
        fb.flow_setting("BLOCKS")


# ------------------------------------------------------------------------------
# Timing runs of the slice
# ------------------------------------------------------------------------------

def test_slice_known_answer():
    figures = fb.parse_timing(case("flow_sta_slow.log"), "slice")
    assert figures["setup"] == pytest.approx(0.1125)
    assert figures["hold"] == pytest.approx(0.00825)
    assert figures["area"] == pytest.approx(2014)
    assert figures["utilisation"] == pytest.approx(36)
    assert (figures["cells"], figures["macros"]) == (4365, 0)
    assert figures["latency"][("clk", "registers")] == (pytest.approx(162.62),
                                                        pytest.approx(213.60))
    crossing = figures["crossing"]
    assert set(crossing) == {("clk", "rx_ck_div"), ("rx_ck_div", "clk"), ("clk", "tx_ck_div")}
    assert crossing[("clk", "tx_ck_div")]["read"] == {"setup": pytest.approx(-0.07255),
                                                      "recovery": pytest.approx(0.4752)}
    assert crossing[("clk", "tx_ck_div")]["overwrite"] == {"hold": pytest.approx(0.12004),
                                                           "removal": pytest.approx(0.1403)}
    assert crossing[("clk", "rx_ck_div")]["overwrite"] == {"removal": pytest.approx(0.09512)}
    assert crossing[("rx_ck_div", "clk")]["read"] == {"setup": pytest.approx(0.38812)}


def test_routed_slice_with_both_sides_bounded():
    # runs/flow/trial_flowbench.txt: the routed slice at slow behind stand-in byte
    # trees, with the slice's hold false paths turned into set_min_delay bounds
    figures = fb.parse_timing(case("flow_sta_slice_bounded.log"), "slice")
    assert figures["setup"] == pytest.approx(-0.1113901)
    assert figures["hold"] == pytest.approx(0.0201748)
    assert (figures["cells"], figures["macros"]) == (4045, 0)
    crossing = figures["crossing"]
    assert crossing[("clk", "tx_ck_div")]["read"] == {"setup": pytest.approx(-0.3216773),
                                                      "recovery": pytest.approx(-0.2751157)}
    assert crossing[("rx_ck_div", "clk")]["overwrite"] == {"hold": pytest.approx(-0.0661426)}
    assert crossing[("clk", "rx_ck_div")]["overwrite"] == {"removal": pytest.approx(0.548696)}


def test_routed_slice_with_the_committed_constraints_fails():
    with pytest.raises(fb.FlowReportError, match="overwrite side of clk to rx_ck_div is a false"):
        fb.parse_timing(case("flow_sta_slice_committed.log"), "slice")


def test_negative_slack_keeps_its_sign():
    figures = fb.parse_timing(case("flow_sta_fast.log"), "slice")
    assert figures["hold"] == pytest.approx(-0.0035)
    assert figures["crossing"][("rx_ck_div", "clk")]["overwrite"]["hold"] == pytest.approx(-0.00725)


def test_slack_in_nanoseconds_is_not_scaled():
    text = case("flow_sta_slow.log").replace(" time 1ps", " time 1ns")
    figures = fb.parse_timing(text, "slice")
    assert figures["setup"] == pytest.approx(112.5)
    assert figures["crossing"][("clk", "rx_ck_div")]["read"]["recovery"] == pytest.approx(412.34)


@pytest.mark.parametrize("name", ["flow_sta_no_hold.log", "flow_sta_garbled.log",
                                  "flow_sta_stray.log", "flow_sta_unconstrained.log",
                                  "flow_sta_no_crossing.log", "flow_sta_crossing_none.log",
                                  "flow_sta_false_path.log", "flow_sta_unbounded.log",
                                  "flow_sta_edges.log", "flow_sta_no_bounds.log",
                                  "flow_sta_missing_pair.log"])
def test_bad_slice_report_fails(name):
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(case(name), "slice")


@pytest.mark.parametrize("name, reason", [("flow_sta_false_path.log", "false path"),
                                          ("flow_sta_crossing_none.log", "no read path"),
                                          ("flow_sta_unbounded.log", "does not bound"),
                                          ("flow_sta_edges.log", "clock edges"),
                                          ("flow_sta_missing_pair.log", "tx_ck_div to clk")])
def test_crossing_failures_name_their_cause(name, reason):
    with pytest.raises(fb.FlowReportError, match=reason):
        fb.parse_timing(case(name), "slice")


@pytest.mark.parametrize("bad", ["crossing clk rx_ck_div max recovery 412.3400 bounded\n"
                                 "crossing clk rx_ck_div max recovery 400.0000 bounded",
                                 "crossing clk rx_ck_div max recovery 412.3400 bounded\n"
                                 "crossing clk rx_ck_div max none",
                                 "crossing clk rx_ck_div max recovery 41Z.3400 bounded",
                                 "crossing clk rx_ck_div max recovery 412.3400",
                                 "crossing clk rx_ck_div late recovery 412.3400 bounded"])
def test_bad_crossing_line_fails(bad):
    text = case("flow_sta_slow.log").replace(
        "crossing clk rx_ck_div max recovery 412.3400 bounded", bad)
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(text, "slice")


def test_timing_report_without_end_fails():
    text = case("flow_sta_slow.log").replace("flow_bench section end", "")
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(text, "slice")


def test_unknown_time_unit_fails():
    text = case("flow_sta_slow.log").replace(" time 1ps", " time 10ps")
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(text, "slice")


def test_top_report_read_as_slice_fails():
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(case("flow_sta_top_slow.log"), "slice")


@pytest.mark.parametrize("bad", ["latency clk registers 16O.62 213.60",
                                 "latency clk registers 213.60 162.62",
                                 "latency clk registers 162.62",
                                 "latency clk registers 162.62 213.60\n"
                                 "latency clk registers 162.62 213.60"])
def test_bad_latency_line_fails(bad):
    text = case("flow_sta_slow.log").replace("latency clk registers 162.62 213.60", bad)
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(text, "slice")


def test_empty_latency_section_fails():
    text = case("flow_sta_slow.log")
    for line in ("latency clk registers 162.62 213.60", "latency rx_ck_div registers 60.32 90.70",
                 "latency tx_ck_div registers 71.51 104.18"):
        text = text.replace(line + "\n", "")
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(text, "slice")


def test_cells_line_without_macros_fails():
    text = case("flow_sta_slow.log").replace("cells 4365 macros 0", "cells 4365")
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(text, "slice")


# ------------------------------------------------------------------------------
# Crossing bounds read back from the slice's SDC
# ------------------------------------------------------------------------------

MAX_CLK_RX = "bound set_max_delay -from [get_clocks {clk}] -to [get_clocks {rx_ck_div}] 857.1429"
MIN_CLK_BOTH = ("bound set_min_delay -from [get_clocks {clk}] -to [list [get_clocks {rx_ck_div}] "
                "[get_clocks {tx_ck_div}]] -428.5714")
FALSE_HOLD_CLK_RX = ("bound set_false_path -hold -from [get_clocks {clk}] "
                     "-to [get_clocks {rx_ck_div}]")


def test_bounds_of_the_committed_slice_constraints():
    # the exceptions as write_sdc gave them back for flow/dq_slice/constraint.sdc
    lines = [MAX_CLK_RX,
             "bound set_max_delay -from [get_clocks {clk}] -to [get_clocks {tx_ck_div}] 214.2857",
             "bound set_max_delay -from [get_clocks {rx_ck_div}] -to [get_clocks {clk}] 214.2857",
             "bound set_false_path -hold -from [get_clocks {clk}] -to [list [get_clocks "
             "{rx_ck_div}] [get_clocks {tx_ck_div}]]",
             "bound set_false_path -hold -from [get_clocks {rx_ck_div}] -to [get_clocks {clk}]"]
    expected = {"read": "max_delay", "overwrite": "false_path"}
    assert fb.sdc_bounds(lines) == {("clk", "rx_ck_div"): expected,
                                    ("clk", "tx_ck_div"): expected,
                                    ("rx_ck_div", "clk"): expected}


@pytest.mark.parametrize("lines", [[MIN_CLK_BOTH, FALSE_HOLD_CLK_RX],
                                   [FALSE_HOLD_CLK_RX, MIN_CLK_BOTH]])
def test_false_path_governs_in_either_order(lines):
    bounds = fb.sdc_bounds(lines)
    assert bounds[("clk", "rx_ck_div")] == {"overwrite": "false_path"}
    assert bounds[("clk", "tx_ck_div")] == {"overwrite": "min_delay"}


@pytest.mark.parametrize("line, sides", [
    ("bound set_false_path -from [get_clocks {tx_ck_div}] -to [get_clocks {clk}]",
     {"read": "false_path", "overwrite": "false_path"}),
    ("bound set_false_path -setup -from [get_clocks {tx_ck_div}] -to [get_clocks {clk}]",
     {"read": "false_path"}),
    ("bound set_multicycle_path -hold -from [get_clocks {tx_ck_div}] -to [get_clocks {clk}] 1",
     {"overwrite": "multicycle_path"}),
    ("bound set_max_delay -rise_from [get_clocks {tx_ck_div}] -fall_to [get_clocks {clk}] 857.1429",
     {"read": "max_delay"})])
def test_bound_sides_of_each_exception(line, sides):
    assert fb.sdc_bounds([line]) == {("tx_ck_div", "clk"): sides}


@pytest.mark.parametrize("lines", [[],
                                   ["bound set_max_delay -from [get_pins {a/CLK}] -to "
                                    "[get_pins {b/D}] 100.0000"],
                                   ["bound set_max_delay -from [get_clocks {rx_ck_div}] -to "
                                    "[get_clocks {tx_ck_div}] 100.0000"]])
def test_no_crossing_bound_fails(lines):
    with pytest.raises(fb.FlowReportError):
        fb.sdc_bounds(lines)


@pytest.mark.parametrize("line", ["bound set_input_delay 10 [get_ports a]",
                                  "bound set_max_delayed -from [get_clocks {clk}]",
                                  "set_max_delay 857 -from [get_clocks {clk}]"])
def test_bound_line_not_understood_fails(line):
    with pytest.raises(fb.FlowReportError):
        fb.sdc_bounds([MAX_CLK_RX, line])


# ------------------------------------------------------------------------------
# Timing runs of the byte and its nets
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


def test_nets_known_answer():
    nets = fb.parse_timing(case("flow_sta_top_slow.log"), "top")["nets"]
    assert nets["broadcast"] == 41
    assert nets["slices"][2] == {"to_control": 22, "select": 1}
    assert nets["slices"][6] == {"to_control": 19, "select": 2}
    assert sorted(nets["slices"]) == list(range(8))


@pytest.mark.parametrize("old, new", [
    ("nets broadcast 41\n", ""),
    ("nets broadcast 41\n", "nets broadcast 41\nnets broadcast 41\n"),
    ("nets broadcast 41\n", "nets broadcast 4l\n"),
    ("nets slice lane\\[7\\].bit_logic 19 1\n", ""),
    ("nets slice lane\\[7\\].bit_logic 19 1\n", "nets slice lane\\[6\\].bit_logic 19 1\n"),
    ("nets slice lane\\[7\\].bit_logic 19 1\n", "nets slice control 19 1\n"),
    ("nets slice lane\\[7\\].bit_logic 19 1\n", "nets slice lane\\[7\\].bit_logic 19\n"),
    ("nets slice lane\\[7\\].bit_logic 19 1\n", "nets slice lane\\[7\\].bit_logic -19 1\n")])
def test_bad_nets_line_fails(old, new):
    text = case("flow_sta_top_slow.log")
    assert old in text
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(text.replace(old, new), "top")


def test_top_without_nets_fails():
    with pytest.raises(fb.FlowReportError):
        fb.parse_timing(case("flow_sta_top_no_nets.log"), "top")


def test_bit_clock_missing_at_the_slices_fails():
    figures = fb.parse_timing(case("flow_sta_top_missing_bit.log"), "top")
    with pytest.raises(fb.FlowReportError):
        fb.slice_pin_latencies(figures)


def test_crossing_script_times_both_sides_of_each_pair():
    pins = fb.slice_pin_latencies(fb.parse_timing(case("flow_sta_top_slow.log"), "top"))
    script = fb.crossing_script(pins, Path("paths.rpt"), Path("written.sdc"))
    assert "set_clock_latency -source -early 120.25 [get_clocks clk]" in script
    assert "set_clock_latency -source -late 27.50 [get_clocks tx_ck_div]" in script
    assert "{clk rx_ck_div rx_ck_div clk clk tx_ck_div tx_ck_div clk}" in script
    assert "foreach side {max min}" in script
    assert "write_sdc -no_timestamp {written.sdc}" in script


@pytest.mark.parametrize("controller", ["hardened", "flat"])
def test_timing_scripts_of_each_level(controller):
    levels = fb.STRUCTURES[controller]
    pins = {"clk": (1.0, 2.0), "rx_ck_div": (3.0, 4.0), "tx_ck_div": (5.0, 6.0)}
    for level in levels:
        text, libs = fb.timing_script(level, "fast", levels, controller, Path("/orfs"),
                                      Path("/work/flow"), Path("/work"), pins)
        blocks = [path.name for path in libs if not path.name.startswith("asap7")]
        assert ("section nets" in text) == (level is fb.TOP)
        assert ("section bounds" in text) == (level is fb.SLICE)
        assert blocks == ([f"{block.design}_fast.lib" for block in levels if block is not fb.TOP]
                          if level is fb.TOP else [])


# The counting Tcl on two small netlists: slice 0 drives the controller on three
# nets and slice 3 takes two selects; slice 5's spare output meets a logic cell
# of the byte, which is the controller's only when the controller is flat.
@pytest.mark.parametrize("controller, lane_5", [("hardened", 2), ("flat", 3)])
def test_nets_counted_in_openroad(tmp_path, controller, lane_5):
    flow_home = os.environ.get("FLOW_HOME")
    assert flow_home and shutil.which("openroad"), "the nets test needs FLOW_HOME and openroad"
    platform = Path(flow_home) / fb.PLATFORM
    libs = " ".join(str(Path(flow_home) / fb.LIB_DIR / name) for name in fb.CORNER_LIBS["slow"])
    script = tmp_path / "nets.tcl"
    script.write_text(f"read_lef {platform}/lef/asap7_tech_1x_201209.lef\n"
                      f"read_lef {platform}/lef/asap7sc7p5t_28_R_1x_220121a.lef\n"
                      f"read_lef {CASES}/flow_nets_blocks.lef\n"
                      f"foreach lib {{{libs}}} {{ read_liberty $lib }}\n"
                      f"read_verilog {CASES}/flow_nets_{controller}.v\n"
                      f"link_design dq_byte\n" + fb.nets_script(controller))
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split(fb.MARK + " nets\n")[1].splitlines()
    nets = fb.net_counts(lines)
    assert nets["broadcast"] == 2
    assert [nets["slices"][bit]["to_control"] for bit in range(8)] == [3, 2, 2, 2, 2, lane_5, 2, 2]
    assert [nets["slices"][bit]["select"] for bit in range(8)] == [1, 1, 1, 2, 1, 1, 1, 1]


# ------------------------------------------------------------------------------
# Worst over levels, corners and crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_summary_in_either_order(order):
    figures = summary("hardened", order)
    assert figures["setup"] == pytest.approx(-0.07255)
    assert figures["setup_run"] == "byte crossing clk to tx_ck_div slow"
    assert figures["hold"] == pytest.approx(-0.00725)
    assert figures["hold_run"] == "byte crossing rx_ck_div to clk fast"
    assert figures["cells"] == {"slice": 4365, "control": 8650, "top": 310,
                                "byte": 8 * 4365 + 8650 + 310}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_level_hold_below_the_crossings_in_either_order(order):
    def change(timed):
        timed[("slice", "fast")]["hold"] = -0.0100
    figures = summary("hardened", order, change)
    assert figures["hold"] == pytest.approx(-0.0100)
    assert figures["hold_run"] == "slice fast"


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_recovery_below_setup_in_either_order(order):
    def change(timed):
        read = timed[("slice", "fast")]["crossing"][("clk", "rx_ck_div")]["read"]
        read["recovery"] = -0.0900
    figures = summary("hardened", order, change)
    assert figures["setup"] == pytest.approx(-0.0900)
    assert figures["setup_run"] == "byte crossing clk to rx_ck_div fast"


@pytest.mark.parametrize("hold, removal", [(-66.0, 70.0), (70.0, -66.0)])
def test_worst_of_hold_and_removal_in_either_order(hold, removal):
    text = (case("flow_sta_fast.log").replace("min hold 70.0000", f"min hold {hold:.4f}")
            .replace("min removal 66.0000", f"min removal {removal:.4f}"))

    def change(timed):
        timed[("slice", "fast")] = fb.parse_timing(text, "slice")
    figures = summary("hardened", change=change)
    assert figures["hold"] == pytest.approx(-0.066)
    assert figures["hold_run"] == "byte crossing clk to tx_ck_div fast"


def test_controller_hold_worst_in_either_order():
    def change(timed):
        timed[("control", "slow")]["hold"] = -0.02
    assert summary("hardened", change=change)["hold_run"] == "control slow"
    assert summary("hardened", ("fast", "slow"), change)["hold_run"] == "control slow"


def test_byte_latency_adds_the_top_tree():
    latency = summary("hardened")["latency"]["slow"]
    assert latency["clk_slice_tree"] == (pytest.approx(162.62), pytest.approx(213.60))
    assert latency["clk_slice_pins"] == (pytest.approx(120.25), pytest.approx(151.75))
    assert latency["clk_slice_registers"] == (pytest.approx(162.62 + 120.25),
                                              pytest.approx(213.60 + 151.75))
    assert latency["tx_ck_div_slice_registers"] == (pytest.approx(71.51 + 11.0),
                                                    pytest.approx(104.18 + 27.5))
    assert latency["clk_control_tree"] == (pytest.approx(110.0), pytest.approx(160.5))
    assert latency["clk_control_registers"] == (pytest.approx(110.0 + 30.0),
                                                pytest.approx(160.5 + 42.5))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_flat_summary_in_either_order(order):
    figures = summary("flat", order)
    assert figures["cells"] == {"slice": 4365, "top": 8930, "byte": 8 * 4365 + 8930}
    assert figures["hold_run"] == "byte crossing rx_ck_div to clk fast"
    latency = figures["latency"]["fast"]
    assert latency["clk_control_registers"] == (pytest.approx(58.1), pytest.approx(84.3))
    assert "clk_control_tree" not in latency
    assert figures["nets"]["slices"][0] == {"to_control": 20, "select": 3}


@pytest.mark.parametrize("level, macros", [("top", 8), ("control", 1), ("slice", 1)])
def test_hardened_level_with_wrong_macros_fails(level, macros):
    def change(timed):
        timed[(level, "fast")]["macros"] = macros
    with pytest.raises(fb.FlowReportError):
        summary("hardened", change=change)


def test_flat_byte_with_a_controller_block_fails():
    def change(timed):
        timed[("top", "slow")]["macros"] = 9
    with pytest.raises(fb.FlowReportError):
        summary("flat", change=change)


def test_flat_byte_timed_as_hardened_fails():
    timed = timed_runs("flat")
    with pytest.raises(fb.FlowReportError):
        fb.summarise(timed, pin_latencies(timed), HARDENED)


def test_controller_run_in_a_flat_flow_fails():
    timed = timed_runs("hardened")
    for corner in fb.CORNERS:
        timed[("top", corner)] = fb.parse_timing(case(f"flow_sta_flat_{corner}.log"), "top")
    with pytest.raises(fb.FlowReportError):
        fb.summarise(timed, pin_latencies(timed), FLAT)


def test_nets_that_differ_between_corners_fail():
    def change(timed):
        timed[("top", "fast")]["nets"]["broadcast"] = 40
    with pytest.raises(fb.FlowReportError):
        summary("hardened", change=change)


def test_top_without_controller_pin_fails():
    def change(timed):
        del timed[("top", "slow")]["latency"][("clk", "controller")]
    with pytest.raises(fb.FlowReportError):
        summary("hardened", change=change)


@pytest.mark.parametrize("run", [("slice", "fast"), ("control", "slow"), ("top", "fast")])
def test_missing_timing_run_fails(run):
    timed = timed_runs()
    pins = pin_latencies(timed)
    del timed[run]
    with pytest.raises(fb.FlowReportError):
        fb.summarise(timed, pins, HARDENED)


def test_no_corner_fails():
    with pytest.raises(fb.FlowReportError):
        fb.worst({}, "setup")


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def flow_logs(levels):
    stages = {"synth": 31.0, "route": 1402.5}
    return {"violations": {level.name: index for index, level in enumerate(levels)},
            "global_route": {level.name: 29632.0 * (index + 1)
                             for index, level in enumerate(levels)},
            "stages": {level.name: dict(stages) for level in levels},
            "flow_cpu": 5400.0, "cpu": 5912.0}


def test_hardened_figures():
    timed = timed_runs("hardened")
    lines = fb.report("hardened", HARDENED, timed, summary("hardened"), flow_logs(HARDENED))
    figures = printed(lines)
    assert figures["setup_slack_ns"] == pytest.approx(-0.07255, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(-0.00725, abs=1e-4)
    assert figures["route_violations"] == 0 + 1 + 2
    assert figures["crossing_clk_to_tx_ck_div_read_byte_slow_ns"] == pytest.approx(-0.07255,
                                                                                   abs=1e-4)
    assert figures["crossing_clk_to_tx_ck_div_recovery_byte_slow_ns"] == pytest.approx(0.4752)
    assert figures["crossing_clk_to_tx_ck_div_overwrite_byte_fast_ns"] == pytest.approx(0.066)
    assert figures["crossing_clk_to_rx_ck_div_removal_byte_fast_ns"] == pytest.approx(0.040)
    assert not any(name.startswith("crossing_tx_ck_div_to_clk") for name in figures)
    assert figures["latency_clk_slice_pins_slow_max_ps"] == pytest.approx(151.75, abs=0.06)
    assert figures["latency_tx_ck_div_slice_tree_fast_min_ps"] == pytest.approx(35.2, abs=0.05)
    assert figures["latency_clk_control_pin_fast_max_ps"] == pytest.approx(20.0, abs=0.05)
    assert figures["nets_to_control_max"] == 22
    assert figures["nets_select_max"] == 2
    assert figures["nets_broadcast"] == 41
    assert figures["nets_slice_6_select"] == 2
    assert figures["global_route_control_um"] == pytest.approx(2 * 29632)
    assert figures["flow_cpu_top_seconds"] == pytest.approx(1433.5, abs=0.5)
    assert figures["flow_cpu_slice_route_seconds"] == pytest.approx(1402.5, abs=0.5)
    assert figures["cells_byte"] == 8 * 4365 + 8650 + 310
    assert figures["cpu_seconds"] == 5912 and figures["flow_cpu_seconds"] == 5400
    assert any("controller hardened" in line for line in lines if line.startswith("note:"))


def test_flat_figures():
    timed = timed_runs("flat")
    lines = fb.report("flat", FLAT, timed, summary("flat"), flow_logs(FLAT))
    figures = printed(lines)
    others = [name for name in figures if not name.startswith(("nets", "latency_clk_control"))]
    assert not any("control" in name for name in others)
    assert "latency_clk_control_tree_slow_min_ps" not in figures
    assert figures["latency_clk_control_registers_slow_min_ps"] == pytest.approx(118.4, abs=0.05)
    assert figures["nets_to_control_max"] == 23
    assert figures["nets_select_max"] == 3
    assert figures["nets_broadcast"] == 47
    assert figures["cells_top"] == 8930
    assert figures["route_violations"] == 1
    assert any("controller flat" in line for line in lines if line.startswith("note:"))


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
