# ------------------------------------------------------------------------------
# frontend_standin.py   test stand-in for the model's byte front end
# ------------------------------------------------------------------------------
"""A test stand-in with the methods of model.frontend.FrontEnd.

It is not the model. Each bit has an analytic eye: a window of given width in
time, centred by its board skew, with Gaussian jitter on every sample, a
rectangular vertical window at the pad with Gaussian noise, a first post-cursor
that the DFE cancels on the long channel, and a fixed offset per slicer path in
DAC codes. The clocks, the divider and the deser word follow the rules of the
deser block. Only the logic bench uses it, while the model is written.
"""
import hashlib
import math
import random

import numpy

F_CK = 7e9
T_CK = 1.0 / F_CK
UI = T_CK / 2
CODE = T_CK / 256
T_WORD = 8 * T_CK
CLOCK_TO_Q = 20e-12

# channel figures of the stand-in: eye width in codes, data half-height and
# first post-cursor at the pad (V)
CHANNELS = {
    "long":  {"width": 62.0, "half_height": 0.025, "post_cursor": 0.020},
    "short": {"width": 92.0, "half_height": 0.060, "post_cursor": 0.0},
}
BOARD_SKEW = 150e-12
LATENCY = 410e-12
EYE_CENTRE_LEVEL = 0.49
CENTRE_SPREAD = 0.004
WIDTH_SPREAD = 3.0
OFFSET_SPREAD = 3.0
FAULT_KINDS = {"dead_bit": 3, "garbage_bit": 2, "late_bit": 3,
               "zq_open": 1, "zq_short": 1, "zq_stuck": 2}


def seeded(*names):
    text = ":".join(str(n) for n in names)
    return random.Random(int.from_bytes(hashlib.sha256(text.encode()).digest()[:8], "big"))


def signed_step(old, new):
    """Shortest signed move from one 8-bit phase code to another."""
    return (new - old + 128) % 256 - 128


class _Bit:
    def __init__(self, index, skew, width, level, offsets):
        self.index = index
        self.skew = skew
        self.width = width * CODE
        self.level = level
        self.offsets = offsets
        self.phase = 0
        self.unwrapped = 0.0
        self.extra_edges = 0
        self.next_load = None
        self.vref_target = 27
        self.vref_from = 0.0
        self.vref_changed = 0.0
        self.dac = {"eh": 0, "el": 0, "oh": 0, "ol": 0}
        self.dfe_en = 0
        self.cal = 0
        self.sel_force = 0
        self.sel = 0
        self.held_odd = 0
        self.dead = None
        self.garbage = None


