# ------------------------------------------------------------------------------
# test_logic_checks.py   checks and summaries of the logic bench
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import logic_checks as lc  # noqa: E402
from model.prbs import prbs  # noqa: E402


# ------------------------------------------------------------------------------
# Phase on the eye's period
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("trained, best, distance", [
    (130, 2, 0), (127, 1, 2), (1, 127, 2), (0, 64, 64), (200, 190, 10), (190, 200, 10),
    (2058, 10, 0), (255, 256, 1),
])
def test_phase_error_wraps_on_one_ui(trained, best, distance):
    assert lc.phase_error(trained, best) == distance


def test_phase_error_is_not_half_the_distance():
    assert lc.phase_error(20, 10) == 10
    assert lc.phase_error(10, 20) == 10


# ------------------------------------------------------------------------------
# Checker window rule
# ------------------------------------------------------------------------------

def test_prbs7_window_passes():
    assert lc.window_passes(prbs(7, 134))


def test_window_with_one_flipped_bit_fails():
    bits = prbs(7, 134)
    bits[60] ^= 1
    assert not lc.window_passes(bits)


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_window_fails(level):
    assert not lc.window_passes([level] * 134)


def test_alternating_window_fails_on_the_pattern():
    assert not lc.window_passes([n % 2 for n in range(134)])


@pytest.mark.parametrize("bits", [[0, 1] * 10, [2] * 134, []])
def test_garbled_window_raises(bits):
    with pytest.raises(ValueError):
        lc.window_passes(bits)


# ------------------------------------------------------------------------------
# Walls, words, streams
# ------------------------------------------------------------------------------

def test_wall_misses_counts_beyond_the_limit_both_ways():
    found = [10, 14, 15, 5, None]
    reference = [10, 10, 10, 10, 10]
    assert lc.wall_misses(found, reference, 4) == (3, 5)
    assert lc.wall_misses(reference[:4], found[:4], 4) == (2, 4)


def test_wall_misses_refuses_bad_input():
    with pytest.raises(ValueError):
        lc.wall_misses([1, 2], [1], 4)
    with pytest.raises(ValueError):
        lc.wall_misses([1], [None], 4)


def test_words_agree():
    rows = [[5, 5, 5, 7], [9, 9, 9, 1]]
    assert lc.words_agree(rows, [0, 1, 2])
    assert not lc.words_agree(rows, [0, 3])
    assert not lc.words_agree([], [0])
    assert not lc.words_agree(rows, [])


def test_stream_offset_finds_a_known_place():
    stream = prbs(15, 4000)
    assert lc.stream_offset(stream[1234:1300], stream) == 1234
    assert lc.stream_offset([1] * 40, stream) is None
    assert lc.stream_offset(stream[:10], stream) is None


def test_faulted_bits():
    faults = [("dead_bit", 2, 0), ("late_bit", 3, 16), ("garbage_bit", 6), ("zq_open",)]
    assert lc.faulted_bits(faults) == {2, 6}


# ------------------------------------------------------------------------------
# Case checks
# ------------------------------------------------------------------------------

def trained_codes(rx=(100,) * 8, flags=0):
    return [{"rx": r, "vref": 29, "trims": {"eh": 3, "el": -3, "oh": 5, "ol": -5},
             "residue": 0, "flags": flags, "ftp": r - 31, "ptf": r + 31, "start": 0}
            for r in rx]


def best_codes(phase=100, vref_range=(5, 53)):
    return [{"phase": phase, "vref": 29, "vref_range": vref_range,
             "trims": {"eh": 3, "el": -3, "oh": 5, "ol": -5}, "zq": 32} for _ in range(8)]


FINISHED = 1 << lc.FINISHED


def test_clean_training_passes_every_check():
    results = lc.CaseResults("clean")
    words = [[0x1234] * 8] * 4
    results.training(FINISHED, trained_codes(), 32, best_codes(), [0] * 8, words, dfe=True)
    assert results.failures == 0
    assert len(results.checks) > 40


