# ------------------------------------------------------------------------------
# test_frontend.py   the front end the logic bench drives
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_helpers import EDGE, SWING, bit_centre_error, case_params, flat_params, isi_free  # noqa: E402
from model.byte import Byte  # noqa: E402
from model.frontend import FrontEnd, Reference, select_loop, select_steady  # noqa: E402
from model.params import PERIOD, UI  # noqa: E402
from model.prbs import prbs  # noqa: E402

SEVEN = np.array(prbs(7, 127))
BIT = 3


@pytest.fixture(scope="module")
def params():
    return case_params()


def locate(bits):
    """Places in PRBS7 where a run of bits is found."""
    bits = np.asarray(bits)
    return [s for s in range(127) if np.array_equal(SEVEN[(s + np.arange(len(bits))) % 127], bits)]


def prbs_errors(bits, order=7):
    bits = np.asarray(bits)
    tap = order - 1
    return int(np.count_nonzero(bits[order:] != (bits[:-order] ^ bits[order - tap:len(bits) - tap])))


def read(front, bit, words):
    return [front.next_word(bit) for _ in range(words)]


def stream(words):
    return [b for _, word in words for b in word]


BEST = {}


def trained(front, bit):
    """Best codes of a bit, kept for fronts of the same channel and faults."""
    key = (front.byte.channel, tuple(front.byte.faults), bit)
    if key not in BEST:
        BEST[key] = front.best(bit)
    best = BEST[key]
    tap = front.tap_code()
    trims = best["trims"]
    dac = {"eh": trims["eh"] + tap, "el": trims["el"] - tap, "oh": trims["oh"] + tap, "ol": trims["ol"] - tap}
    return best, dac


def load(front, t, bit, phase, vref, dac, dfe_en=1, cal=0, sel_force=0, sel=0):
    front.apply(t, bit, phase=phase, vref=vref, dac=dac, dfe_en=dfe_en, cal=cal, sel_force=sel_force, sel=sel)


@pytest.fixture(scope="module")
def long_front(params):
    return FrontEnd(params, "long")


# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------

def test_trained_bits_read_the_prbs_and_load_on_ck_edges(params):
    front = FrontEnd(params, "long")
    for bit in (0, BIT, 7):
        best, dac = trained(front, bit)
        load(front, 0.5e-9, bit, best["phase"] & 255, best["vref"], dac)
        front.sync(1e-9, bit)
        words = read(front, bit, 200)
        assert prbs_errors(stream(words[20:])) == 0
        times = np.array([t for t, _ in words])
        ck = (times - front.byte.rx_phase[best["phase"] & 255]) / PERIOD
        assert np.allclose(ck, np.round(ck), atol=1e-6)
        assert np.allclose(np.diff(times[2:]), 4 * PERIOD, atol=1e-15)


def test_tap_and_dfe_by_channel(params, long_front):
    short = FrontEnd(params, "short")
    assert long_front.dfe_on() and long_front.tap_code() > 0
    assert not short.dfe_on() and short.tap_code() == 0


def test_best_holds_every_code(long_front):
    best = long_front.best(BIT)
    assert set(best) == {"phase", "vref", "vref_range", "trims", "zq"}
    assert 0 <= best["phase"] < 1 << 14 and 0 <= best["vref"] < 64
    low, high = best["vref_range"]
    assert low < best["vref"] < high and best["vref"] - (low + high) // 2 in (0, 1)
    # the lane's bit takes the measured trims 3.4, -5.2, 7.9 and -1.3
    assert best["trims"] == {"eh": 3, "el": -5, "oh": 8, "ol": -1}
    assert best["zq"] in (32, 33)


# ------------------------------------------------------------------------------
# Best codes of the checker windows
# ------------------------------------------------------------------------------

def window_width(noise_rms):
    """Codes between the window walls of the ISI-free lane bit, VREF 27, no jitter."""
    byte = Byte(flat_params(noise_rms=noise_rms), "short", responses=isi_free(), jitter_rms=0.0)
    reference = Reference(byte, "board", "offsets")
    errors = [abs(bit_centre_error(byte, BIT, t + byte.aperture)) for t in byte.rx_phase]
    delay = int(np.argmin(errors))
    shifts, scans = reference.byte.scan(BIT, delay, 127)
    low, high = reference.window_walls(BIT, delay, shifts, scans, 27)
    assert low < delay < high
    return high - low


