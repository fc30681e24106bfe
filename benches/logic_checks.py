# ------------------------------------------------------------------------------
# logic_checks.py   checks and results of the logic bench cases
# ------------------------------------------------------------------------------
import json
import os
from pathlib import Path

BITS = 8

# ------------------------------------------------------------------------------
# Tolerances against the front end's own best codes
# ------------------------------------------------------------------------------
# Phase, 4 codes (2.2 ps) from the middle of the codes at which the model's
# 127-bit window passes half the time: a window passes or fails by chance over
# about 3 codes at each wall, and the wall rule takes the first code of a
# group, so each wall lands within 3 codes of its half-pass code. Their mean is
# within 3 codes, and halving the width rounds by 1.
PHASE_STEPS = 4
# VREF, 2 codes: the input noise is 0.15 VREF code at the pad, so each wall is
# within a code, and the middle of an integer range rounds by half a code.
VREF_STEPS = 2
# Trims, 2 DAC codes: the search ends on the last code below the 50% point,
# and 64 decisions a step place that point within a quarter code at an input
# noise of 0.8 code.
TRIM_STEPS = 2
# ZQ, 1 code: each search ends within a code of its crossing and the swap
# cancels the offset, so the mean is within a code.
ZQ_STEPS = 1
# windows of 127 bits checked for errors after training
ERROR_WINDOWS = 16
# a serializer load with unknown bits; it matches no source bit
UNKNOWN_BYTE = -1

# flag bits of a lane
NO_PASS, NARROW, WIDE, NO_EDGE, VREF_FAIL, VREF_END, MOVE, ABORT = range(8)
TRIM_FLAG, SATURATED, LEFT_OUT = 8, 9, 10
LANE_FLAGS = 0x07FF
# status bits
BUSY, FINISHED = 0, 1
TIMED_OUT_SHIFT = 8
ZQ_END, ZQ_STUCK = 6, 7
ZQ_RESET, VREF_RESET = 32, 27
VREF_LIMITS = (0, 63)


def phase_error(trained, best):
    """Distance between two delays on the eye's 128-code period."""
    difference = (int(trained) - int(best)) % 128
    return min(difference, 128 - difference)


def words_agree(words, bits):
    """True when the given bits carry the same word on every sampled clock."""
    bits = list(bits)
    if not words or not bits:
        return False
    return all(len({row[b] for b in bits}) == 1 for row in words)


def window_passes(bits):
    """The checker's rule on one window: 7 bits of history, then 127 bits that
    must follow PRBS7 with at least 32 ones and 32 transitions."""
    if len(bits) != 134:
        raise ValueError(f"a window takes 134 bits, not {len(bits)}")
    if any(b not in (0, 1) for b in bits):
        raise ValueError("window bits must be 0 or 1")
    window = range(7, 134)
    errors = sum(bits[n] != bits[n - 7] ^ bits[n - 6] for n in window)
    ones = sum(bits[n] for n in window)
    transitions = sum(bits[n] != bits[n - 1] for n in window)
    return errors == 0 and ones >= 32 and transitions >= 32


def wall_misses(found, reference, limit):
    """Walls found more than limit codes from the reference, and walls compared.
    A missing wall (None) counts as missed."""
    if len(found) != len(reference):
        raise ValueError("found and reference walls differ in number")
    misses = 0
    for wall, ideal in zip(found, reference):
        if ideal is None:
            raise ValueError("a reference wall is missing")
        if wall is None or abs(wall - ideal) > limit:
            misses += 1
    return misses, len(found)


def vref_at_end(best, limits=VREF_LIMITS):
    """True when the model's passing VREF codes reach a limit of the sweep, where
    the logic must flag the range end."""
    if best.get("vref_range") is None:
        raise ValueError("the front end gives no passing VREF range")
    low, high = best["vref_range"]
    return low <= limits[0] or high >= limits[1]


def faulted_bits(faults):
    """Bits whose data can never pass: stuck or carrying non-PRBS data."""
    bad = set()
    for fault in faults:
        if fault[0] in ("dead_bit", "garbage_bit"):
            bad.add(int(fault[1]))
    return bad


