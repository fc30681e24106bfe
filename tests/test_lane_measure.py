# ------------------------------------------------------------------------------
# test_lane_measure.py   known answers for the lane bench's own steps
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane_bench as lane  # noqa: E402
import rx_deck as rx  # noqa: E402
from mixer_codes import known_levels  # noqa: E402
from mixer_decks import PIN_NAMES  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError  # noqa: E402

UI = rx.UI


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def test_dac_bits_twos_complement():
    assert rx.dac_bits(0) == [0] * 8
    assert rx.dac_bits(1) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert rx.dac_bits(-1) == [1] * 8
    assert rx.dac_bits(-128) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert rx.dac_bits(127) == [0, 1, 1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        rx.dac_bits(128)


def test_saturate_both_ends():
    assert rx.saturate(200) == 127
    assert rx.saturate(-200) == -128
    assert rx.saturate(-5) == -5


# ------------------------------------------------------------------------------
# Deser words
# ------------------------------------------------------------------------------

def test_received_bits_order_and_first_word():
    vdd = 0.7
    period = 4 * rx.PERIOD
    t = np.arange(0, rx.SYNC_FALL + 6 * period, 0.5e-12)
    ck_div = np.where(((t - 0.1e-9) % period) < period / 2, vdd, 0.0)
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1], [1, 1, 0, 0, 1, 0, 1, 0]]
    table = {"time": t, "v(ck_div)": ck_div}
    # each word is held round one falling edge of ck_div
    falls = np.array([0.1e-9 + period / 2 + k * period for k in range(12)])
    falls = falls[falls > rx.SYNC_FALL]
    for b in range(8):
        q = np.zeros_like(t)
        for k, fall in enumerate(falls[:3]):
            q[(t > fall - period / 2) & (t <= fall + period / 2)] = words[k][b] * vdd
        table[f"v(q{b})"] = q
    bits, edges = lane.received_bits(table, vdd)
    assert list(bits[:16]) == words[1] + words[2]
    assert edges[0] == pytest.approx(falls[1], abs=1e-12)


def test_received_bits_dead_clock_raises():
    t = np.linspace(0, 10e-9, 1001)
    table = {"time": t, "v(ck_div)": np.zeros_like(t)}
    table.update({f"v(q{b})": np.zeros_like(t) for b in range(8)})
    with pytest.raises(MeasureError):
        lane.received_bits(table, 0.7)


# ------------------------------------------------------------------------------
# Deck read-back
# ------------------------------------------------------------------------------

class FakeCorner:
    name = "tt"
    vdd = 0.7
    vddq = 0.7
    header = Path("/nonexistent/header.spice")
    netlist = Path("/nonexistent/cells.spice")

    def includes(self, *tops):
        return "* includes " + " ".join(tops)


def pin_levels(deck, pins):
    """Level of each named pin from the deck's DC sources, 1 for vdd and 0 for 0."""
    found = {}
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].upper().startswith("V") and fields[1] in pins and fields[2] == "0":
            assert fields[1] not in found, f"pin {fields[1]} driven twice"
            found[fields[1]] = {"{vdd}": 1, "{0}": 0}[fields[3]]
    assert set(found) == set(pins), f"pins without a source: {set(pins) - set(found)}"
    return [found[p] for p in pins]


# code 181: quadrant 2, weight 53; code 75: quadrant 1, weight 11 reflected to 52
CODE_181 = known_levels(181, PIN_NAMES)
CODE_75 = known_levels(75, PIN_NAMES)


def test_read_deck_carries_the_receive_code():
    pins = rx.rx_pins(181, rx.zero_codes(), 0, 1)
    deck = rx.deck(FakeCorner(), "read", "long", "dc 0", 1e-9, pins, ["v(ck)"])
    assert pin_levels(deck, rx.RX_MIXER_PINS) == CODE_181
    pins = rx.rx_pins(75, rx.zero_codes(), 0, 1)
    deck = rx.deck(FakeCorner(), "read", "long", "dc 0", 1e-9, pins, ["v(ck)"])
    assert pin_levels(deck, rx.RX_MIXER_PINS) == CODE_75


