# ------------------------------------------------------------------------------
# frontend.py   the byte's analog front end for the logic bench
# ------------------------------------------------------------------------------
import math
from collections import deque
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from model.byte import BITS, JITTER_RMS, Byte, bathtub, longest_run
from model.link import NOMINAL
from model.params import PATHS, PERIOD, PHASE_CODES, UI, VREF_CODES
from model.receiver import RESET_VREF, dac_code, vref_code
from model.seeds import NormalStream
from model.zq import Zq

SMALL_MOVE   = 16               # phase codes that keep the divider's edge count
FIRST_BLOCK  = 4                # least words computed ahead
LAST_BLOCK   = 64
HISTORY      = 4                # ck edges a word spans
SETTLED      = 40               # VREF time constants after which it is taken as settled
PRUNE_AT     = 64               # entries a bit's inputs hold before they are pruned
WINDOW_BITS  = 127              # bits a checker window judges
BEST_ROWS    = 127              # PRBS7, the pattern of the phase and VREF steps

# best codes by parameters, channel, seeds and faults, shared by every front end
BEST_CODES = {}


@dataclass(frozen=True)
class Registers:
    vref: int = RESET_VREF
    dac: tuple = (0, 0, 0, 0)
    dfe_en: int = 0
    cal: int = 0
    sel_force: int = 0
    sel: int = 0


class Snapshot(NamedTuple):
    """Where a bit stands after the last word handed out.

    The edge (edge_k, edge_t) is the ck edge that loaded that word. Its time is
    fixed, but its decisions are not taken yet. recent holds the times and the
    even and odd decisions of the HISTORY edges before it.
    """
    code: int
    phi: float
    edge_k: int
    edge_t: float
    edge_r: float
    phase_next: int
    sync_next: int
    load_base: int
    last_load: int
    held: int
    holds: tuple
    recent: tuple


class BitState:
    def __init__(self, phi0):
        self._lazy = None
        self.phase_changes = []
        self.reg_times = [-1.0]
        self.regs = [Registers()]
        self.vref_times = [-1.0]
        self.vref_from = [None]
        self.vref_to = [None]
        self.syncs = []
        self.reg_arrays = None
        self.last_apply = 0.0
        recent = (np.arange(-HISTORY, 0) * PERIOD + phi0, np.zeros(HISTORY, dtype=np.int8),
                  np.zeros(HISTORY, dtype=np.int8))
        self.committed = Snapshot(code=0, phi=phi0, edge_k=0, edge_t=phi0, edge_r=phi0, phase_next=0,
                                  sync_next=0, load_base=HISTORY, last_load=0, held=0,
                                  holds=(0, 0, 0, 0), recent=recent)
        self.buffer = deque()
        self.block = FIRST_BLOCK
        self.run = 0

    # The snapshot after a word is built only when it is read, from the block
    # that made the word, because most are passed over.
    @property
    def committed(self):
        if self._lazy is not None:
            block, i = self._lazy
            (load, t_load, rise, code, phi, phase_next, sync_next, load_base) = block["loads"][i]
            j = load - block["first"]
            recent = tuple(a[j - HISTORY:j] for a in (block["times"], block["even"], block["odd"]))
            self._committed = Snapshot(code, phi, load, float(t_load), float(rise), phase_next, sync_next,
                                       load_base, load, int(block["odd"][j - 1]),
                                       tuple(int(h) for h in block["holds"][j - 1]), recent)
            self._lazy = None
        return self._committed

    @committed.setter
    def committed(self, snapshot):
        self._committed = snapshot
        self._lazy = None

    def requested_code(self):
        return self.phase_changes[-1][1] if self.phase_changes else self.committed.code

    def discard(self):
        """Drops the words computed ahead; the next block is as long as the last run."""
        self.buffer.clear()
        self.block = min(max(self.run, FIRST_BLOCK), LAST_BLOCK)
        self.run = 0


