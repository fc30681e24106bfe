# ------------------------------------------------------------------------------
# link.py   slicer-input pulse tables and the byte's data lanes
# ------------------------------------------------------------------------------
from collections import OrderedDict
from functools import lru_cache
from typing import NamedTuple

import numpy as np
from scipy.signal import fftconvolve

from model.channel import Channel, load
from model.params import UI
from model.prbs import period, prbs
from model.seeds import named_rng

OVERSAMPLE    = 256             # table points a UI, 0.28 ps
WINDOW_BITS   = 896             # 64 ns, long past the long channel's tail
HEAD_BEFORE   = 8               # UI of the table before its peak taken point by point
HEAD_AFTER    = 56              # and after it
TAIL_CHUNK    = 4096            # bits a cached tail sum
F_MAX         = 100e9           # channel evaluated up to here
GARBAGE_BITS  = 1 << 16
CACHE_ENTRIES = 48              # cached sums a lane keeps
SHORT_PERIOD  = 1024            # data repeating this often is tabulated at every place


# ------------------------------------------------------------------------------
# Pulse table
# ------------------------------------------------------------------------------

class PulseTable:
    """Periodic response p(t) to one bit of data, t from the bit's leading boundary.

    fine holds p at t = k*UI/oversample over a whole number of UI, and the
    window is long enough that the sum of p over one sample a UI is the DC gain.
    The window is read as causal, from 0 to its length. Near the peak p is taken
    point by point (the head). Farther out it is linear between whole UI, and
    those terms are summed once a bit over the data (the tail).
    """

    def __init__(self, fine, oversample=OVERSAMPLE, before=HEAD_BEFORE, after=HEAD_AFTER):
        fine = np.asarray(fine, dtype=float)
        if fine.ndim != 1 or len(fine) % oversample or not np.all(np.isfinite(fine)):
            raise ValueError("a pulse table needs finite samples over a whole number of UI")
        self.fine = fine
        self.oversample = oversample
        self.nbits = len(fine) // oversample
        self.dt = UI / oversample
        peak = int(np.argmax(np.abs(fine)))
        self.peak_time = peak * self.dt

        # middle of the main lobe at half height, where a bit's eye is centred
        # far better than at the peak of a flat or skewed pulse
        above = np.abs(fine) >= np.abs(fine[peak]) / 2
        low = peak - int(np.argmin(above[peak::-1])) if not above[:peak + 1].all() else 0
        high = peak + int(np.argmin(above[peak:])) if not above[peak:].all() else len(fine)
        self.cursor_time = (low + high) / 2 * self.dt
        peak_bit = peak // oversample
        if peak_bit + after > self.nbits // 2:
            raise ValueError("pulse window too short for its delay and head")
        grid = fine.reshape(self.nbits, oversample)

        # head, UI index j from the latest bit to the earliest, so that a row of
        # data read forwards lines up with it
        self.head = np.arange(peak_bit + after - 1, max(0, peak_bit - before) - 1, -1)
        rows = self.head
        head_rows = np.concatenate([grid[rows], grid[rows + 1, :1]], axis=1)
        self.head_cols = np.ascontiguousarray(head_rows.T[:-1])
        self.head_steps = np.ascontiguousarray(np.diff(head_rows, axis=1).T)

        # p at whole UI for the tail kernels
        self.whole = grid[:, 0].copy()
        self.in_head = np.zeros(self.nbits, dtype=bool)
        self.in_head[rows] = True
        self.kernels = {}
        self.dc = float(self.whole.sum())

    def tail_kernels(self, offset=0):
        """Kernels k0, k1 of the tail for instants 'offset' whole UI past bit n.

        Term j (bit n - j, outside the head) at w*UI into bit n + offset is
        (1 - w) k0[j] + w k1[j], linear between p((j + offset)*UI) and the
        next whole UI.
        """
        if offset not in self.kernels:
            k0 = np.roll(self.whole, -offset)
            k1 = np.roll(self.whole, -offset - 1)
            k0[self.in_head] = 0.0
            k1[self.in_head] = 0.0
            self.kernels[offset] = (k0, k1)
        return self.kernels[offset]

    def at(self, t):
        """p(t) by linear interpolation, t taken modulo the window."""
        window = self.nbits * UI
        position = np.mod(np.asarray(t, dtype=float), window) / self.dt
        index = np.floor(position).astype(np.int64)
        frac = position - index
        n = len(self.fine)
        return self.fine[index % n] * (1 - frac) + self.fine[(index + 1) % n] * frac


# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

class PatternSource:
    """The DRAM's PRBS, the same on every bit, restarted from one state by restart().

    Bit n is launched at n*UI. Segment k holds from bit starts[k] on, with the
    first segment's pattern running on backwards before it.
    """

    def __init__(self, order=7):
        self.starts = []
        self.orders = []
        self.sequences = {}
        self.version = 0
        self.restart(0, order)

    def restart(self, start, order):
        if order not in (7, 15):
            raise ValueError(f"pattern order must be 7 or 15, not {order!r}")
        if order not in self.sequences:
            self.sequences[order] = np.array(prbs(order, period(order)), dtype=np.int8)
        start = int(start)
        # a restart at or before an earlier one replaces it
        while self.starts and start <= self.starts[-1]:
            self.starts.pop()
            self.orders.pop()
        self.starts.append(start)
        self.orders.append(order)
        self.version += 1

    @property
    def order(self):
        return self.orders[-1]

    def steady(self):
        """(first bit, sequence) of the last segment, which repeats from there on."""
        return self.starts[-1], self.sequences[self.orders[-1]]

    def bits(self, n):
        n = np.asarray(n, dtype=np.int64)
        out = np.empty(n.shape, dtype=np.int8)
        segment = np.searchsorted(np.array(self.starts), n, side="right") - 1
        segment = np.maximum(segment, 0)
        for k, (start, order) in enumerate(zip(self.starts, self.orders)):
            mask = segment == k
            if mask.any():
                sequence = self.sequences[order]
                out[mask] = sequence[(n[mask] - start) % len(sequence)]
        return out