def test_write_deck_carries_the_transmit_code():
    deck = rx.write_deck(FakeCorner(), "write", 32, "", 1e-9, ["v(dram)"], None, tx_code=75)
    assert pin_levels(deck, rx.TX_MIXER_PINS) == CODE_75
    deck = rx.write_deck(FakeCorner(), "write", 32, "", 1e-9, ["v(dram)"], None, tx_code=181)
    assert pin_levels(deck, rx.TX_MIXER_PINS) == CODE_181


def test_dac_pins_read_back():
    codes = {"eh": 37, "el": -37, "oh": 1, "ol": -128}
    deck = rx.deck(FakeCorner(), "read", "long", "dc 0", 1e-9, rx.rx_pins(0, codes, 0, 1), ["v(ck)"])
    assert pin_levels(deck, [f"eh{b}" for b in range(7, -1, -1)]) == [0, 0, 1, 0, 0, 1, 0, 1]
    assert pin_levels(deck, [f"el{b}" for b in range(7, -1, -1)]) == [1, 1, 0, 1, 1, 0, 1, 1]
    assert pin_levels(deck, [f"ol{b}" for b in range(7, -1, -1)]) == [1, 0, 0, 0, 0, 0, 0, 0]


def test_pin_sources_refuses_a_dict_and_a_wrong_length():
    with pytest.raises(ValueError):
        rx.pin_sources("m", rx.RX_MIXER_PINS, dict.fromkeys(PIN_NAMES, 0))
    with pytest.raises(ValueError):
        rx.pin_sources("m", rx.RX_MIXER_PINS, [0] * (len(PIN_NAMES) - 1))
    with pytest.raises(ValueError):
        rx.pin_sources("m", rx.RX_MIXER_PINS, [0] * (len(PIN_NAMES) + 1))
    with pytest.raises(ValueError):
        rx.pin_sources("m", ["a"], [2])


def test_read_deck_saves_its_probes_and_caps_the_step():
    probes = ["v(xrx.sp)", "v(xrx.sn)", "i(vrx)"]
    deck = rx.deck(FakeCorner(), "read", "long", "dc 0", 2e-9, rx.rx_pins(0, rx.zero_codes(), 0, 1), probes)
    lines = deck.splitlines()
    saves = [line.split()[1:] for line in lines if line.startswith("save ")]
    trans = [line.split()[1:] for line in lines if line.startswith("tran ")]
    writes = [line.split()[2:] for line in lines if line.startswith("wrdata ")]
    assert saves == [probes] and writes == [probes]
    assert len(trans) == 1
    step, stop, start, largest = trans[0]
    assert (step, float(stop), float(start), largest) == ("1p", 2e-9, 0.0, "1.5p")


def pwl_times(line):
    """Corner times of a PWL source line; the levels may be expressions."""
    body = line[line.index("PWL(") + 4:line.rindex(")")].split()
    return [float(x) for x in body[0::2]]


def clock_waves(vdd=0.7):
    """The four quad_clock sources as Python functions of time, from the file's own expressions."""
    text = (ROOT / "channel/quad_clock.sp").read_text()
    assert not [line for line in text.splitlines() if line[:1] in ("V", "v", "I", "i")]
    params = {line.split()[1]: line.split("=")[1].strip() for line in text.splitlines()
              if line.startswith(".param")}
    assert params["per"] == "{1/7g}"
    kk = float(params["kk"])
    waves = {}
    for line in text.splitlines():
        if line.startswith("B"):
            name, expression = line.split()[0], line.split("V =", 1)[1].strip()
            code = (expression.replace("{vdd}", repr(vdd)).replace("50p", "50e-12")
                    .replace("kk", repr(kk)).replace("per", repr(1 / 7e9)))
            waves[name] = eval(f"lambda time: {code}", {"tanh": np.tanh, "sin": np.sin, "pi": np.pi})
    assert sorted(waves) == ["Bi", "Bib", "Bq", "Bqb"]
    return waves


