# ------------------------------------------------------------------------------
# byte.py   tap, eye, bathtub and best codes of eight bits
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.special import ndtr

from model.link import NOMINAL, Lane, PatternSource, Response, contribution, contribution_grid, contribution_near
from model.params import PATHS, PERIOD, PHASE_CODES, UI, VREF_CODES, table
from model.receiver import RESET_VREF, Receiver, dac_code, saturate, vref_code
from model.seeds import named_rng

BITS         = 8
LANE_BIT     = 3                # the bit whose slicer paths the lane simulates
SKEW_MAX     = 150e-12          # board skew, uniform from 0
OFFSET_SIGMA = 18e-3            # path offset at the slicer input, preamp and slicer
JITTER_RMS   = 0.5e-12
HEIGHT       = 20e-3            # decision height beyond the threshold, plus half a DAC step
BER_TARGET   = 1e-12
DELAY_BITS   = 14
DELAY_CODES  = 1 << DELAY_BITS
SHIFT_STEPS  = 1024             # shift grid points a UI, 0.07 ps
STEADY_GAP   = 16               # bits past a pattern's whole window before analysis rows
ROWS         = {7: 127, 15: 4096}
CHANNELS     = ("long", "short")

FAULTS = {"dead_bit": 3, "garbage_bit": 2, "late_bit": 3, "zq_open": 1, "zq_short": 1, "zq_stuck": 2}


def parse_faults(faults):
    """Checks the fault tuples and returns them as a list."""
    if isinstance(faults, (str, bytes)) or not isinstance(faults, (list, tuple)):
        raise ValueError("faults must be a sequence of tuples")
    checked = []
    for fault in faults:
        if not isinstance(fault, tuple) or not fault or fault[0] not in FAULTS:
            raise ValueError(f"unknown fault {fault!r}")
        if len(fault) != FAULTS[fault[0]]:
            raise ValueError(f"fault {fault[0]} takes {FAULTS[fault[0]] - 1} arguments: {fault!r}")
        kind = fault[0]
        if kind in ("dead_bit", "garbage_bit", "late_bit"):
            if isinstance(fault[1], bool) or not isinstance(fault[1], int) or not 0 <= fault[1] < BITS:
                raise ValueError(f"fault {kind} names no bit from 0 to {BITS - 1}: {fault!r}")
        if kind in ("dead_bit", "zq_stuck") and fault[-1] not in (0, 1):
            raise ValueError(f"fault {kind} needs a level of 0 or 1: {fault!r}")
        if kind == "late_bit" and not (isinstance(fault[2], (int, float)) and math.isfinite(fault[2])
                                       and fault[2] >= 0):
            raise ValueError(f"fault late_bit needs a finite delay of 0 UI or more: {fault!r}")
        checked.append(fault)
    return checked


def model_label(noise_rms, jitter_rms):
    return (f"model estimate, {noise_rms * 1e3:.2f} mV rms noise at the slicer input, "
            f"{jitter_rms * 1e12:.2f} ps rms random jitter")


@dataclass
class Eye:
    """Eye and bathtub of one bit at given codes, even and odd slicers apart."""
    bit: int
    channel: str
    codes: dict
    label: str
    shifts: np.ndarray
    width_ui: dict = field(default_factory=dict)           # at the threshold
    height_width_ui: dict = field(default_factory=dict)    # at the decision height
    centre: dict = field(default_factory=dict)             # seconds from the trained instant
    ber: dict = field(default_factory=dict)                # bathtub over shifts
    walls: dict = field(default_factory=dict)              # 1e-12 walls, seconds, or None
    margin_ui: float = 0.0