def test_noise_closes_the_window_walls_as_on_a_linear_edge():
    # 200 mV edges of 20 ps cross the threshold at 10 mV/ps. A window meets 64
    # transitions a wall, so it passes half the time where
    # 64 ndtr(-s d / sigma) = ln 2, d = 2.30 sigma / s: 2.3 ps a wall at 10 mV
    # rms, 8.2 codes off the width with the case's INL of up to 20% a code
    slope = SWING / EDGE
    inward = 2 * 2.296 * 10e-3 / slope / (UI / 128)
    assert inward == pytest.approx(8.2, abs=0.1)
    closed = window_width(1e-6) - window_width(10e-3)
    assert inward - 2 <= closed <= inward + 2


def test_odd_slicer_takes_the_bit_after_the_even_one(params):
    byte = Byte(params, "short", order=7)
    lane = byte.lanes[BIT]
    for delay in range(0, 256, 3):
        rows = byte.rows(BIT, delay, 16)
        n = byte.sampled_bit(BIT, rows["even"][0])
        assert np.array_equal(rows["odd"][1], lane.bits(n + 1))
        assert np.array_equal(rows["odd"][2], lane.bits(n))


def test_centre_found_with_the_even_instant_before_a_half_ui_point(params):
    # the even instant at delay 0 placed 0.503 UI past its bit's cursor; with
    # the case's 71 ps spacing, rounding each slicer on its own puts both on
    # the same bit from 0.5 to 0.506 UI
    centres = []
    for place in (0.503, 0.49):
        byte = Byte(params, "short", order=7)
        lane = byte.lanes[BIT]
        t = byte.rx_phase[0] + byte.aperture
        now = (t - lane.boundary - byte.decision.victim.cursor_time) / UI
        lane.skew += (now - math.floor(now) - place) * UI
        centres.append(byte.centre(BIT, count=127))
    assert None not in centres
    assert centres[1][0] - centres[0][0] == pytest.approx(0.013 * UI, abs=0.01 * UI)


def test_best_is_shared_by_front_ends_of_one_set(params):
    first = FrontEnd(params, "long")
    again = FrontEnd(params, "long", noise_seed="other")
    late = FrontEnd(params, "long", faults=[("late_bit", BIT, 0.25)])
    assert again.best(BIT) == first.best(BIT)
    assert (late.best(BIT)["phase"] - first.best(BIT)["phase"]) % 128 in range(29, 36)


# ------------------------------------------------------------------------------
# Divider and phase moves
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("moves, shift", [
    ([16] * 8, 1),          # 128 codes in steps of 16: one UI later
    ([-16] * 8, -1),        # and back
    ([128], -1),            # one jump inverts ck, the divider counts an extra edge
])
def test_word_shift_after_a_phase_move(params, moves, shift):
    front = FrontEnd(params, "long", jitter_rms=0.0)
    best, dac = trained(front, BIT)
    code = best["phase"] & 255
    load(front, 0.5e-9, BIT, code, best["vref"], dac)
    front.sync(1e-9, BIT)
    words = read(front, BIT, 150)
    before = locate(stream(words[-2:]))
    t = words[-1][0] + 0.1e-9
    for move in moves:
        code = (code + move) % 256
        load(front, t, BIT, code, best["vref"], dac)
        t += 2e-9
    after_words = read(front, BIT, 150)
    after = locate(stream(after_words[-2:]))
    assert len(before) == len(after) == 1
    assert (after[0] - before[0] - 8 * 150 - shift) % 127 == 0
    assert prbs_errors(stream(after_words[40:])) == 0


def test_sync_restarts_the_divider_on_the_second_ck_edge(params):
    front = FrontEnd(params, "long", jitter_rms=0.0)
    load(front, 0.5e-9, BIT, 40, 27, {"eh": 0, "el": 0, "oh": 0, "ol": 0})
    edge = front.byte.rx_phase[40]
    words = read(front, BIT, 30)
    for offset in (1, 2, 3):
        # sync between two ck edges: the first edge after it samples it, ck_div
        # rises on the next one and every fourth after that
        k = round((words[-1][0] - edge) / PERIOD) + 10 + offset
        t_sync = k * PERIOD + edge - 0.3 * PERIOD
        front.sync(t_sync, BIT)
        after = read(front, BIT, 8)
        loads = [t for t, _ in after if t > t_sync]
        assert loads[0] == pytest.approx((k + 1) * PERIOD + edge, abs=1e-15)
        assert np.allclose(np.diff(loads), 4 * PERIOD)
        words = after