def test_quad_clock_crosses_on_time_with_the_edge_slope():
    waves, vdd, per = clock_waves(), 0.7, 1 / 7e9
    t = np.arange(0, 2 * per, 0.01e-12)
    for name, rise in (("Bi", 50e-12), ("Bq", 50e-12 + per / 4)):
        v = waves[name](t)
        assert waves[name](rise) == pytest.approx(vdd / 2, abs=1e-9)
        slope = (waves[name](rise + 0.05e-12) - waves[name](rise - 0.05e-12)) / 0.1e-12
        assert slope == pytest.approx(vdd / 20e-12, rel=0.01)
        assert v.max() == pytest.approx(vdd, abs=1e-6) and v.min() == pytest.approx(0, abs=1e-6)
        assert np.allclose(waves[name + "b"](t), vdd - v)
    # I leads Q by a quarter period, not lags it
    assert waves["Bq"](50e-12 + per / 8) < vdd / 2 < waves["Bi"](50e-12 + per / 8)


def test_read_deck_streams_set_no_breakpoints():
    start = lane.data_start(0.0)
    bits = rx.named_prbs(rx.VICTIM_SEED, 40)
    data = rx.data_pwl(FakeCorner(), bits, start=start)
    text = rx.deck(FakeCorner(), "read", "long", data, start + 40 * UI,
                   rx.rx_pins(0, rx.zero_codes(), 0, 1), ["v(ck)"], aggressors=(data, "dc 0"))
    lines = {line.split()[0]: line for line in text.splitlines() if line.split()}
    assert "Vdata" not in lines and "Va1" not in lines
    body = lines["Bdata"].split("pwl(time,", 1)[1].rstrip(")")
    assert [float(x) for x in body.split(",")] == [float(x) for x in data[4:-1].split()]
    assert lines["Bdata"].split()[1:3] == ["data", "0"] and lines["Ba1"].split()[1] == "a1"
    assert lines["Va2"].split()[1:] == ["a2", "0", "dc", "0"]
    # the pin sources keep their corners, none within a femtosecond of another
    corners = np.unique([t for line in text.splitlines() if line.startswith("V") and "PWL(" in line
                         for t in pwl_times(line)[1:]])
    assert np.all(np.diff(corners) > 1e-15)


def test_bit_source_refuses_unpaired_pwl_text():
    with pytest.raises(ValueError):
        rx.bit_source("data", "data", "PWL(0 0 1e-12)")


def test_aggressors_are_prbs15_of_their_own_seeds():
    from model.prbs import named_prbs
    first, second = (rx.aggressor_bits(s) for s in rx.AGGRESSOR_SEEDS)
    assert first == named_prbs(rx.AGGRESSOR_SEEDS[0], rx.BITS, 15)
    assert first != second
    victim = named_prbs(rx.VICTIM_SEED, rx.BITS)
    # no shift of the PRBS7 victim reproduces an aggressor
    for shift in range(127):
        assert first[:200] != (victim * 3)[shift:shift + 200]


# ------------------------------------------------------------------------------
# Trained codes in the lane
# ------------------------------------------------------------------------------

def trained(rx_word=2 * 256 + 181, vref=30, dfe=1):
    bits = [{"rx": 0, "vref": 27, "trims": {n: 0 for n in rx.SLICER_NODES}, "residue": 0,
             "dac": {n: 0 for n in rx.SLICER_NODES}, "flags": 0} for _ in range(8)]
    bits[3] = {"rx": rx_word, "vref": vref, "trims": {"eh": -18, "el": -33, "oh": -15, "ol": 1},
               "residue": 1, "dac": {"eh": 14, "el": -64, "oh": 17, "ol": -30}, "flags": 0}
    return {"channel": "long", "tap": 31, "dfe": dfe, "zq": 33, "status": 0, "bits": bits}


def test_lane_codes_take_bit_three_and_the_mixer_field():
    codes = lane.lane_codes(trained())
    assert codes["phase"] == 181
    assert codes["vref"] == 30
    assert codes["dac"] == {"eh": 14, "el": -64, "oh": 17, "ol": -30}
    assert codes["trims"]["el"] == -33
    assert codes["zq"] == 33 and codes["dfe_en"] == 1