class Byte:
    """The byte's data, slicer paths and sampling, and the model's figures for it."""

    def __init__(self, params, channel, *, board_seed="board", offset_seed="offsets", faults=(),
                 jitter_rms=JITTER_RMS, order=7, responses=None, board=NOMINAL):
        if channel not in CHANNELS:
            raise ValueError(f"channel must be one of {CHANNELS}, not {channel!r}")
        if not (isinstance(jitter_rms, (int, float)) and math.isfinite(jitter_rms) and jitter_rms >= 0):
            raise ValueError(f"jitter_rms must be a finite figure of 0 or more, not {jitter_rms!r}")
        self.receiver = Receiver(params)
        self.p = params
        self.channel = channel
        self.jitter_rms = float(jitter_rms)
        self.faults = parse_faults(faults)
        if responses is None:
            responses = (Response.from_channel(channel, self.receiver, aperture=True, board=board),
                         Response.from_channel(channel, self.receiver, aperture=False, board=board))
        self.decision, self.waveform = responses

        # sampling
        self.rx_phase = table(params, "rx_phase", PHASE_CODES)
        self.spacing = params["rx_spacing"]
        self.aperture = params["aperture"]
        self.delay_times = (self.rx_phase[np.arange(DELAY_CODES) % PHASE_CODES]
                            + (np.arange(DELAY_CODES) // PHASE_CODES) * PERIOD)

        # board, faults and data
        self.skews = named_rng(f"{board_seed}/skew").uniform(0.0, SKEW_MAX, BITS)
        late = np.zeros(BITS)
        dead = [None] * BITS
        garbage = [None] * BITS
        for fault in self.faults:
            if fault[0] == "late_bit":
                late[fault[1]] += fault[2] * UI
            elif fault[0] == "dead_bit":
                dead[fault[1]] = fault[2]
            elif fault[0] == "garbage_bit":
                garbage[fault[1]] = f"{board_seed}/garbage/bit{fault[1]}"
        self.source = PatternSource(order)
        self.lanes = [Lane(self.source, self.skews[b] + late[b], dead[b], garbage[b]) for b in range(BITS)]

        # path offsets as DAC codes that null them; the lane's bit takes the measured ones
        sigma = OFFSET_SIGMA / self.receiver.dac_lsb
        self.trims = []
        for b in range(BITS):
            if b == LANE_BIT:
                self.trims.append(dict(self.receiver.trims))
            else:
                self.trims.append({path: float(named_rng(f"{offset_seed}/bit{b}/{path}").normal(0.0, sigma))
                                   for path in PATHS})

    # ------------------------------------------------------------------------------
    # Slicer input
    # ------------------------------------------------------------------------------

    def neighbours(self, bit):
        return [b for b in (bit - 1, bit + 1) if 0 <= b < BITS]

    def pad_side(self, bit, t, offsets=None, response=None):
        """Filtered pad level x (volts, before the preamp's gain) at instants t."""
        response = response or self.decision
        t = np.asarray(t, dtype=float)
        if offsets is None:
            total = contribution(response.victim, self.lanes[bit], t)
            for other in self.neighbours(bit):
                total = total + contribution(response.xtalk, self.lanes[other], t)
        else:
            total = contribution_near(response.victim, self.lanes[bit], t, offsets)
            for other in self.neighbours(bit):
                total = total + contribution_near(response.xtalk, self.lanes[other], t, offsets)
        return response.base + total

    def pad_side_grid(self, bit, t, shifts, response=None):
        response = response or self.decision
        total = contribution_grid(response.victim, self.lanes[bit], t, shifts)
        for other in self.neighbours(bit):
            total = total + contribution_grid(response.xtalk, self.lanes[other], t, shifts)
        return response.base + total

    def sampled_bit(self, bit, t):
        """Index of the data bit whose main cursor lies nearest each instant."""
        lane = self.lanes[bit]
        return np.rint((np.asarray(t) - lane.boundary - self.decision.victim.cursor_time) / UI).astype(np.int64)

    # ------------------------------------------------------------------------------
    # DFE tap
    # ------------------------------------------------------------------------------

    def cursors(self):
        """(main, first post-cursor) at the slicer input in volts, small signal at reset VREF.

        Taken from a one-bit pulse of full swing, main at its peak and post one
        UI later, without the aperture window, as the lane takes them.
        """
        pulse = self.waveform.victim
        gain = float(self.receiver.gain(self.receiver.vref(RESET_VREF)))
        main = gain * float(pulse.at(pulse.peak_time))
        post = gain * float(pulse.at(pulse.peak_time + UI))
        return main, post

    def tap_volts(self):
        """Tap at the slicer input, half the post-cursor of a full-swing pulse; 0 with DFE off."""
        if not self.dfe_on():
            return 0.0
        main, post = self.cursors()
        return math.copysign(1.0, main) * post / 2

    def tap_code(self):
        return saturate(round(self.tap_volts() / self.receiver.dac_lsb))

    def dfe_on(self):
        return self.channel == "long"

    # ------------------------------------------------------------------------------
    # Codes
    # ------------------------------------------------------------------------------

    def thresholds(self, bit, dac):
        """Slicer threshold of each path (volts at its input) for DAC codes."""
        if not isinstance(dac, dict) or set(dac) != set(PATHS):
            raise ValueError(f"dac must hold exactly the codes {PATHS}")
        return {path: self.receiver.threshold(dac_code(dac[path]), self.trims[bit][path]) for path in PATHS}

    def trim_codes(self, bit):
        return {path: int(round(self.trims[bit][path])) for path in PATHS}

    def trained_dac(self, bit):
        """Trims as the logic finds them, plus or minus the tap, saturated."""
        trims = self.trim_codes(bit)
        tap = self.tap_code()
        return {"eh": saturate(trims["eh"] + tap), "el": saturate(trims["el"] - tap),
                "oh": saturate(trims["oh"] + tap), "ol": saturate(trims["ol"] - tap)}

    def check_codes(self, codes):
        if not isinstance(codes, dict) or not {"phase", "vref", "dac"} <= set(codes):
            raise ValueError("codes need phase, vref and dac")
        delay = codes["phase"]
        if isinstance(delay, bool) or not isinstance(delay, (int, np.integer)) or not 0 <= delay < DELAY_CODES:
            raise ValueError(f"phase must be a delay from 0 to {DELAY_CODES - 1}, not {delay!r}")
        vref_code(codes["vref"])
        dfe_en = codes.get("dfe_en", int(self.dfe_on()))
        if dfe_en not in (0, 1):
            raise ValueError("dfe_en must be 0 or 1")
        return int(delay), codes["vref"], codes["dac"], int(dfe_en)

    # ------------------------------------------------------------------------------
    # Scans over the sampling instant
    # ------------------------------------------------------------------------------

    def rows(self, bit, delay, count=None):
        """Noise-free even and odd instants at a delay code over the steady pattern.

        Returns {parity: (instants, sampled bits, previous bits)}; the instants
        start past the last pattern restart by a whole pulse window. The odd
        slicer takes the bit after the even one's: rounding each instant to its
        nearest bit on its own sends both to one bit when rx_spacing is short
        of a UI and the even instant lies just before a half-UI point.
        """
        count = count or ROWS[self.source.order]
        start, _ = self.lanes[bit].steady()
        start = max(start, self.source.steady()[0])
        first_bit = start + self.decision.victim.nbits + STEADY_GAP
        edge = self.rx_phase[delay % PHASE_CODES] + (delay // PHASE_CODES) * PERIOD + self.aperture
        arrival = self.lanes[bit].boundary + first_bit * UI + self.decision.victim.cursor_time
        first = math.ceil((arrival + UI - edge) / PERIOD)
        t = edge + (first + np.arange(count)) * PERIOD
        n = self.sampled_bit(bit, t)
        out = {}
        for parity, offset, taken in (("even", 0.0, n), ("odd", self.spacing, n + 1)):
            data = self.lanes[bit].bits(np.concatenate([taken, taken - 1])).reshape(2, -1)
            out[parity] = (t + offset, data[0], data[1])
        return out

    def scan(self, bit, delay, count=None, step=None):
        """x over shifts of the instants, {parity: (x (rows, shifts), bits, previous)}."""
        step = step or UI / SHIFT_STEPS
        half = int(round(UI / step))
        shifts = np.arange(-half, half + 1) * step
        scans = {}
        for parity, (t, bits, previous) in self.rows(bit, delay, count).items():
            scans[parity] = (self.pad_side_grid(bit, t, shifts), bits, previous)
        return shifts, scans

    def margins(self, bit, x, bits, previous, vref, dac, dfe_en, parity):
        """Signed distance of every sample from its threshold, towards the right decision."""
        level = self.receiver.vref(vref)
        v = self.receiver.slicer_input(x, level)
        th = self.thresholds(bit, dac)
        hi, lo = (th["eh"], th["el"]) if parity == "even" else (th["oh"], th["ol"])
        threshold = np.where(previous == 1, hi, lo) if dfe_en else np.full(len(bits), hi)
        sign = np.where(bits == 1, 1.0, -1.0)
        return sign[:, None] * (v - threshold[:, None])

    # ------------------------------------------------------------------------------
    # Eye and bathtub
    # ------------------------------------------------------------------------------

    def eye(self, bit, codes, count=None, noise_rms=None):
        """Eye widths, bathtub and trained margin of one bit at given codes."""
        delay, vref, dac, dfe_en = self.check_codes(codes)
        noise = self.receiver.noise_rms if noise_rms is None else noise_rms
        shifts, scans = self.scan(bit, delay, count)
        step = shifts[1] - shifts[0]
        height = HEIGHT + self.receiver.dac_lsb / 2
        eye = Eye(bit, self.channel, dict(codes, phase=delay, dfe_en=dfe_en),
                  model_label(noise, self.jitter_rms), shifts)
        margins = []
        for parity, (x, bits, previous) in scans.items():
            z = self.margins(bit, x, bits, previous, vref, dac, dfe_en, parity)
            run = longest_run(np.all(z > 0, axis=0))
            eye.width_ui[parity] = run[1] * step / UI
            eye.centre[parity] = None if run[1] == 0 else shifts[run[0]] + (run[1] - 1) * step / 2
            eye.height_width_ui[parity] = longest_run(np.all(z > height, axis=0))[1] * step / UI
            eye.ber[parity] = bathtub(z, noise, self.jitter_rms, step)
            eye.walls[parity] = walls(shifts, eye.ber[parity], BER_TARGET)
            if eye.walls[parity] is None:
                margins.append(0.0)
            else:
                left, right = eye.walls[parity]
                margins.append(2 * min(-left, right) / UI)
        eye.margin_ui = min(margins)
        return eye

    # ------------------------------------------------------------------------------
    # Best codes
    # ------------------------------------------------------------------------------

    def centre(self, bit, vref=None, count=None):
        """The model's centre of one bit: (time of data bit 0's even sample, VREF code).

        The phase is the middle of the shifts at which both slicers decide every
        bit right with trained trims and tap and no noise. VREF is then the
        middle of the passing codes there, and the phase is taken again.
        """
        if self.lanes[bit].dead is not None:
            return None
        dac = self.trained_dac(bit)
        dfe_en = int(self.dfe_on())
        shifts, scans = self.scan(bit, 0, count)
        step = shifts[1] - shifts[0]

        def window(code):
            low, high = shifts[0], shifts[-1]
            for parity, (x, bits, previous) in scans.items():
                z = self.margins(bit, x, bits, previous, code, dac, dfe_en, parity)
                first, length = longest_run(np.all(z > 0, axis=0))
                if length == 0:
                    return None
                low = max(low, shifts[first])
                high = min(high, shifts[first + length - 1])
            return (low, high) if high >= low else None

        code = RESET_VREF if vref is None else vref
        opening = window(code)
        if opening is None:
            return None
        if vref is None:
            middle = int(round((opening[0] + opening[1]) / 2 / step)) + len(shifts) // 2
            passing = []
            for candidate in range(VREF_CODES):
                ok = True
                for parity, (x, bits, previous) in scans.items():
                    z = self.margins(bit, x[:, middle:middle + 1], bits, previous, candidate, dac, dfe_en,
                                     parity)
                    ok = ok and bool(np.all(z > 0))
                passing.append(ok)
            first, length = longest_run(np.array(passing))
            if length:
                code = first + (length - 1) // 2
                opening = window(code) or opening
        centre = (opening[0] + opening[1]) / 2
        t, bits, _ = self.rows(bit, 0, count)["even"]
        n = self.sampled_bit(bit, t[:1])[0]
        return t[0] + centre - n * UI, code

    def delay_for(self, time):
        """Delay code whose even sampling instant lies nearest a time."""
        return int(np.argmin(np.abs(self.delay_times + self.aperture - time)))

    def best_all(self, count=None):
        """Best codes of every bit, with delays aligned so that all take the same data bit."""
        centres = [self.centre(b, count=count) for b in range(BITS)]
        zero = self.delay_times[0] + self.aperture - UI / 256
        live = [c for c in centres if c is not None]
        common = max((math.ceil((zero - c[0]) / UI) for c in live), default=0)
        out = []
        for b, found in enumerate(centres):
            best = {"phase": None, "vref": RESET_VREF, "trims": self.trim_codes(b), "zq": self.zq_best()}
            if found is not None:
                best["phase"] = self.delay_for(found[0] + common * UI)
                best["vref"] = found[1]
            out.append(best)
        return out

    def zq_best(self):
        """Leg code whose replica reads nearest half VDDQ, where an ideal comparator stops."""
        zq = table(self.p, "zq_v", 64)
        return int(np.argmin(np.abs(zq - self.p["vddq"] / 2)))


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def longest_run(mask):
    """(first index, length) of the longest run of True."""
    mask = np.asarray(mask, dtype=bool)
    if not mask.any():
        return 0, 0
    padded = np.concatenate([[False], mask, [False]])
    changes = np.flatnonzero(padded[1:] != padded[:-1])
    starts, ends = changes[::2], changes[1::2]
    k = int(np.argmax(ends - starts))
    return int(starts[k]), int(ends[k] - starts[k])


def bathtub(z, noise_rms, jitter_rms, step):
    """Error rate over shifts from per-sample margins z (rows, shifts).

    Gaussian noise of noise_rms acts on each sample's margin; the mean over
    rows is then spread by Gaussian jitter of jitter_rms along the shifts.
    """
    z = np.asarray(z, dtype=float)
    if noise_rms > 0:
        ber = ndtr(-z / noise_rms).mean(axis=0)
    else:
        ber = ((z < 0) + 0.5 * (z == 0)).mean(axis=0)
    if jitter_rms > 0:
        reach = int(math.ceil(9 * jitter_rms / step))
        edges = (np.arange(-reach, reach + 2) - 0.5) * step / jitter_rms
        kernel = np.diff(ndtr(edges))
        padded = np.pad(ber, reach, mode="edge")
        ber = np.convolve(padded, kernel, mode="valid")
    return ber


def walls(shifts, ber, target=BER_TARGET):
    """Shifts left and right of 0 where the bathtub rises through target, or None.

    None means the bathtub is above target at 0. A wall beyond the scanned
    shifts is given as the end of the scan.
    """
    shifts = np.asarray(shifts)
    ber = np.asarray(ber)
    centre = int(np.argmin(np.abs(shifts)))
    if not ber[centre] <= target:
        return None
    log_ber = np.log10(np.maximum(ber, 1e-300))
    log_target = math.log10(target)

    def cross(direction):
        k = centre
        while 0 <= k + direction < len(ber) and ber[k + direction] <= target:
            k += direction
        if not 0 <= k + direction < len(ber):
            return shifts[k]
        a, b = log_ber[k], log_ber[k + direction]
        frac = (log_target - a) / (b - a) if b != a else 0.0
        return shifts[k] + direction * frac * (shifts[1] - shifts[0])

    return cross(-1), cross(+1)