def test_sync_before_handed_out_words_counts_from_them(params):
    front = FrontEnd(params, "long", jitter_rms=0.0)
    load(front, 0.5e-9, BIT, 40, 27, {"eh": 0, "el": 0, "oh": 0, "ol": 0})
    words = read(front, BIT, 30)
    edge = front.byte.rx_phase[40]
    k = round((words[-1][0] - edge) / PERIOD)
    # sampled by edge k - 2, so ck_div rises at k - 1 and k + 3 after the word at k
    front.sync((k - 2.5) * PERIOD + edge, BIT)
    loads = [t for t, _ in read(front, BIT, 3)]
    assert loads[0] == pytest.approx((k + 3) * PERIOD + edge, abs=1e-15)


# ------------------------------------------------------------------------------
# Calibration and DFE selection
# ------------------------------------------------------------------------------

def cal_share(front, path, code, words=250):
    """Share of 1s that one slicer path gives with cal asserted and its select forced."""
    dac = {"eh": 127, "el": 127, "oh": 127, "ol": 127}
    dac[path] = code
    sel = 1 if path.endswith("h") else 0
    t = front.now + 1e-9
    load(front, t, BIT, 0, 27, dac, dfe_en=1, cal=1, sel_force=1, sel=sel)
    words = [w for tw, w in read(front, BIT, words + 4) if tw > t + 2 * PERIOD]
    column = 0 if path[0] == "e" else 1
    bits = np.array(words)[:, column::2]
    return float(bits.mean()), bits.size


@pytest.mark.parametrize("path, trim", [("eh", 3.0), ("el", -5.0), ("oh", 8.0), ("ol", -1.0)])
def test_cal_toggles_half_the_time_at_the_trim_code(params, path, trim):
    front = FrontEnd(dict(params, **{f"trim_{path}": trim}), "short")
    share, count = cal_share(front, path, int(trim))
    assert share == pytest.approx(0.5, abs=4 * 0.5 / math.sqrt(count))
    assert cal_share(front, path, int(trim) - 6)[0] == 1.0
    assert cal_share(front, path, int(trim) + 6)[0] == 0.0


@pytest.mark.parametrize("code", [3, 4])
def test_cal_share_off_the_trim_follows_the_noise(params, code):
    # trim_eh 3.4: P(1) = Q((code - 3.4) * 1.25 mV / 1 mV)
    front = FrontEnd(params, "short")
    share, count = cal_share(front, "eh", code, words=500)
    expected = ndtr(-(code - 3.4) * 1.25)
    assert share == pytest.approx(expected, abs=4 * math.sqrt(expected * (1 - expected) / count))


@pytest.mark.parametrize("sel, hi, lo, level", [(1, 127, -128, 0), (0, 127, -128, 1),
                                                (1, -128, 127, 1), (0, -128, 127, 0)])
def test_sel_force_picks_the_slicer(params, sel, hi, lo, level):
    # with cal a code of 127 reads 0 always and -128 reads 1 always
    front = FrontEnd(params, "long")
    dac = {"eh": hi, "el": lo, "oh": hi, "ol": lo}
    load(front, 0.5e-9, BIT, 0, 27, dac, dfe_en=1, cal=1, sel_force=1, sel=sel)
    words = [w for t, w in read(front, BIT, 20) if t > 1e-9]
    assert np.all(np.array(words) == level)


def test_dfe_off_reads_the_hi_slicer_alone(params):
    words = {}
    for lo in (-128, 127):
        front = FrontEnd(params, "short")
        best, _ = trained(front, BIT)
        trims = best["trims"]
        dac = {"eh": trims["eh"], "el": lo, "oh": trims["oh"], "ol": lo}
        load(front, 0.5e-9, BIT, best["phase"] & 255, best["vref"], dac, dfe_en=0)
        words[lo] = read(front, BIT, 100)
    assert words[-128] == words[127]
    assert prbs_errors(stream(words[127][20:])) == 0


@pytest.mark.parametrize("hi, lo, alternate", [(-128, 127, False), (127, -128, True)])
def test_loop_unrolled_selection_with_fixed_slicers(params, hi, lo, alternate):
    # with cal the hi slicers read 1 at -128 and 0 at 127, and the lo ones too:
    # hi after a 1 and lo after a 0 then hold a level or invert it every UI
    front = FrontEnd(params, "long")
    load(front, 0.5e-9, BIT, 0, 27, {"eh": hi, "el": lo, "oh": hi, "ol": lo}, cal=1)
    bits = np.array(stream([(t, w) for t, w in read(front, BIT, 40) if t > 1e-9]))
    if alternate:
        assert np.all(bits[1:] != bits[:-1])
    else:
        assert np.all(bits == bits[0])