def pwl_level_at(deck, pin, when, vdd=0.7):
    """Level (0 or 1) of a pin's PWL source at a time."""
    line = next(l for l in deck.splitlines() if l.split()[:2] and l.split()[1] == pin and "PWL(" in l)
    body = line[line.index("PWL(") + 4:line.rindex(")")].split()
    times, levels = [float(x) for x in body[0::2]], [float(x) for x in body[1::2]]
    return int(round(np.interp(when, times, levels) / vdd))


def test_read_deck_carries_the_trained_codes():
    codes = lane.lane_codes(trained())
    pins, plan, end = lane.read_pins(codes, 0.7)
    deck = rx.deck(FakeCorner(), "read", "long", "dc 0", 1e-9, pins, ["v(ck)"])
    assert pin_levels(deck, rx.RX_MIXER_PINS) == CODE_181
    assert pin_levels(deck, rx.VREF_PINS) == [0, 1, 1, 1, 1, 0]
    assert pin_levels(deck, ["dfe_en", "pd_lo"]) == [1, 0]
    after = end + 50e-12
    el = [pwl_level_at(deck, f"el{b}", after) for b in range(7, -1, -1)]
    oh = [pwl_level_at(deck, f"oh{b}", after) for b in range(7, -1, -1)]
    assert el == [1, 1, 0, 0, 0, 0, 0, 0]      # -64
    assert oh == [0, 0, 0, 1, 0, 0, 0, 1]      # 17
    assert pwl_level_at(deck, "cal", 0.1e-9) == 1 and pwl_level_at(deck, "cal", after) == 0
    # in cal each DAC holds its trim, then one code below and two above
    assert [pwl_level_at(deck, f"eh{b}", 0.1e-9) for b in range(7, -1, -1)] == rx.dac_bits(-18)
    assert plan["eh"][0] == [-18, -19, -16, 14]
    changes = plan["eh"][1]
    for code, begin, finish in ((-19, changes[1], changes[2]), (-16, changes[2], changes[3]),
                                (14, changes[3], changes[3] + 1e-9)):
        middle = (begin + finish) / 2
        assert [pwl_level_at(deck, f"eh{b}", middle) for b in range(7, -1, -1)] == rx.dac_bits(code)
    assert end + lane.CAL_MARGIN <= rx.SYNC_FALL
    short = lane.lane_codes(trained(dfe=0))
    deck = rx.deck(FakeCorner(), "read", "short", "dc 0", 1e-9, lane.read_pins(short, 0.7)[0], ["v(ck)"])
    assert pin_levels(deck, ["dfe_en", "pd_lo"]) == [0, 1]


def test_data_start_is_whole_ui_after_i_plus_skew():
    assert lane.data_start(0.0) == pytest.approx(rx.I_RISE + lane.LEAD_UI * UI, abs=1e-18)
    assert lane.data_start(37e-12) - lane.data_start(0.0) == pytest.approx(37e-12, abs=1e-18)
    assert ((lane.data_start(0.0) - rx.I_RISE) / UI) % 1 == pytest.approx(0.0, abs=1e-9)


def test_analysis_seconds_read_from_the_log():
    log = "No. of Data Rows : 3143\nTotal analysis time (seconds) = 205.81\nend_of_run\n"
    assert lane.analysis_seconds(log) == pytest.approx(205.81)
    with pytest.raises(MeasureError):
        lane.analysis_seconds("end_of_run\n")
    with pytest.raises(MeasureError):
        lane.analysis_seconds(log + log)


def test_eye_error_both_orders_and_closed_eye():
    assert lane.eye_error_pct(0.55, 0.5) == pytest.approx(10.0)
    assert lane.eye_error_pct(0.45, 0.5) == pytest.approx(10.0)
    assert lane.eye_error_pct(1.0, 0.5) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        lane.eye_error_pct(0.5, 0.0)


# ------------------------------------------------------------------------------
# Cal check
# ------------------------------------------------------------------------------