def test_training_catches_phase_a_quarter_ui_off_and_a_flag():
    results = lc.CaseResults("off")
    codes = trained_codes(rx=(100, 132, 100, 100, 100, 100, 100, 100))
    codes[5]["flags"] = 1 << lc.NARROW
    words = [[0x1234] * 8] * 4
    results.training(FINISHED, codes, 32, best_codes(), [0] * 8, words, dfe=True)
    failed = [c["label"] for c in results.checks if not c["ok"]]
    assert failed == ["bit 1 phase near best", "bit 5 flags clear"]


def test_range_end_flag_is_expected_where_the_model_passes_at_a_limit():
    words = [[0x1234] * 8] * 4
    best = best_codes()
    best[2]["vref_range"] = (0, 40)
    best[6]["vref_range"] = (12, 63)
    codes = trained_codes()
    for bit in (2, 6):
        codes[bit]["flags"] = 1 << lc.VREF_END
    results = lc.CaseResults("ends")
    results.training(FINISHED, codes, 32, best, [0] * 8, words, dfe=True)
    assert results.failures == 0

    # flag missing where the model reaches a limit, and raised where it does not
    codes[6]["flags"] = 0
    codes[3]["flags"] = 1 << lc.VREF_END
    again = lc.CaseResults("ends")
    again.training(FINISHED, codes, 32, best, [0] * 8, words, dfe=True)
    assert [c["label"] for c in again.checks if not c["ok"]] == [
        "bit 3 VREF range-end flag as the model's eye", "bit 6 VREF range-end flag as the model's eye"]


def test_range_end_follows_the_limits_given():
    assert lc.vref_at_end({"vref_range": (3, 30)}, (0, 30))
    assert not lc.vref_at_end({"vref_range": (3, 29)}, (0, 30))
    assert lc.vref_at_end({"vref_range": (3, 29)}, (3, 63))
    with pytest.raises(ValueError):
        lc.vref_at_end({"vref_range": None})
    with pytest.raises(ValueError):
        lc.vref_at_end({"vref": 31})


def test_training_catches_time_out_zq_errors_and_words():
    results = lc.CaseResults("bad")
    status = FINISHED | 1 << (lc.TIMED_OUT_SHIFT + 2)
    words = [[0x1234] * 7 + [0x1235]]
    results.training(status, trained_codes(), 35, best_codes(), [0] * 7 + [3], words, dfe=False)
    failed = {c["label"] for c in results.checks if not c["ok"]}
    assert failed == {"no step timed out", "ZQ code near best", "bit 7 error-free after training",
                      "trained bits carry the same word"}


def test_training_that_never_finished_fails():
    results = lc.CaseResults("hung")
    results.training(None, [], 32, best_codes(), [], [], dfe=True)
    assert results.failures == 1


def test_faulted_bit_must_be_flagged_and_keep_its_codes():
    results = lc.CaseResults("dead")
    codes = trained_codes()
    codes[2].update(rx=0, vref=27, flags=1 << lc.NO_PASS)
    words = [[0x1234] * 8]
    results.training(FINISHED, codes, 32, best_codes(), [0] * 8, words, dfe=True,
                     faults=[("dead_bit", 2, 0)])
    assert results.failures == 0
    codes[2]["rx"] = 64
    again = lc.CaseResults("dead")
    again.training(FINISHED, codes, 32, best_codes(), [0] * 8, words, dfe=True,
                   faults=[("dead_bit", 2, 0)])
    assert [c["label"] for c in again.checks if not c["ok"]] == ["bit 2 keeps its start phase"]


def test_saturation_expects_the_clipped_sum_and_its_flag():
    codes = trained_codes()
    codes[0]["flags"] = 1 << lc.SATURATED
    pins = [{"eh": 127, "oh": 127, "el": -128, "ol": -128}] + \
           [{"eh": 127, "oh": 127, "el": -128, "ol": -128} for _ in range(7)]
    results = lc.CaseResults("sat")
    results.saturation(FINISHED, codes, pins, 125)
    failed = [c["label"] for c in results.checks if not c["ok"]]
    assert failed == [f"bit {b} saturation flag" for b in range(1, 8)]