class FrontEnd:
    """The model as the analog front end of the byte, driven by the logic's bench.

    Time is in seconds. I rises through mid-rail at every whole multiple of the
    7 GHz period from t = 0, and the word clock with it every eighth. The DRAM
    launches bit n of its pattern at n*UI, and each bit reaches its pad after
    its own board skew and the channel.
    """

    BITS = BITS

    def __init__(self, params, channel, *, board_seed="board", noise_seed="noise",
                 jitter_rms=JITTER_RMS, faults=(), offset_seed="offsets", board=NOMINAL):
        self.byte = Byte(params, channel, board_seed=board_seed, offset_seed=offset_seed,
                         faults=faults, jitter_rms=jitter_rms, board=board)
        self.receiver = self.byte.receiver
        self.zq = Zq(params, self.byte.faults)
        self.jitter_rms = float(jitter_rms)
        self.noise = [NormalStream(f"{noise_seed}/noise/bit{b}") for b in range(BITS)]
        self.jitter = [NormalStream(f"{noise_seed}/jitter/bit{b}") for b in range(BITS)]
        phi0 = float(self.byte.rx_phase[0])
        self.state = [BitState(phi0) for _ in range(BITS)]
        reset_level = self.receiver.vref(RESET_VREF)
        for state in self.state:
            state.vref_from[0] = state.vref_to[0] = reset_level
        self.now = 0.0
        self.best_key = (tuple(sorted(params.items())), channel, board_seed, offset_seed,
                         tuple(self.byte.faults), self.jitter_rms, tuple(board))

    # ------------------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------------------

    def _bit(self, bit):
        if isinstance(bit, bool) or not isinstance(bit, (int, np.integer)) or not 0 <= bit < BITS:
            raise ValueError(f"bit must be an integer from 0 to {BITS - 1}, not {bit!r}")
        return int(bit)

    def _time(self, t):
        if isinstance(t, bool) or not isinstance(t, (int, float, np.floating)) or not math.isfinite(t) or t < 0:
            raise ValueError(f"time must be a finite number of seconds from 0, not {t!r}")
        self.now = max(self.now, float(t))
        return float(t)

    def set_pattern(self, order):
        """The DRAM restarts all eight bits on PRBS of this order from now on."""
        if order not in (7, 15) or isinstance(order, bool):
            raise ValueError(f"pattern order must be 7 or 15, not {order!r}")
        self.byte.source.restart(math.ceil(self.now / UI), order)
        for state in self.state:
            state.discard()

    def apply(self, t, bit, *, phase, vref, dac, dfe_en, cal, sel_force, sel):
        """Register values that reach a bit's analog pins from time t on."""
        bit = self._bit(bit)
        state = self.state[bit]
        if isinstance(phase, bool) or not isinstance(phase, (int, np.integer)) or not 0 <= phase < PHASE_CODES:
            raise ValueError(f"phase must be an integer from 0 to {PHASE_CODES - 1}, not {phase!r}")
        vref = vref_code(vref)
        if not isinstance(dac, dict) or set(dac) != set(PATHS):
            raise ValueError(f"dac must hold exactly the codes {PATHS}, not {dac!r}")
        codes = tuple(dac_code(dac[path]) for path in PATHS)
        flags = []
        for name, value in (("dfe_en", dfe_en), ("cal", cal), ("sel_force", sel_force), ("sel", sel)):
            if value not in (0, 1) or isinstance(value, float):
                raise ValueError(f"{name} must be 0 or 1, not {value!r}")
            flags.append(int(value))
        t = self._time(t)
        if t < state.last_apply:
            raise ValueError(f"bit {bit}: register values applied out of time order")
        state.last_apply = t

        changed = False
        if int(phase) != state.requested_code():
            state.phase_changes.append((t, int(phase)))
            changed = True
        registers = Registers(vref, codes, *flags)
        if registers != state.regs[-1]:
            if vref != state.regs[-1].vref:
                level = self._vref_at(state, np.array([t]))[0]
                state.vref_times.append(t)
                state.vref_from.append(level)
                state.vref_to.append(self.receiver.vref(vref))
            if state.reg_times[-1] == t:
                state.reg_times.pop()
                state.regs.pop()
            state.reg_times.append(t)
            state.regs.append(registers)
            state.reg_arrays = None
            changed = True
        if changed:
            state.discard()

    def sync(self, t, bit):
        """Sync falls at the bit's deser at t; ck_div rises on the second ck edge after it.

        The first ck edge after t samples sync low, and ck_div rises on the next
        edge and every fourth after that, as in deser.
        """
        bit = self._bit(bit)
        t = self._time(t)
        state = self.state[bit]
        state.discard()
        snapshot = state.committed
        if t >= snapshot.edge_t:
            state.syncs.append(t)
            return
        # sync before edges already handed out: restart from the first of them after t
        times = list(snapshot.recent[0]) + [snapshot.edge_t]
        ks = range(snapshot.edge_k - HISTORY, snapshot.edge_k + 1)
        first = next((k for k, time in zip(ks, times) if time > t), ks[0])
        state.committed = snapshot._replace(load_base=first + 1)

    # ------------------------------------------------------------------------------
    # Words
    # ------------------------------------------------------------------------------

    def next_word(self, bit):
        """(t_load, bits): the next ck_div edge of the bit and its word, bits[0] oldest."""
        bit = self._bit(bit)
        state = self.state[bit]
        if not state.buffer:
            self._fill(bit, state.block)
            state.block = min(2 * state.block, LAST_BLOCK)
        t_load, bits, made = state.buffer.popleft()
        state._lazy = made
        state.run += 1
        self.now = max(self.now, t_load)
        return t_load, bits

    def _fill(self, bit, words):
        state = self.state[bit]
        if max(len(state.reg_times), len(state.vref_times), len(state.phase_changes),
               len(state.syncs), len(self.noise[bit].blocks)) > PRUNE_AT:
            self._prune(bit)
        state = self.state[bit]
        snap = state.committed
        code, phi = snap.code, snap.phi
        k, edge_t, edge_r = snap.edge_k, snap.edge_t, snap.edge_r
        phase_next, sync_next, load_base = snap.phase_next, snap.sync_next, snap.load_base
        last_load = snap.last_load
        changes, syncs = state.phase_changes, state.syncs
        rx_phase = self.byte.rx_phase
        spacing = self.byte.spacing

        # ck edges, the first being the committed edge, up to the block's last load
        ks, ts, rs = [np.array([k])], [np.array([edge_t])], [np.array([edge_r])]
        loads = []
        while len(loads) < words:
            next_change = changes[phase_next][0] if phase_next < len(changes) else math.inf
            next_sync = syncs[sync_next] if sync_next < len(syncs) else math.inf
            m = math.floor((edge_t + PERIOD / 2 - phi) / PERIOD) + 1
            after = max(last_load, k) + 1
            first_load = load_base + max(0, -(-(after - load_base) // HISTORY)) * HISTORY
            count = first_load + HISTORY * (words - len(loads) - 1) - k
            times = (m + np.arange(count)) * PERIOD + phi
            if times[-1] < next_change and times[-1] <= next_sync:
                # no phase change or sync before the last load: edges on the clock's grid
                new = k + 1 + np.arange(count)
                ks.append(new)
                ts.append(times)
                rs.append(times)
                for load in range(first_load, new[-1] + 1, HISTORY):
                    j = load - k - 1
                    loads.append((load, times[j], times[j], code, phi, phase_next, sync_next, load_base))
                k, edge_t, edge_r = int(new[-1]), float(times[-1]), float(times[-1])
                last_load = k
                continue

            # one edge at a time through a phase change or a sync
            cand = rise = m * PERIOD + phi
            while phase_next < len(changes) and changes[phase_next][0] <= cand:
                t_change, new_code = changes[phase_next]
                phase_next += 1
                if new_code == code:
                    continue
                phi_new = float(rx_phase[new_code])
                move = (new_code - code + PHASE_CODES // 2) % PHASE_CODES - PHASE_CODES // 2
                if abs(move) <= SMALL_MOVE:
                    phi = phi_new
                    m = math.floor((edge_t + PERIOD / 2 - phi) / PERIOD) + 1
                    cand = rise = m * PERIOD + phi
                else:
                    # the mixer output switches at once: a new clock high over an
                    # old one low gives a rising edge right there
                    at = max(t_change, edge_t + 1e-15)
                    old_high = (at - phi) % PERIOD < spacing
                    new_high = (at - phi_new) % PERIOD < spacing
                    phi = phi_new
                    if new_high and not old_high:
                        cand = at
                        rise = at - (at - phi) % PERIOD
                    else:
                        m = math.floor((at - phi) / PERIOD) + 1
                        cand = rise = m * PERIOD + phi
                code = new_code
            k += 1
            while sync_next < len(syncs) and syncs[sync_next] < cand:
                load_base = k + 1
                sync_next += 1
            edge_t, edge_r = cand, rise
            ks.append(np.array([k]))
            ts.append(np.array([cand]))
            rs.append(np.array([rise]))
            if k >= load_base and (k - load_base) % HISTORY == 0 and k > last_load:
                last_load = k
                loads.append((k, cand, rise, code, phi, phase_next, sync_next, load_base))

        ks, ts, rs = np.concatenate(ks), np.concatenate(ts), np.concatenate(rs)
        even, odd, holds = self._decide(bit, ks[:-1], ts[:-1], rs[:-1], snap.held, snap.holds)

        # words from the decisions of the four edges before each load
        first = int(ks[0]) - HISTORY
        times = np.concatenate([snap.recent[0], ts[:-1]])
        even = np.concatenate([snap.recent[1], even])
        odd = np.concatenate([snap.recent[2], odd])
        holds = np.concatenate([np.tile(np.asarray(snap.holds, dtype=np.int8), (HISTORY, 1)), holds])
        load_k = np.array([load[0] for load in loads])
        span = (load_k - first)[:, None] - HISTORY + np.arange(HISTORY)[None, :]
        bits = np.stack([even[span], odd[span]], axis=2).reshape(len(loads), 2 * HISTORY).tolist()
        block = {"loads": loads, "first": first, "times": times, "even": even, "odd": odd, "holds": holds}
        state.buffer.extend(zip([float(load[1]) for load in loads], bits,
                                [(block, i) for i in range(len(loads))]))

    def _registers(self, state):
        if state.reg_arrays is None:
            state.reg_arrays = (np.array(state.reg_times),
                                np.array([r.dac for r in state.regs], dtype=float),
                                np.array([(r.dfe_en, r.cal, r.sel_force, r.sel) for r in state.regs], dtype=bool))
        return state.reg_arrays

    def _decide(self, bit, ks, edge_t, rise_t, held, holds):
        """Even and odd decisions at each edge, and the four slicers' last outputs after it."""
        state = self.state[bit]
        receiver = self.receiver
        byte = self.byte
        trims = byte.trims[bit]
        reg_times, dac, flags = self._registers(state)

        # instants in time order, even then odd at each edge
        n = len(ks)
        nominal = np.empty(2 * n)
        nominal[0::2] = edge_t + byte.aperture
        nominal[1::2] = rise_t + byte.spacing + byte.aperture
        draw = np.repeat(2 * ks, 2)
        draw[1::2] += 1
        jitter = self.jitter[bit].take(draw) * self.jitter_rms if self.jitter_rms else np.zeros(2 * n)
        noise = self.noise[bit].take(draw) * receiver.noise_rms
        when = nominal + jitter
        index = np.searchsorted(reg_times, when, side="right") - 1
        steady = index[0] == index[-1]
        x = byte.pad_side(bit, nominal, jitter)

        # slicer input; with cal the preamp sees VREF on both sides
        if steady and when[0] - state.vref_times[-1] > SETTLED * receiver.vref_tau:
            level = state.vref_to[-1]
            v = receiver.slicer_input(x, level) if not flags[index[0], 1] else np.zeros(len(x))
        else:
            level = self._vref_at(state, when)
            v = np.where(flags[index, 1], 0.0, receiver.slicer_input(x, level))
        v += noise

        lsb = receiver.dac_lsb
        if steady:
            codes = dac[index[0]]
            hi_th = lsb * (np.array([codes[0], codes[2]]) - [trims["eh"], trims["oh"]])
            lo_th = lsb * (np.array([codes[1], codes[3]]) - [trims["el"], trims["ol"]])
            pairs = v.reshape(-1, 2)
            hi = (pairs > hi_th).ravel()
            lo = (pairs > lo_th).ravel()
        else:
            odd = np.tile([False, True], n)
            hi_column = np.where(odd, 2, 0)
            hi = v > lsb * (dac[index, hi_column] - np.where(odd, trims["oh"], trims["eh"]))
            lo = v > lsb * (dac[index, hi_column + 1] - np.where(odd, trims["ol"], trims["el"]))
        if steady:
            decisions, after = select_steady(hi, lo, *flags[index[0]][[0, 2, 3]], held, holds)
        else:
            decisions, after = select_loop(hi, lo, flags[index], held, holds)
        return decisions[0::2], decisions[1::2], after

    def vref_level(self, t, bit):
        """VREF of a bit at time t, settling with vref_tau after each code change."""
        return float(self._vref_at(self.state[self._bit(bit)], np.array([float(t)]))[0])

    def _vref_at(self, state, when):
        times = np.array(state.vref_times)
        index = np.searchsorted(times, when, side="right") - 1
        start = np.array(state.vref_from)[index]
        target = np.array(state.vref_to)[index]
        age = np.maximum(when - times[index], 0.0)
        return target + (start - target) * np.exp(-age / self.receiver.vref_tau)

    def _prune(self, bit):
        """Drops inputs and cached draws that no later word can reach; the buffer is empty."""
        state = self.state[bit]
        snap = state.committed
        self.noise[bit].forget_before(2 * snap.edge_k - 64)
        self.jitter[bit].forget_before(2 * snap.edge_k - 64)
        horizon = snap.edge_t - 4 * PERIOD
        keep = max(0, np.searchsorted(np.array(state.reg_times), horizon, side="right") - 1)
        del state.reg_times[:keep], state.regs[:keep]
        state.reg_arrays = None
        keep = max(0, np.searchsorted(np.array(state.vref_times), horizon, side="right") - 1)
        del state.vref_times[:keep], state.vref_from[:keep], state.vref_to[:keep]
        if snap.phase_next > 0:
            del state.phase_changes[:snap.phase_next]
            state.committed = snap = snap._replace(phase_next=0)
        if snap.sync_next > 0:
            del state.syncs[:snap.sync_next]
            state.committed = snap._replace(sync_next=0)

    # ------------------------------------------------------------------------------
    # ZQ, tap and best codes
    # ------------------------------------------------------------------------------

    def zq_decision(self, t, code, swap):
        """Comparator output with the replica at leg code, 0 or 1."""
        self._time(t)
        return self.zq.decision(code, swap)

    def tap_code(self):
        return self.byte.tap_code()

    def dfe_on(self):
        return self.byte.dfe_on()

    def best(self, bit):
        """The model's own best codes of a bit, on PRBS7.

        phase is the full 14-bit delay midway between the walls at which a
        127-bit checker window passes half the time, at the model's noise and
        jitter and the best VREF. The delays put every bit's even slicer on the
        same data bit at the smallest delays that are all 0 or more, and the
        logic may settle on all of them a common whole number of UI later.
        vref is the middle of the noise-free passing VREF codes at the eye
        centre, and vref_range the first and last of them. A dead bit has phase
        and vref_range None.
        """
        bit = self._bit(bit)
        if self.best_key not in BEST_CODES:
            BEST_CODES[self.best_key] = Reference(self.byte, *self.best_key[2:4]).best_all()
        best = BEST_CODES[self.best_key][bit]
        return {"phase": best["phase"], "vref": best["vref"], "vref_range": best["vref_range"],
                "trims": dict(best["trims"]), "zq": best["zq"]}


# ------------------------------------------------------------------------------
# Best codes
# ------------------------------------------------------------------------------

class Reference:
    """A front end's byte on PRBS7 from the start, for its best codes."""

    def __init__(self, byte, board_seed, offset_seed):
        self.byte = Byte(byte.p, byte.channel, board_seed=board_seed, offset_seed=offset_seed,
                                  faults=byte.faults, jitter_rms=byte.jitter_rms, order=7,
                                  responses=(byte.decision, byte.waveform))

    def best_all(self):
        byte = self.byte
        centres = [byte.centre(b, count=BEST_ROWS) for b in range(BITS)]
        zero = byte.delay_times[0] + byte.aperture - UI / 256
        live = [c[0] for c in centres if c is not None]
        common = max((math.ceil((zero - t) / UI) for t in live), default=0)
        codes = []
        for bit, centre in enumerate(centres):
            found = {"phase": None, "vref": RESET_VREF, "vref_range": None,
                     "trims": byte.trim_codes(bit), "zq": byte.zq_best()}
            if centre is not None:
                delay = byte.delay_for(centre[0] + common * UI)
                shifts, scans = byte.scan(bit, delay, BEST_ROWS)
                found["vref"] = centre[1]
                found["vref_range"] = self.vref_range(bit, scans, len(shifts) // 2)
                walls = self.window_walls(bit, delay, shifts, scans, centre[1])
                if walls is not None:
                    found["phase"] = math.floor(sum(walls) / 2 + 0.5)
            codes.append(found)

        # all delays 0 or more, on the same data bit
        lowest = min((c["phase"] for c in codes if c["phase"] is not None), default=0)
        if lowest < 0:
            for found in codes:
                if found["phase"] is not None:
                    found["phase"] += 128 * math.ceil(-lowest / 128)
        return codes

    def window_walls(self, bit, delay, shifts, scans, vref):
        """(first passing, first failing) delay code around a delay, where a
        checker window passes half the time; None if it fails there.

        The walls are found in codes through the mixer table, as the logic finds
        them, so the mixer's INL moves their middle as it moves the logic's.
        """
        byte = self.byte
        dac = byte.trained_dac(bit)
        dfe_en = int(byte.dfe_on())
        ber = 0.0
        for parity, (x, bits, previous) in scans.items():
            z = byte.margins(bit, x, bits, previous, vref, dac, dfe_en, parity)
            ber = ber + bathtub(z, byte.receiver.noise_rms, byte.jitter_rms, shifts[1] - shifts[0])
        passing = WINDOW_BITS / 2 * ber < math.log(2)

        def passes(code):
            instant = (byte.rx_phase[code % PHASE_CODES] + (code // PHASE_CODES) * PERIOD
                       - byte.delay_times[delay])
            if abs(instant) > shifts[-1]:
                return False
            return bool(passing[int(np.argmin(np.abs(shifts - instant)))])

        if not passes(delay):
            return None
        low = delay
        while passes(low - 1):
            low -= 1
        high = delay + 1
        while passes(high):
            high += 1
        return low, high

    def vref_range(self, bit, scans, column):
        """First and last VREF codes at which both slicers decide every bit right."""
        byte = self.byte
        dac = byte.trained_dac(bit)
        dfe_en = int(byte.dfe_on())
        passing = []
        for code in range(VREF_CODES):
            ok = True
            for parity, (x, bits, previous) in scans.items():
                z = byte.margins(bit, x[:, column:column + 1], bits, previous, code, dac, dfe_en, parity)
                ok = ok and bool(np.all(z > 0))
            passing.append(ok)
        first, length = longest_run(np.array(passing))
        return (first, first + length - 1) if length else None


# ------------------------------------------------------------------------------
# DFE selection
# ------------------------------------------------------------------------------

def select_steady(hi, lo, dfe_en, sel_force, sel, held, holds):
    """Selected decisions in time order, even first, with the registers fixed over the block.

    Returns the decisions and the four slicers' outputs after each edge. With
    DFE on, a decision where hi and lo agree stands alone; elsewhere hi = 1,
    lo = 0 repeats the one before and hi = 0, lo = 1 inverts it.
    """
    n = len(hi)
    hi = hi.astype(np.int8)
    lo = lo.astype(np.int8)
    if dfe_en:
        lo_out = lo
    else:
        lo_out = np.empty(n, dtype=np.int8)
        lo_out[0::2], lo_out[1::2] = holds[1], holds[3]
    if sel_force:
        decisions = hi if sel else lo_out
    elif dfe_en:
        fixed = hi == lo
        toggles = np.cumsum((~fixed) & (hi == 0)).astype(np.int64)
        anchor = np.maximum.accumulate(np.where(fixed, np.arange(n), -1))
        found = anchor >= 0
        start = np.maximum(anchor, 0)
        anchor_value = np.where(found, hi[start], held)
        anchor_toggles = np.where(found, toggles[start], 0)
        decisions = (anchor_value ^ ((toggles - anchor_toggles) & 1)).astype(np.int8)
    else:
        decisions = hi
    after = np.stack([hi[0::2], lo_out[0::2], hi[1::2], lo_out[1::2]], axis=1)
    return decisions, after


def select_loop(hi, lo, flags, held, holds):
    """select_steady() for registers that change within the block, one decision at a time.

    The instants come in pairs, even then odd, and the outputs are kept after each pair.
    """
    holds = [int(h) for h in holds]
    hi = hi.tolist()
    lo = lo.tolist()
    flags = flags.tolist()
    decisions = []
    after = []
    for i in range(len(hi)):
        dfe_en, _, sel_force, sel = flags[i]
        base = 2 * (i & 1)
        holds[base] = h = int(hi[i])
        if dfe_en:
            holds[base + 1] = int(lo[i])
        low = holds[base + 1]
        if sel_force:
            decision = h if sel else low
        elif dfe_en:
            decision = h if held else low
        else:
            decision = h
        held = decision
        decisions.append(decision)
        if i & 1:
            after.append(list(holds))
    return np.array(decisions, dtype=np.int8), np.array(after, dtype=np.int8)