def cal_table(trims, nulls, vdd=0.7, lag=0.0):
    """Clocks and slicer outputs for the cal check; a slicer decides 1 while code < null.

    Each decision follows the code set lag earlier, as a slow DAC output would.
    """
    plan, end = lane.cal_schedule(trims, {name: 0 for name in trims})
    stop = end + 2 * rx.PERIOD
    t = np.arange(0, stop, 0.5e-12)
    period = rx.PERIOD
    delay = 70e-12
    table = {"time": t,
             "v(xrx.ck)": np.where((t - rx.I_RISE - delay) % period < period / 2, vdd, 0.0),
             "v(xrx.ckb)": np.where((t - rx.I_RISE - delay - UI) % period < period / 2, vdd, 0.0)}
    for name, node in rx.SLICER_NODES.items():
        codes, changes = plan[name]
        first = rx.I_RISE + delay + (UI if name[0] == "o" else 0.0)
        q = np.zeros_like(t)
        for edge in first + period * np.arange(int(stop / period) + 1):
            code = codes[int(np.searchsorted(changes, edge - lag)) - 1]
            q[(t >= edge + 30e-12) & (t < edge + period + 30e-12)] = (code < nulls[name]) * vdd
        table[f"v({node})"] = q
    return table, plan


def test_cal_check_passes_nulls_within_one_code_of_their_interval():
    # a trained trim is the last code that reads 1, its null above it
    trims = {"eh": -18, "el": -33, "oh": -15, "ol": 1}
    nulls = {"eh": -18.5, "el": -32.9, "oh": -13.5, "ol": 1.1}
    table, plan = cal_table(trims, nulls)
    found = lane.cal_decisions(table, 0.7, plan)
    assert all(len(lower) >= 1 and len(upper) >= 1 for lower, upper in found.values())
    assert lane.cal_misses(found) == []


def test_cal_check_waits_for_the_dac_but_not_past_its_window():
    trims = {"eh": -18, "el": -33, "oh": -15, "ol": 1}
    nulls = {"eh": -17.5, "el": -32.5, "oh": -14.5, "ol": 1.5}
    table, plan = cal_table(trims, nulls, lag=1.5 * rx.PERIOD)
    assert lane.cal_misses(lane.cal_decisions(table, 0.7, plan)) == []
    table, plan = cal_table(trims, nulls, lag=(lane.CAL_HOLD - 0.1) * rx.PERIOD)
    assert lane.cal_misses(lane.cal_decisions(table, 0.7, plan)) == ["eh", "el", "oh", "ol"]


def test_cal_check_names_a_null_past_one_code_either_way():
    trims = {"eh": -18, "el": -33, "oh": -15, "ol": 1}
    nulls = {"eh": -19.5, "el": -32.5, "oh": -12.5, "ol": 1.5}
    table, plan = cal_table(trims, nulls)
    found = lane.cal_decisions(table, 0.7, plan)
    assert lane.cal_misses(found) == ["eh", "oh"]
    assert lane.cal_misses(found, ("oh", "el")) == ["oh"]