def test_steady_selection_matches_one_at_a_time():
    rng = np.random.default_rng(7)
    for dfe_en in (0, 1):
        for sel_force in (0, 1):
            for sel in (0, 1):
                hi = rng.integers(0, 2, 64).astype(bool)
                lo = rng.integers(0, 2, 64).astype(bool)
                held, holds = int(rng.integers(0, 2)), tuple(int(h) for h in rng.integers(0, 2, 4))
                flags = np.tile([dfe_en, 0, sel_force, sel], (64, 1)).astype(bool)
                steady = select_steady(hi, lo, dfe_en, sel_force, sel, held, holds)
                loop = select_loop(hi, lo, flags, held, holds)
                assert np.array_equal(steady[0], loop[0])
                assert np.array_equal(steady[1], loop[1])


# ------------------------------------------------------------------------------
# VREF and patterns
# ------------------------------------------------------------------------------

def test_vref_settles_with_its_time_constant(params):
    front = FrontEnd(params, "short")
    zeros = {"eh": 0, "el": 0, "oh": 0, "ol": 0}
    load(front, 1e-9, BIT, 0, 40, zeros)
    tau = params["vref_tau"]
    start, end = params["vref_27"], params["vref_40"]
    assert front.vref_level(1e-9, BIT) == pytest.approx(start)
    assert front.vref_level(1e-9 + tau, BIT) == pytest.approx(end + (start - end) / math.e)
    # a second change part way takes over from the level reached
    load(front, 1e-9 + tau, BIT, 0, 27, zeros)
    middle = end + (start - end) / math.e
    assert front.vref_level(1e-9 + 3 * tau, BIT) == pytest.approx(start + (middle - start) * math.exp(-2))


def test_pattern_switches_to_prbs15(params):
    front = FrontEnd(params, "short", jitter_rms=0.0)
    best, dac = trained(front, BIT)
    load(front, 0.5e-9, BIT, best["phase"] & 255, best["vref"], dac, dfe_en=0)
    read(front, BIT, 40)
    front.set_pattern(15)
    words = read(front, BIT, 300)
    bits = stream(words[20:])
    assert prbs_errors(bits, 15) == 0
    assert prbs_errors(bits, 7) > 100


# ------------------------------------------------------------------------------
# ZQ
# ------------------------------------------------------------------------------

def test_zq_decision_flips_at_the_right_code_for_both_swaps(params):
    # zq_v falls with code: 355.5, 351.8, 348.2, 344.7 mV at 31 .. 34 against
    # 350 mV, so +4 mV flips between 31 and 32 and -4 mV between 33 and 34;
    # the swapped comparator's q is inverted, as zq_comp's is
    front = FrontEnd(params, "short")
    straight = [front.zq_decision(1e-9, code, 0) for code in range(64)]
    swapped = [front.zq_decision(1e-9, code, 1) for code in range(64)]
    assert straight == [1] * 32 + [0] * 32
    assert swapped == [0] * 34 + [1] * 30
    assert front.zq.driver_ohm(32) == pytest.approx(240 * 48.5 / 48 / 6)


def test_zq_searches_straight_and_swapped_straddle_the_best_code(params):
    # the logic's six-step search keeps a trial bit when q ^ swap is high; the
    # straight search ends at 31 and the swapped one at 33, mean 32
    front = FrontEnd(params, "short")
    ends = []
    for swap in (0, 1):
        code = 0
        for bit in range(5, -1, -1):
            trial = code | 1 << bit
            if front.zq_decision(1e-9, trial, swap) ^ swap:
                code = trial
        ends.append(code)
    assert ends == [31, 33]
    assert (sum(ends) + 1) // 2 == 32


@pytest.mark.parametrize("fault, straight, swapped", [
    (("zq_open",), [0] * 64, [1] * 64),
    (("zq_short",), [1] * 64, [0] * 64),
    (("zq_stuck", 1), [1] * 64, [1] * 64),
    (("zq_stuck", 0), [0] * 64, [0] * 64),
])
def test_zq_faults(params, fault, straight, swapped):
    front = FrontEnd(params, "short", faults=[fault])
    assert [front.zq_decision(0.0, c, 0) for c in range(64)] == straight
    assert [front.zq_decision(0.0, c, 1) for c in range(64)] == swapped


@pytest.mark.parametrize("code, swap", [(64, 0), (-1, 0), (3, 2), (3.0, 0), (True, 0)])
def test_zq_garbled_inputs_raise(long_front, code, swap):
    with pytest.raises(ValueError):
        long_front.zq_decision(1e-9, code, swap)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("level", [0, 1])