class FrontEnd:
    BITS = 8

    def __init__(self, params, channel, *, board_seed="board", noise_seed="noise",
                 jitter_rms=0.5e-12, faults=()):
        if channel not in CHANNELS:
            raise ValueError(f"no channel {channel!r}")
        self.params = params
        self.channel = channel
        self.figures = CHANNELS[channel]
        self.jitter = float(jitter_rms)
        self.order = 7
        self.noise = seeded(noise_seed, "samples")
        self._generator = numpy.random.default_rng(seeded(noise_seed, "normals").getrandbits(64))
        self._pool = []
        self._drawn = 0
        self.vddq = params["vddq"]
        self.gain = params["pre_gain_3"]
        self.dac_lsb = params["dac_lsb"]
        self.noise_rms = params["noise_rms"]
        self.vref_table = [params[f"vref_{c}"] for c in range(64)]
        self.vref_tau = params["vref_tau"]
        self.mixer = params["rx_phase_0"]
        self.aperture = params["aperture"]
        self.spacing = params["rx_spacing"]
        self.zq_table = [params[f"zq_v_{c}"] for c in range(64)]
        self.zq_offset = params["zq_offset"]
        self.zq_fault = None

        board = seeded(board_seed, "board")
        self.bits = []
        for index in range(self.BITS):
            offsets = {s: params[f"trim_{s}"] + board.gauss(0, OFFSET_SPREAD)
                       for s in ("eh", "el", "oh", "ol")}
            self.bits.append(_Bit(index, board.uniform(0, BOARD_SKEW),
                                  self.figures["width"] + board.uniform(-WIDTH_SPREAD, WIDTH_SPREAD),
                                  EYE_CENTRE_LEVEL + board.gauss(0, CENTRE_SPREAD), offsets))
        for bit in self.bits:
            bit.vref_from = self.vref_table[bit.vref_target]
        self._pattern = self._make_pattern(7)

        for fault in faults:
            self._add_fault(tuple(fault))

        for bit in self.bits:
            self.sync(0.0, bit.index)

    # --------------------------------------------------------------------------
    # Faults
    # --------------------------------------------------------------------------
    def _add_fault(self, fault):
        if not fault or fault[0] not in FAULT_KINDS or len(fault) != FAULT_KINDS[fault[0]]:
            raise ValueError(f"unknown fault {fault!r}")
        kind = fault[0]
        if kind in ("dead_bit", "garbage_bit", "late_bit"):
            bit = self.bits[int(fault[1])]
            if kind == "dead_bit":
                if fault[2] not in (0, 1):
                    raise ValueError(f"a dead bit is stuck at 0 or 1, not {fault[2]!r}")
                bit.dead = int(fault[2])
            elif kind == "garbage_bit":
                bit.garbage = seeded("garbage", bit.index)
            else:
                bit.skew += float(fault[2]) * UI
        elif kind == "zq_stuck":
            if fault[1] not in (0, 1):
                raise ValueError(f"a comparator is stuck at 0 or 1, not {fault[1]!r}")
            self.zq_fault = ("stuck", int(fault[1]))
        else:
            self.zq_fault = (kind,)

    # --------------------------------------------------------------------------
    # Pattern from the DRAM
    # --------------------------------------------------------------------------
    @staticmethod
    def _make_pattern(order):
        tap = {7: 6, 15: 14}[order]
        full = (1 << order) - 1
        state, bits = full, []
        for _ in range(full):
            new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
            state = ((state << 1) | new) & full
            bits.append(new)
        return bits

    def set_pattern(self, order):
        if order not in (7, 15):
            raise ValueError(f"no PRBS{order}")
        if order != self.order:
            self.order = order
            self._pattern = self._make_pattern(order)

    # --------------------------------------------------------------------------
    # Register values at the pins
    # --------------------------------------------------------------------------
    def apply(self, t, bit, *, phase, vref, dac, dfe_en, cal, sel_force, sel):
        state = self.bits[bit]
        if not 0 <= phase <= 255 or not 0 <= vref <= 63:
            raise ValueError(f"phase {phase} or vref {vref} out of range")
        step = signed_step(state.phase, phase)
        state.unwrapped += step
        if abs(step) >= 64:
            # ck inverted at once: the divider counts the short cycle
            state.extra_edges += 1
        state.phase = phase
        if vref != state.vref_target:
            state.vref_from = self._vref_now(state, t)
            state.vref_target = vref
            state.vref_changed = t
        for name in ("eh", "el", "oh", "ol"):
            if not -128 <= dac[name] <= 127:
                raise ValueError(f"DAC code {dac[name]} out of range")
        state.dac = dict(dac)
        state.dfe_en, state.cal, state.sel_force, state.sel = dfe_en, cal, sel_force, sel

    def _vref_now(self, state, t):
        target = self.vref_table[state.vref_target]
        settling = math.exp(-max(t - state.vref_changed, 0.0) / self.vref_tau)
        return target + (state.vref_from - target) * settling

    # --------------------------------------------------------------------------
    # Clocks, divider and deser
    # --------------------------------------------------------------------------
    def _edge_time(self, state, edge):
        return edge * T_CK + self.mixer + state.unwrapped * CODE

    def sync(self, t, bit):
        """Divider held until t; ck_div rises after the second ck edge after t."""
        state = self.bits[bit]
        first = math.floor((t - self.mixer - state.unwrapped * CODE) / T_CK) + 1
        state.next_load = first + 1

    def _normals(self, count):
        if self._drawn + count > len(self._pool):
            self._pool = self._generator.standard_normal(1 << 14).tolist()
            self._drawn = 0
        self._drawn += count
        return self._pool[self._drawn - count:self._drawn]

    def next_word(self, bit):
        state = self.bits[bit]
        load = state.next_load
        state.next_load += 4
        normals = self._normals(16)
        jitter, noise_rms, lsb, gain = self.jitter, self.noise_rms, self.dac_lsb, self.gain
        dac, offsets = state.dac, state.offsets
        vref_level = self._vref_now(state, self._edge_time(state, load))
        start = self._edge_time(state, load - 4) + self.aperture - state.skew - LATENCY
        pattern, period = self._pattern, len(self._pattern)
        half_height, post_cursor = self.figures["half_height"], self.figures["post_cursor"]
        half_width = state.width / 2 / UI
        forced = state.sel_force or not state.dfe_en
        low_slicers = state.sel_force and not state.sel
        held = state.held_odd

        bits = []
        for sample in range(8):
            # even on ck, odd on ckb; the DFE picks by the other phase's decision
            if forced:
                slicer = ("el", "ol")[sample & 1] if low_slicers else ("eh", "oh")[sample & 1]
            else:
                slicer = ("eh", "oh")[sample & 1] if held else ("el", "ol")[sample & 1]
            offset_codes = dac[slicer] - offsets[slicer]
            noise = noise_rms * normals[2 * sample]
            if state.cal:
                decision = int(noise - offset_codes * lsb > 0)
            elif state.dead is not None:
                decision = state.dead
            else:
                when = start + (sample >> 1) * T_CK + (sample & 1) * self.spacing
                position = (when + jitter * normals[2 * sample + 1]) / UI
                index = round(position)
                if abs(position - index) >= half_width:
                    decision = int(self.noise.random() < 0.5)
                else:
                    if state.garbage is not None:
                        data = state.garbage.getrandbits(1)
                    else:
                        data = pattern[index % period]
                    prior = pattern[(index - 1) % period]
                    level = (state.level + (2 * data - 1) * half_height
                             + (2 * prior - 1) * post_cursor)
                    threshold = vref_level + offset_codes * lsb / gain
                    decision = int(gain * (level - threshold) + noise > 0)
            bits.append(decision)
            held = decision
        state.held_odd = held

        if state.extra_edges:
            # the extra edge moves the word a whole ck cycle
            state.next_load -= state.extra_edges
            state.extra_edges = 0
        return self._edge_time(state, load) + CLOCK_TO_Q, bits

    # --------------------------------------------------------------------------
    # ZQ
    # --------------------------------------------------------------------------
    def zq_decision(self, t, code, swap):
        if not 0 <= code <= 63:
            raise ValueError(f"ZQ code {code} out of range")
        if self.zq_fault and self.zq_fault[0] == "stuck":
            return self.zq_fault[1]
        zq = self.zq_table[code]
        if self.zq_fault == ("zq_open",):
            zq = 0.0
        elif self.zq_fault == ("zq_short",):
            zq = self.vddq
        difference = zq - self.vddq / 2
        if swap:
            return int(difference < -self.zq_offset)
        return int(difference > self.zq_offset)

    # --------------------------------------------------------------------------
    # The stand-in's own answers
    # --------------------------------------------------------------------------
    def tap_code(self):
        return round(self.figures["post_cursor"] * self.gain / self.dac_lsb)

    def dfe_on(self):
        return self.channel == "long"

    def best(self, bit):
        state = self.bits[bit]
        centre = (state.skew + LATENCY - self.mixer - self.aperture) / CODE
        vref = min(range(64), key=lambda c: abs(self.vref_table[c] - state.level))
        zq = max(c for c in range(64) if self.zq_table[c] >= self.vddq / 2)
        return {"phase": round(centre) % 256, "vref": vref,
                "trims": {s: round(v) for s, v in state.offsets.items()}, "zq": zq}