def test_cal_check_dead_clock_raises():
    trims = {"eh": 0, "el": 0, "oh": 0, "ol": 0}
    table, plan = cal_table(trims, trims)
    table["v(xrx.ckb)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        lane.cal_decisions(table, 0.7, plan)


def test_cal_schedule_refuses_to_run_into_sync(monkeypatch):
    monkeypatch.setattr(lane, "CAL_SETTLE", 12)
    with pytest.raises(ValueError):
        lane.cal_schedule({"eh": 0}, {"eh": 0})


# ------------------------------------------------------------------------------
# Sampling instants
# ------------------------------------------------------------------------------

def test_sampling_instants_pick_the_nearest_cursor():
    vdd = 0.7
    period = rx.PERIOD
    t = np.arange(0, 40 * UI, 0.25e-12)
    start, cursor = 0.3e-9, 1.0e-9
    edge = 60e-12
    table = {"time": t,
             "v(xrx.ck)": np.where((t - edge) % period < period / 2, vdd, 0.0),
             "v(xrx.ckb)": np.where((t - edge - UI) % period < period / 2, vdd, 0.0)}
    instants, index, parity = lane.sampling_instants(table, vdd, start, 100, cursor, 1.5e-9)
    assert np.all(np.diff(instants) == pytest.approx(UI, abs=1e-12))
    expected = np.rint((instants - start - cursor) / UI).astype(int)
    assert list(index) == list(expected)
    assert instants[0] > 1.5e-9
    # ck rises at 60 ps + k period, so its edges are the even ones
    even = ((instants - edge) / period) % 1
    assert all((p == "e") == (abs(x) < 0.01 or abs(x - 1) < 0.01) for p, x in zip(parity, even))
    assert set(parity) == {"e", "o"}


# ------------------------------------------------------------------------------
# Effective thresholds
# ------------------------------------------------------------------------------

DAC = {"eh": 13, "el": -65, "oh": 16, "ol": -30}
NULLS = {"eh": -18.3, "el": -32.7, "oh": -15.3, "ol": 1.2}


def test_path_thresholds_pick_the_path_by_parity_and_previous_bit():
    lsb = 1.2e-3
    parity = np.array(["e", "e", "o", "o"])
    previous = np.array([1, 0, 1, 0])
    found = lane.path_thresholds(parity, previous, DAC, NULLS, lsb, 1, offset=-7e-3)
    expected = [-7e-3 + (13 + 18.3) * lsb, -7e-3 + (-65 + 32.7) * lsb,
                -7e-3 + (16 + 15.3) * lsb, -7e-3 + (-30 - 1.2) * lsb]
    assert found == pytest.approx(expected, abs=1e-12)
    # the hi path after a 1 sits above the lo path after a 0, on both sides
    assert found[0] > 0 > found[1] and found[2] > 0 > found[3]


def test_path_thresholds_dfe_off_takes_the_hi_paths_only():
    lsb = 1e-3
    found = lane.path_thresholds(np.array(["e", "o", "e"]), np.array([0, 0, 1]), DAC, NULLS, lsb, 0)
    assert found == pytest.approx([(13 + 18.3) * lsb, (16 + 15.3) * lsb, (13 + 18.3) * lsb])


def test_path_thresholds_garbled_input_raises():
    with pytest.raises(MeasureError):
        lane.path_thresholds(np.array(["e", "o"]), np.array([1]), DAC, NULLS, 1e-3, 1)


def test_preamp_offset_is_the_mean_after_the_trims():
    trims = {"eh": 0, "el": 0, "oh": 0, "ol": 0}
    plan, end = lane.cal_schedule(trims, trims)
    t = np.linspace(0, end + 1e-9, 8001)
    after = max(c[1] for _, c in plan.values())
    # settling before the check, data after cal
    diff = np.where(t > after, -6e-3, 40e-3) + 1e-3 * np.sin(2 * np.pi * t / rx.PERIOD)
    diff = np.where(t > end, 0.2, diff)
    table = {"time": t, "v(xrx.sp)": diff, "v(xrx.sn)": np.zeros_like(t)}
    assert lane.preamp_offset(table, plan, end) == pytest.approx(-6e-3, abs=3e-4)
    early = {name: column[t < after] for name, column in table.items()}
    with pytest.raises(MeasureError):
        lane.preamp_offset(early, plan, end)


def test_mixer_ic_places_the_start_state_under_its_instance():
    state = {"a": 0.46, "xbufp.mid": 0.71, **{f"xdcc.{node}": 0.38 for node in rx.FILTER_NODES}}
    ic = rx.mixer_ic(state, 0.7)
    assert ic["xrx.xmix.a"] == 0.46 and ic["xrx.xmix.xdcc.ctrl"] == 0.38
    assert ic["xrx.xdes.s0"] == 0.7 and ic["xrx.xdes.s1"] == 0.7
    written = rx.mixer_ic(state, 0.7, path="xtx.", sync=None)
    assert "xtx.xmix.xbufp.mid" in written and not any("xdes" in node for node in written)
    line = rx.initial(ic).splitlines()[1]
    assert line.startswith(".ic ") and "v(xrx.xmix.xbufp.mid)=0.71" in line
    del state["xdcc.sense_n"]
    with pytest.raises(SimulationError):
        rx.mixer_ic(state, 0.7)