class CaseResults:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}

    def check(self, label, ok, detail=""):
        self.checks.append({"label": label, "ok": bool(ok), "detail": str(detail)})
        return ok

    @property
    def failures(self):
        return sum(not c["ok"] for c in self.checks)

    # --------------------------------------------------------------------------
    # Checks of a whole training
    # --------------------------------------------------------------------------
    def training(self, status, codes, zq, best, errors, words, dfe, faults=(),
                 expected=None, left_out=(), zq_fails=False, vref_limits=VREF_LIMITS):
        expected = expected or {}
        bad = faulted_bits(faults)
        left_out = set(left_out)
        self.check("training finished", status is not None, f"status {status}")
        if status is None:
            return
        timed_out = (status >> TIMED_OUT_SHIFT) & 0x1F
        self.check("no step timed out", timed_out == 0, f"time-out bits {timed_out:05b}")
        if not zq_fails:
            self.check("ZQ flags clear", not status >> ZQ_END & 3, f"status {status:#06x}")
            self.check("ZQ code near best", abs(zq - best[0]["zq"]) <= ZQ_STEPS,
                       f"zq {zq} best {best[0]['zq']}")

        for bit, (code, ideal) in enumerate(zip(codes, best)):
            tag = f"bit {bit}"
            if bit in bad:
                self.check(f"{tag} flagged no pass", code["flags"] >> NO_PASS & 1,
                           f"flags {code['flags']:#06x}")
                self.check(f"{tag} keeps its start phase", code["rx"] == code.get("start", 0),
                           f"rx {code['rx']}")
                self.check(f"{tag} keeps VREF reset", code["vref"] == VREF_RESET,
                           f"vref {code['vref']}")
                continue
            if bit in left_out:
                self.check(f"{tag} left out of alignment", code["flags"] >> LEFT_OUT & 1,
                           f"flags {code['flags']:#06x}")
                continue
            self.check(f"{tag} flags clear", code["flags"] & LANE_FLAGS & ~(1 << VREF_END) == 0,
                       f"flags {code['flags']:#06x}")
            self.check(f"{tag} VREF range-end flag as the model's eye",
                       bool(code["flags"] >> VREF_END & 1) == vref_at_end(ideal, vref_limits),
                       f"flags {code['flags']:#06x}, passing VREF {ideal['vref_range']}, "
                       f"limits {vref_limits}")
            if bit in expected:
                # the read phase must land on the expected full delay, and
                # alignment may only add whole UI after it
                centre = code["ftp"] + (code["ptf"] - code["ftp"]) // 2
                self.check(f"{tag} read phase at its expected delay",
                           abs(centre - expected[bit]) <= PHASE_STEPS,
                           f"walls {code['ftp']} to {code['ptf']}, expected {expected[bit]}")
                moved = code["rx"] - centre
                self.check(f"{tag} aligned by whole UI later",
                           0 <= moved <= 8 * 128 and moved % 128 == 0,
                           f"rx {code['rx']} from {centre}")
            else:
                self.check(f"{tag} phase near best",
                           phase_error(code["rx"], ideal["phase"]) <= PHASE_STEPS,
                           f"rx {code['rx']}, walls {code['ftp']} to {code['ptf']}, best {ideal['phase']}")
            self.check(f"{tag} VREF near best", abs(code["vref"] - ideal["vref"]) <= VREF_STEPS,
                       f"vref {code['vref']} best {ideal['vref']}")
            slicers = ("eh", "el", "oh", "ol") if dfe else ("eh", "oh")
            for slicer in slicers:
                self.check(f"{tag} trim {slicer} near best",
                           abs(code["trims"][slicer] - ideal["trims"][slicer]) <= TRIM_STEPS,
                           f"trim {code['trims'][slicer]} best {ideal['trims'][slicer]}")
            self.check(f"{tag} error-free after training", errors[bit] == 0,
                       f"{errors[bit]} errors in {ERROR_WINDOWS} windows")

        good = [b for b in range(BITS) if b not in bad and b not in left_out]
        self.check("trained bits carry the same word", words_agree(words, good),
                   f"first clock {[hex(w) for w in words[0]] if words else []}")


    # --------------------------------------------------------------------------
    # Cases where calibration can't succeed
    # --------------------------------------------------------------------------
    def finished(self, status):
        self.check("training finished", status is not None, f"status {status}")
        if status is None:
            return False
        timed_out = (status >> TIMED_OUT_SHIFT) & 0x1F
        self.check("no step timed out", timed_out == 0, f"time-out bits {timed_out:05b}")
        return True

    def zq_failure(self, status, zq):
        if not self.finished(status):
            return
        self.check("ZQ flag raised", status >> ZQ_END & 3, f"status {status:#06x}")
        self.check("ZQ keeps its reset code", zq == ZQ_RESET, f"zq {zq}")

    def saturation(self, status, codes, dac, tap):
        if not self.finished(status):
            return
        clipped_bits = 0
        for bit, (code, pins) in enumerate(zip(codes, dac)):
            trims, residue = code["trims"], code["residue"]
            sums = {"eh": trims["eh"] + tap + residue, "oh": trims["oh"] + tap + residue,
                    "el": trims["el"] - tap + residue, "ol": trims["ol"] - tap + residue}
            beyond = any(not -128 <= v <= 127 for v in sums.values())
            clipped_bits += beyond
            for name, value in sums.items():
                self.check(f"bit {bit} {name} pin is the clipped sum",
                           pins[name] == max(-128, min(127, value)),
                           f"pin {pins[name]} sum {value}")
            self.check(f"bit {bit} saturation flag", bool(code["flags"] >> SATURATED & 1) == beyond,
                       f"flags {code['flags']:#06x}, sums {sums}")
        self.check("the tap drives some sums beyond the range", clipped_bits > 0,
                   f"{clipped_bits} bits clipped")

    def resync(self, status, before, after, flags, errors, words, moved, best):
        if not self.finished(status):
            return
        for bit in range(BITS):
            self.check(f"bit {bit} flags clear", flags[bit] & LANE_FLAGS & ~(1 << VREF_END) == 0,
                       f"flags {flags[bit]:#06x}")
            self.check(f"bit {bit} VREF range-end flag as the model's eye",
                       bool(flags[bit] >> VREF_END & 1) == vref_at_end(best[bit]),
                       f"flags {flags[bit]:#06x}, passing VREF {best[bit]['vref_range']}")
            start = before[bit] + (128 if bit == moved else 0)
            self.check(f"bit {bit} moved only later by whole UI",
                       after[bit] >= start and (after[bit] - start) % 128 == 0,
                       f"rx {after[bit]} from {start}")
            self.check(f"bit {bit} error-free after realignment", errors[bit] == 0,
                       f"{errors[bit]} errors in {ERROR_WINDOWS} windows")
        self.check("every bit carries the same word", words_agree(words, range(BITS)),
                   f"first clock {[hex(w) for w in words[0]] if words else []}")

    def vref_end(self, status, codes, ranges, errors, limit):
        if not self.finished(status):
            return
        for bit, (code, found) in enumerate(zip(codes, ranges)):
            low, high = found & 0x3F, found >> 8 & 0x3F
            self.check(f"bit {bit} range-end flag", code["flags"] >> VREF_END & 1,
                       f"flags {code['flags']:#06x}")
            self.check(f"bit {bit} range end taken as the wall", high == limit,
                       f"high {high}")
            self.check(f"bit {bit} loads the middle", code["vref"] == (low + high) // 2,
                       f"vref {code['vref']} range {low} to {high}")
            self.check(f"bit {bit} other flags clear",
                       code["flags"] & LANE_FLAGS & ~(1 << VREF_END) == 0,
                       f"flags {code['flags']:#06x}")
            self.check(f"bit {bit} error-free", errors[bit] == 0, f"{errors[bit]} errors")


    def transmit(self, sent, stream, skip=4, minimum=200):
        for bit, stored in enumerate(sent):
            bits = [None if byte == UNKNOWN_BYTE else byte >> i & 1
                    for byte in stored[skip:] for i in range(8)]
            offset = stream_offset(bits, stream)
            self.check(f"bit {bit} loads enough bytes", len(stored) >= minimum,
                       f"{len(stored)} bytes")
            self.check(f"bit {bit} stream found in the source", offset is not None, "")
            if offset is None:
                continue
            slips = sum(b != stream[(offset + i) % len(stream)] for i, b in enumerate(bits))
            self.check(f"bit {bit} stream continuous", slips == 0,
                       f"{slips} bits differ in {len(bits)}")