def test_dead_bit_reads_its_level(params, level):
    front = FrontEnd(params, "short", faults=[("dead_bit", 2, level)])
    load(front, 0.5e-9, 2, 60, 27, front.best(2)["trims"], dfe_en=0)
    assert set(stream(read(front, 2, 50)[10:])) == {level}
    assert front.best(2)["phase"] is None


def test_garbage_bit_fails_the_prbs(params):
    front = FrontEnd(params, "short", faults=[("garbage_bit", 5)])
    best, dac = trained(front, 5)
    load(front, 0.5e-9, 5, best["phase"] & 255, best["vref"], dac, dfe_en=0)
    assert prbs_errors(stream(read(front, 5, 100)[10:])) > 100


def test_late_bit_arrives_whole_ui_later(params):
    placed = {}
    for faults in ((), (("late_bit", 6, 3),)):
        front = FrontEnd(params, "short", faults=faults, jitter_rms=0.0)
        best, dac = trained(FrontEnd(params, "short"), 6)
        load(front, 0.5e-9, 6, best["phase"] & 255, best["vref"], dac, dfe_en=0)
        words = read(front, 6, 100)
        placed[bool(faults)] = locate(stream(words[-2:]))[0]
    assert (placed[False] - placed[True]) % 127 == 3


@pytest.mark.parametrize("faults", [
    [("dead_bit", 8, 0)], [("dead_bit", 1, 2)], [("late_bit", 1, -1)], [("late_bit", 1)],
    [("bogus",)], ["dead_bit"], "zq_open", [("zq_stuck", 3)], [("garbage_bit", True)],
])
def test_garbled_faults_raise(params, faults):
    with pytest.raises(ValueError):
        FrontEnd(params, "short", faults=faults)


# ------------------------------------------------------------------------------
# Inputs and determinism
# ------------------------------------------------------------------------------

GOOD = dict(phase=10, vref=27, dac={"eh": 0, "el": 0, "oh": 0, "ol": 0}, dfe_en=1, cal=0, sel_force=0, sel=0)


@pytest.mark.parametrize("change", [
    {"phase": 256}, {"phase": -1}, {"phase": 1.0}, {"phase": True}, {"vref": 64},
    {"dac": {"eh": 0, "el": 0, "oh": 0}}, {"dac": {"eh": 0, "el": 0, "oh": 0, "ol": 200}},
    {"dac": [0, 0, 0, 0]}, {"dfe_en": 2}, {"cal": -1}, {"sel_force": 0.5}, {"sel": None},
])
def test_garbled_register_values_raise(long_front, change):
    with pytest.raises(ValueError):
        long_front.apply(1e-9, BIT, **dict(GOOD, **change))


@pytest.mark.parametrize("call", [
    lambda f: f.apply(math.nan, 0, **GOOD), lambda f: f.apply(-1e-9, 0, **GOOD),
    lambda f: f.apply(1e-9, 8, **GOOD), lambda f: f.sync(-1.0, 0), lambda f: f.next_word(-1),
    lambda f: f.next_word(1.0), lambda f: f.set_pattern(9), lambda f: f.best(8),
])
def test_garbled_calls_raise(params, call):
    with pytest.raises(ValueError):
        call(FrontEnd(params, "short"))


def test_register_values_out_of_time_order_raise(params):
    front = FrontEnd(params, "short")
    front.apply(2e-9, 0, **GOOD)
    with pytest.raises(ValueError):
        front.apply(1e-9, 0, **dict(GOOD, phase=20))


def test_unknown_channel_raises(params):
    with pytest.raises(ValueError):
        FrontEnd(params, "medium")


def test_missing_parameter_raises(params):
    broken = dict(params)
    del broken["noise_rms"]
    with pytest.raises(ValueError):
        FrontEnd(broken, "short")


def test_words_repeat_from_named_seeds_and_blocks(params):
    # at its trim code a slicer in cal decides by noise alone
    cal = {"eh": 3, "el": -5, "oh": 8, "ol": -1}
    runs = []
    for discard in (False, True):
        front = FrontEnd(params, "long", noise_seed="repeat")
        load(front, 0.5e-9, BIT, 77, 27, cal, cal=1, sel_force=1, sel=1)
        words = read(front, BIT, 37)
        if discard:
            # words computed ahead are dropped and made again
            front.state[BIT].discard()
        words += read(front, BIT, 200)
        runs.append(words)
    assert runs[0] == runs[1]
    assert 0.2 < np.mean(stream(runs[0])) < 0.8
    other = FrontEnd(params, "long", noise_seed="another")
    load(other, 0.5e-9, BIT, 77, 27, cal, cal=1, sel_force=1, sel=1)
    assert read(other, BIT, 237) != runs[0]