def test_saturation_catches_a_wrapped_sum():
    codes = trained_codes()
    for code in codes:
        code["flags"] = 1 << lc.SATURATED
    pins = [{"eh": -128 + 5, "oh": 127, "el": -128, "ol": -128}] + \
           [{"eh": 127, "oh": 127, "el": -128, "ol": -128} for _ in range(7)]
    results = lc.CaseResults("wrap")
    results.saturation(FINISHED, codes, pins, 125)
    assert [c["label"] for c in results.checks if not c["ok"]] == ["bit 0 eh pin is the clipped sum"]


def test_resync_wants_whole_ui_later_moves():
    before = [100] * 8
    after = [228] * 8
    words = [[7] * 8]
    results = lc.CaseResults("resync")
    results.resync(FINISHED, before, after, [0] * 8, [0] * 8, words, moved=4, best=best_codes())
    assert results.failures == 0
    after[2] = 100 - 128 + 256 + 1
    bad = lc.CaseResults("resync")
    bad.resync(FINISHED, before, after, [0] * 8, [0] * 8, words, moved=4, best=best_codes())
    assert [c["label"] for c in bad.checks if not c["ok"]] == ["bit 2 moved only later by whole UI"]


def test_vref_end_wants_the_middle_and_the_flag():
    codes = trained_codes()
    for code in codes:
        code["vref"] = 22
        code["flags"] = 1 << lc.VREF_END
    ranges = [30 << 8 | 14] * 8
    results = lc.CaseResults("end")
    results.vref_end(FINISHED, codes, ranges, [0] * 8, 30)
    assert results.failures == 0
    codes[1]["flags"] = 0
    codes[3]["vref"] = 23
    bad = lc.CaseResults("end")
    bad.vref_end(FINISHED, codes, ranges, [0] * 8, 30)
    assert [c["label"] for c in bad.checks if not c["ok"]] == ["bit 1 range-end flag",
                                                              "bit 3 loads the middle"]


def test_zq_failure_wants_flag_and_reset_code():
    good = lc.CaseResults("zq")
    good.zq_failure(FINISHED | 1 << lc.ZQ_END, 32)
    assert good.failures == 0
    bad = lc.CaseResults("zq")
    bad.zq_failure(FINISHED, 31)
    assert bad.failures == 2


def test_transmit_finds_a_slip():
    stream = prbs(15, 8000)
    sent = [[sum(stream[8 * n + i] << i for i in range(8)) for n in range(300)] for _ in range(8)]
    results = lc.CaseResults("tx")
    results.transmit(sent, stream)
    assert results.failures == 0
    del sent[3][150]
    slipped = lc.CaseResults("tx")
    slipped.transmit(sent, stream)
    assert [c["label"] for c in slipped.checks if not c["ok"]] == ["bit 3 stream continuous"]


def test_transmit_counts_an_unknown_byte_as_a_slip():
    stream = prbs(15, 8000)
    sent = [[sum(stream[8 * n + i] << i for i in range(8)) for n in range(300)] for _ in range(8)]
    sent[5][200] = lc.UNKNOWN_BYTE
    results = lc.CaseResults("tx")
    results.transmit(sent, stream)
    failed = [c for c in results.checks if not c["ok"]]
    assert [c["label"] for c in failed] == ["bit 5 stream continuous"]
    assert failed[0]["detail"].startswith("8 bits differ")


# ------------------------------------------------------------------------------
# Summary of a run
# ------------------------------------------------------------------------------

def test_summarise_counts_failed_missing_and_empty(tmp_path, monkeypatch):
    path = tmp_path / "results.json"
    monkeypatch.setenv("LOGIC_RESULTS", str(path))
    one = lc.CaseResults("one")
    one.check("a", True)
    one.check("b", False, "why")
    lc.record(one)
    lc.record(lc.CaseResults("empty"))
    entries = json.loads(path.read_text())
    failures, lines = lc.summarise(entries, ["one", "missing"])
    assert failures == 3
    assert any(line.startswith("MISSING") for line in lines)
    assert any(line.startswith("EMPTY") for line in lines)


def test_record_needs_its_path(monkeypatch):
    monkeypatch.delenv("LOGIC_RESULTS", raising=False)
    with pytest.raises(RuntimeError):
        lc.record(lc.CaseResults("x"))