def stream_offset(bits, stream, probe=32):
    """Place of the first probe bits in the source stream, or None."""
    if len(bits) < probe:
        return None
    head = bits[:probe]
    for offset in range(len(stream)):
        if all(stream[(offset + i) % len(stream)] == head[i] for i in range(probe)):
            return offset
    return None


# ------------------------------------------------------------------------------
# Results file
# ------------------------------------------------------------------------------
def results_path():
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        raise RuntimeError("LOGIC_RESULTS is not set")
    return Path(path)


def record(results):
    path = results_path()
    entries = json.loads(path.read_text()) if path.is_file() else []
    entries.append({"case": results.name, "checks": results.checks,
                    "figures": results.figures})
    path.write_text(json.dumps(entries, indent=1))


def summarise(entries, expected_cases):
    """Failed checks, with a missing case or a case without checks counted."""
    failures = 0
    lines = []
    seen = {e["case"] for e in entries}
    for name in expected_cases:
        if name not in seen:
            failures += 1
            lines.append(f"MISSING  {name}")
    for entry in entries:
        if not entry["checks"]:
            failures += 1
            lines.append(f"EMPTY    {entry['case']}")
        for item in entry["checks"]:
            if not item["ok"]:
                failures += 1
                lines.append(f"FAIL     {entry['case']}: {item['label']} ({item['detail']})")
    return failures, lines