class Lane:
    """The data of one bit at the controller: the pattern delayed by its skew, or a fault."""

    def __init__(self, source, skew, dead=None, garbage=None):
        self.source = source
        self.skew = float(skew)
        self.dead = dead
        self.garbage = None
        if dead is not None and dead not in (0, 1):
            raise ValueError("a dead bit sits at 0 or 1")
        if garbage is not None:
            self.garbage = named_rng(garbage).integers(0, 2, GARBAGE_BITS).astype(np.int8)
        self.cache = OrderedDict()
        self.version = None

    @property
    def boundary(self):
        """Time of bit 0's leading boundary at the DRAM driver."""
        return self.skew

    def bits(self, n):
        n = np.asarray(n, dtype=np.int64)
        if self.dead is not None:
            return np.full(n.shape, self.dead, dtype=np.int8)
        if self.garbage is not None:
            return self.garbage[n % GARBAGE_BITS]
        return self.source.bits(n)

    def steady(self):
        if self.dead is not None:
            return -(1 << 62), np.array([self.dead], dtype=np.int8)
        if self.garbage is not None:
            return -(1 << 62), self.garbage
        return self.source.steady()

    # cached sums
    def _cached(self, key, make):
        if self.version != self.source.version:
            self.cache.clear()
            self.version = self.source.version
        if key in self.cache:
            self.cache.move_to_end(key)
            return self.cache[key]
        value = make()
        self.cache[key] = value
        while len(self.cache) > CACHE_ENTRIES:
            self.cache.popitem(last=False)
        return value

    def _chunk(self, number, nbits):
        """Bits from (number*TAIL_CHUNK - nbits) to past the chunk's end, as floats."""
        def make():
            first = number * TAIL_CHUNK
            return self.bits(np.arange(first - nbits, first + TAIL_CHUNK)).astype(float)
        return self._cached(("bits", nbits, number), make)

    def _tail(self, pulse, number, offset=0):
        def make():
            data = self._chunk(number, pulse.nbits)[1:]
            k0, k1 = pulse.tail_kernels(offset)
            return (fftconvolve(data, k0, "valid"), fftconvolve(data, k1, "valid"))
        return self._cached(("tail", id(pulse), offset, number), make)

    def tails(self, pulse, n, offset=0):
        """Tail sums (y0, y1) of bits n at instants 'offset' whole UI later."""
        n = np.asarray(n, dtype=np.int64)
        chunks = n // TAIL_CHUNK
        y0 = np.empty(n.shape)
        y1 = np.empty(n.shape)
        for number in np.unique(chunks):
            mask = chunks == number
            tail0, tail1 = self._tail(pulse, int(number), int(offset))
            local = n[mask] - int(number) * TAIL_CHUNK
            y0[mask] = tail0[local]
            y1[mask] = tail1[local]
        return y0, y1

    def gather(self, pulse, n):
        """Rows of head data d[n - j] in the order of pulse.head, and the tail sums at n."""
        n = np.asarray(n, dtype=np.int64)
        width = len(pulse.head)
        chunks = n // TAIL_CHUNK
        first_chunk, last_chunk = int(chunks.min()), int(chunks.max())
        data = np.empty((len(n), width))
        y0 = np.empty(len(n))
        y1 = np.empty(len(n))
        for number in range(first_chunk, last_chunk + 1):
            mask = slice(None) if first_chunk == last_chunk else chunks == number
            bits = self._chunk(number, pulse.nbits)
            tail0, tail1 = self._tail(pulse, number)
            local = n[mask] - number * TAIL_CHUNK
            view = np.lib.stride_tricks.sliding_window_view(bits, width)
            data[mask] = view[local + pulse.nbits - int(pulse.head[0])]
            y0[mask] = tail0[local]
            y1[mask] = tail1[local]
        return data, y0, y1

    def table(self, pulse):
        """(start, s) with s[r, k] the sum at k*dt into bit start + r, over one period.

        Made for short periods only: every place in the UI at once, so a
        change of phase code costs nothing.
        """
        def make():
            start, sequence = self.steady()
            size = len(sequence)
            grid = pulse.fine.reshape(pulse.nbits, pulse.oversample)
            ext = np.concatenate([grid, np.roll(grid[:, :1], -1, axis=0)], axis=1)
            rows = -(-pulse.nbits // size) * size
            padded = np.zeros((rows, pulse.oversample + 1))
            padded[:pulse.nbits] = ext
            folded = padded.reshape(-1, size, pulse.oversample + 1).sum(axis=0)
            spectrum = np.fft.rfft(sequence.astype(float))[:, None]
            return start, np.fft.irfft(spectrum * np.fft.rfft(folded, axis=0), size, axis=0)
        return self._cached(("table", id(pulse)), make)


def contribution(pulse, lane, t):
    """sum_k d[k] p(t - boundary_k) of one lane at the instants t."""
    t = np.asarray(t, dtype=float)
    position = (t - lane.boundary) / UI
    n = np.floor(position).astype(np.int64)
    w = position - n
    point = w * pulse.oversample
    index = np.minimum(point.astype(np.int64), pulse.oversample - 1)
    frac = point - index
    data, y0, y1 = lane.gather(pulse, n)
    head = (np.einsum("mj,mj->m", data, pulse.head_cols[index])
            + frac * np.einsum("mj,mj->m", data, pulse.head_steps[index]))
    return head + (1 - w) * y0 + w * y1


def contribution_near(pulse, lane, t, offsets):
    """contribution() at t + offsets, the instants t before jitter and offsets the jitter.

    Data that repeats within SHORT_PERIOD bits is summed once for every place
    in the UI and then looked up, so a phase code change costs nothing. Other
    data, and any instant whose window reaches back past the last restart of
    the pattern, is summed head and tail as contribution() does.
    """
    exact = np.asarray(t, dtype=float) + np.asarray(offsets, dtype=float)
    start, sequence = lane.steady()
    if len(sequence) <= SHORT_PERIOD:
        position = (exact - lane.boundary) / UI
        n = np.floor(position).astype(np.int64)
        if n.min() - (pulse.nbits - 1) >= start:
            first, table = lane.table(pulse)
            point = (position - n) * pulse.oversample
            index = np.minimum(point.astype(np.int64), pulse.oversample - 1)
            frac = point - index
            flat = ((n - first) % len(table)) * (pulse.oversample + 1) + index
            values = table.ravel()
            low = values[flat]
            return low + (values[flat + 1] - low) * frac
    return contribution(pulse, lane, exact)


def contribution_grid(pulse, lane, t, shifts):
    """contribution() at t[m] + shifts[g] as an (m, g) array, for instants whole UI apart."""
    t = np.asarray(t, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    position = (t[0] - lane.boundary) / UI
    n0 = int(np.floor(position))
    u = (position - n0) * UI
    steps = np.rint((t - t[0]) / UI).astype(np.int64)
    if np.max(np.abs(t - t[0] - steps * UI), initial=0.0) > 1e-15:
        raise ValueError("grid instants must lie whole UI apart")
    n = n0 + steps
    table = pulse.at(u + shifts[None, :] + pulse.head[:, None] * UI)
    data, _, _ = lane.gather(pulse, n)
    out = data @ table

    # tail of the same bits as the head, at the shifted instants
    place = u / UI + shifts / UI
    moved = np.floor(place).astype(np.int64)
    w = place - moved
    for step in np.unique(moved):
        columns = moved == step
        y0, y1 = lane.tails(pulse, n, step)
        out[:, columns] += y0[:, None] * (1 - w[columns]) + y1[:, None] * w[columns]
    return out


# ------------------------------------------------------------------------------
# Responses of a channel
# ------------------------------------------------------------------------------

class Board(NamedTuple):
    """Scales of the board and package impedance, the controller's termination and the DRAM driver."""
    strip: float = 1.0
    package: float = 1.0
    term: float = 1.0
    drive: float = 1.0


NOMINAL = Board()


@lru_cache(maxsize=8)
def _channel_transfer(name, term_r, pad_c, nbits, oversample, board=NOMINAL):
    p = load()
    channel = Channel(name, p, strip_scale=board.strip, pkg_scale=board.package,
                      drive_r=p["bench_drv_r"] * board.drive, term_r=p["bench_term_r"] * board.term,
                      victim_term_r=term_r * board.term, victim_pad_c=pad_c)
    n = nbits * oversample
    f = np.fft.rfftfreq(n, UI / oversample)
    band = f <= F_MAX
    through = np.zeros(len(f), dtype=complex)
    fext = np.zeros(len(f), dtype=complex)
    through[band], fext[band] = channel.transfer(f[band])
    through.flags.writeable = False
    fext.flags.writeable = False
    return f, through, fext


class Response:
    """Slicer-side responses of one channel top, before the preamp's gain and clip.

    x(t) = base + sum_k d[k] victim(t - t_k) + sum over neighbours of their
    data through xtalk, in volts at the pad as the normalised preamp filter
    passes them. The DRAM drives 0 to VDDQ with 20 ps edges through 40 ohm,
    and board scales that driver, both terminations and the line impedances.
    """

    def __init__(self, victim, xtalk, base, oversample=OVERSAMPLE):
        self.victim = PulseTable(victim, oversample)
        self.xtalk = PulseTable(xtalk, oversample)
        self.base = float(base)

    @classmethod
    def from_channel(cls, name, receiver, aperture, nbits=WINDOW_BITS, oversample=OVERSAMPLE, board=NOMINAL):
        p = receiver.p
        f, through, fext = _channel_transfer(name, float(p["term_r"]), float(p["pad_c"]), nbits,
                                             oversample, Board(*map(float, board)))
        edge = load()["bench_edge"]
        dt = UI / oversample
        data = UI * np.sinc(f * UI) * np.sinc(f * edge) * np.exp(-1j * np.pi * f * UI)
        shape = receiver.preamp(f)
        if aperture:
            shape = shape * receiver.aperture(f)
        n = nbits * oversample
        vddq = receiver.vddq
        victim = vddq * np.fft.irfft(data * through * shape / dt, n)
        xtalk = vddq * np.fft.irfft(data * fext * shape / dt, n)
        base = vddq * (1.0 - through[0].real)
        return cls(victim, xtalk, base, oversample)

    def pad_level(self, ones):
        """Settled x for a run of ones (1) or zeros (0)."""
        return self.base + (self.victim.dc if ones else 0.0)
