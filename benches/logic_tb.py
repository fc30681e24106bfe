# ------------------------------------------------------------------------------
# logic_tb.py   cocotb cases of the byte logic on the model front end
# ------------------------------------------------------------------------------
import importlib
import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic_checks as checks  # noqa: E402
from model.spice_params import read_params  # noqa: E402

BITS = 8
SLICERS = ("eh", "el", "oh", "ol")

# ------------------------------------------------------------------------------
# Time
# ------------------------------------------------------------------------------
# The word clock runs at 1142857 fs. Times handed to the front end are scaled
# so that word clock k starts at exactly k * 8 / 7 GHz, the I edge it is
# aligned to.
CLOCK_FS = 1142857
TO_FRONT = (8 / 7e9) / (CLOCK_FS * 1e-15)
MONITOR_FS = 1000

# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------
CTRL, STATUS, DFE, ZQ, ZQ_RESULT = 0x00, 0x01, 0x02, 0x03, 0x04
SETTLE, VREF_CTRL, VREF_LIMITS, TRIM_WORDS = 0x05, 0x06, 0x07, 0x08
TX_SOURCE = 0x10
STEP_ZQ, STEP_TRIM, STEP_PHASE, STEP_VREF, STEP_ALIGN = 1, 2, 4, 8, 16
ALL_STEPS = 0x1F
LANE = {"rx": 0x0, "tx": 0x1, "vref": 0x2, "eh": 0x3, "el": 0x4, "oh": 0x5, "ol": 0x6,
        "residue": 0x7, "flags": 0x8, "errors": 0x9, "ftp": 0xA, "ptf": 0xB,
        "vref_range": 0xC, "rx_now": 0xD, "lag": 0xE}


def lane_address(bit, name):
    return 0x20 + 0x10 * bit + LANE[name]


def signed8(value):
    return value - 256 if value >= 128 else value


def front_end_class():
    """The front end named by LOGIC_FRONTEND, module:Class; the model by default."""
    name = os.environ.get("LOGIC_FRONTEND", "model.frontend:FrontEnd")
    module_name, _, class_name = name.partition(":")
    module = importlib.import_module(module_name)
    return getattr(module, class_name or "FrontEnd")


def load_params():
    return read_params(os.environ.get("LOGIC_PARAMS", ROOT / "tests/cases/nominal_tt.param"),
                       corner=os.environ.get("LOGIC_CORNER", "tt"))


# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------
class Harness:
    """Once a word clock: hands the front end every change of the analog pins,
    the ZQ strobe, sync and the pattern, and queues each bit's next deser loads
    for the players of logic_top."""

    def __init__(self, dut, front):
        self.dut = dut
        self.front = front
        self.sync = (1 << BITS) - 1
        self.pins = [None] * BITS
        self.pattern15 = 0
        self.rx_times = 0
        self.rx_words = 0
        self.rx_written = [0] * BITS
        self.rx_horizon = [None] * BITS
        self.tx_times = 0
        self.tx_written = [0] * BITS
        self.tx_edge = [None] * BITS
        self.tx_phase = [0] * BITS
        self.tx_unwrapped = [0] * BITS
        self.tx_source = None
        self.tx_sent = [[] for _ in range(BITS)]
        self.tx_seen = [0] * BITS
        self.cycle = 0
        self.trace = None
        self.error = None

    async def run(self):
        try:
            when = (get_sim_time("fs") // CLOCK_FS + 1) * CLOCK_FS + MONITOR_FS
            while True:
                await Timer(when - get_sim_time("fs"), "fs")
                self._monitor(when)
                when += CLOCK_FS
        except Exception as exc:  # reported by the case that waits on the harness
            self.error = exc
            raise

    @staticmethod
    def _fs(seconds):
        return round(seconds / TO_FRONT / 1e-15)

    def _queue_rx(self, bit, horizon):
        while self.rx_horizon[bit] is None or self.rx_horizon[bit] <= horizon:
            when, bits = self.front.next_word(bit)
            word = 0
            for index, value in enumerate(bits):
                word |= (int(value) & 1) << index
            slot = 8 * bit + self.rx_written[bit] % 8
            stamp = self._fs(when)
            self.rx_times = (self.rx_times & ~((2**64 - 1) << 64 * slot)) | (stamp << 64 * slot)
            self.rx_words = (self.rx_words & ~(0xFF << 8 * slot)) | (word << 8 * slot)
            self.rx_written[bit] = (self.rx_written[bit] + 1) % 256
            self.rx_horizon[bit] = stamp

    # transmit ck_div by the deser's start rule, from the transmit phase
    def _tx_time(self, bit, edge):
        seconds = (edge / 7e9 + self.front.params["rx_phase_0"]
                   + self.tx_unwrapped[bit] / (7e9 * 256))
        return self._fs(seconds)

    def _queue_tx(self, bit, horizon):
        while True:
            stamp = self._tx_time(bit, self.tx_edge[bit])
            if stamp > horizon + CLOCK_FS:
                return
            slot = 8 * bit + self.tx_written[bit] % 8
            self.tx_times = (self.tx_times & ~((2**64 - 1) << 64 * slot)) | (stamp << 64 * slot)
            self.tx_written[bit] = (self.tx_written[bit] + 1) % 256
            self.tx_sent[bit].append([stamp, self.tx_unwrapped[bit], None])
            self.tx_edge[bit] += 4

    def _monitor(self, when):
        dut = self.dut
        now = (when - MONITOR_FS) * 1e-15 * TO_FRONT
        self.cycle += 1

        # sync holds each divider; its fall restarts it
        sync = int(dut.sync.value)
        if sync != self.sync:
            for bit in range(BITS):
                mask = 1 << bit
                if self.sync & mask and not sync & mask:
                    self.front.sync(now, bit)
                    self.rx_horizon[bit] = None
                    first = math.floor(now * 7e9 - self.front.params["rx_phase_0"] * 7e9
                                       - self.tx_unwrapped[bit] / 256) + 2
                    self.tx_edge[bit] = first
            dut.hold.value = sync
            self.sync = sync

        # pattern asked of the DRAM
        pattern15 = int(dut.pattern15.value)
        if pattern15 != self.pattern15:
            self.front.set_pattern(15 if pattern15 else 7)
            self.pattern15 = pattern15

        # ZQ comparator
        if int(dut.zq_strobe.value):
            dut.zq_q.value = int(self.front.zq_decision(now, int(dut.zq_code.value),
                                                        int(dut.zq_swap.value)))

        # analog pins of every bit
        phase = int(dut.rx_phase.value)
        vref = int(dut.vref.value)
        dacs = [int(dut.dac_eh.value), int(dut.dac_el.value),
                int(dut.dac_oh.value), int(dut.dac_ol.value)]
        modes = [int(dut.dfe_en.value), int(dut.cal.value),
                 int(dut.sel_force.value), int(dut.sel.value)]
        for bit in range(BITS):
            pins = ((phase >> 8 * bit) & 0xFF, (vref >> 6 * bit) & 0x3F,
                    tuple(signed8((d >> 8 * bit) & 0xFF) for d in dacs),
                    tuple((m >> bit) & 1 for m in modes))
            if pins != self.pins[bit]:
                self.pins[bit] = pins
                self.front.apply(now, bit, phase=pins[0], vref=pins[1],
                                 dac=dict(zip(SLICERS, pins[2])), dfe_en=pins[3][0],
                                 cal=pins[3][1], sel_force=pins[3][2], sel=pins[3][3])

        # deser loads up to the next wake-up
        for bit in range(BITS):
            if not sync >> bit & 1:
                self._queue_rx(bit, when + CLOCK_FS)
        dut.rx_times.value = self.rx_times
        dut.rx_words.value = self.rx_words
        dut.rx_written.value = sum(n << 8 * b for b, n in enumerate(self.rx_written))

        # transmit side
        if self.tx_source is not None:
            tx_phase = int(dut.tx_phase.value)
            counts = int(dut.tx_count.value)
            log = int(dut.tx_log.value)
            for bit in range(BITS):
                code = (tx_phase >> 8 * bit) & 0xFF
                self.tx_unwrapped[bit] += (code - self.tx_phase[bit] + 128) % 256 - 128
                self.tx_phase[bit] = code
                count = (counts >> 16 * bit) & 0xFFFF
                fresh = (count - self.tx_seen[bit]) % 65536
                self.tx_seen[bit] = count
                played = [e for e in self.tx_sent[bit] if e[2] is None][:fresh]
                for age, entry in enumerate(reversed(played)):
                    entry[2] = (log >> 512 * bit + 8 * age) & 0xFF
                if not sync >> bit & 1 and self.tx_edge[bit] is not None:
                    self._queue_tx(bit, when)
            dut.tx_times.value = self.tx_times
            dut.tx_written.value = sum(n << 8 * b for b, n in enumerate(self.tx_written))
            dut.tx_data.value = self.tx_source(self.cycle)

        if self.trace is not None:
            self.trace(dut, phase)


# ------------------------------------------------------------------------------
# Host port
# ------------------------------------------------------------------------------
class Host:
    def __init__(self, dut):
        self.dut = dut

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data & 0xFFFF
        dut.reg_write.value = 1
        await FallingEdge(dut.clk)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        dut.reg_read.value = 1
        await FallingEdge(dut.clk)
        dut.reg_read.value = 0
        await FallingEdge(dut.clk)
        return int(dut.reg_rdata.value)

    async def lane(self, bit, name):
        return await self.read(lane_address(bit, name))


# ------------------------------------------------------------------------------
# Case runner
# ------------------------------------------------------------------------------
class Case:
    """One case: a reset, a front end, the harness and its checks."""

    def __init__(self, dut, name, channel="long", faults=(), noise_seed="noise",
                 jitter_rms=0.5e-12):
        self.dut = dut
        self.name = name
        self.params = load_params()
        self.front = front_end_class()(self.params, channel, board_seed="board",
                                       noise_seed=noise_seed, jitter_rms=jitter_rms,
                                       faults=tuple(faults))
        self.host = Host(dut)
        self.harness = Harness(dut, self.front)
        self.results = checks.CaseResults(name)

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.reg_read.value = 0
        dut.rx_times.value = 0
        dut.rx_words.value = 0
        dut.rx_written.value = 0
        dut.tx_times.value = 0
        dut.tx_written.value = 0
        dut.hold.value = (1 << BITS) - 1
        dut.tx_data.value = 0
        dut.zq_q.value = 0
        for _ in range(4):
            await RisingEdge(dut.clk)
        dut.rst_n.value = 1
        self.task = cocotb.start_soon(self.harness.run())
        for _ in range(8):
            await RisingEdge(dut.clk)

    async def configure(self, steps=ALL_STEPS, tap=None, dfe=None):
        host, front = self.host, self.front
        dfe = front.dfe_on() if dfe is None else dfe
        tap = (front.tap_code() if dfe else 0) if tap is None else tap
        await host.write(DFE, (tap & 0xFF) | (int(dfe) << 8) | (1 << 9))
        dwell = max(1, math.ceil(5 * self.params["vref_tau"] / (8 / 7e9)))
        step = round(self.params["pre_gain_3"] * (self.params["vref_1"] - self.params["vref_0"])
                     / self.params["dac_lsb"])
        await host.write(VREF_CTRL, (dwell & 0xFF) | (step & 0xFF) << 8)
        await host.write(CTRL, steps << 8)
        return tap, dfe

    async def train(self, limit_words=60000):
        host = self.host
        await host.write(CTRL, (await host.read(CTRL)) | 1)
        for _ in range(limit_words // 64):
            await Timer(64 * CLOCK_FS, "fs")
            self.raise_harness_error()
            status = await host.read(STATUS)
            if status & 2 and not status & 1:
                return status
        return None

    def raise_harness_error(self):
        if self.harness.error is not None:
            raise RuntimeError(f"harness stopped: {self.harness.error!r}")

    async def codes(self):
        host = self.host
        codes = []
        for bit in range(BITS):
            codes.append({
                "rx": await host.lane(bit, "rx"),
                "vref": await host.lane(bit, "vref"),
                "trims": {s: signed8(await host.lane(bit, s)) for s in SLICERS},
                "residue": signed8(await host.lane(bit, "residue")),
                "flags": await host.lane(bit, "flags"),
                "ftp": await host.lane(bit, "ftp"),
                "ptf": await host.lane(bit, "ptf"),
            })
        return codes

    async def errors_after(self, windows):
        host = self.host
        await host.write(CTRL, (await host.read(CTRL)) | 4)
        await Timer(8 * windows * CLOCK_FS, "fs")
        self.raise_harness_error()
        return [await host.lane(bit, "errors") for bit in range(BITS)]

    async def same_words(self, cycles=32):
        """rx_data of every bit on each of some word clocks."""
        words = []
        for _ in range(cycles):
            await FallingEdge(self.dut.clk)
            value = int(self.dut.rx_data.value)
            words.append([(value >> 16 * bit) & 0xFFFF for bit in range(BITS)])
        return words

    def finish(self):
        self.task.cancel()
        checks.record(self.results)


async def start_clock(dut):
    # every case starts its own clock, since cocotb ends a case's tasks with it
    cocotb.start_soon(Clock(dut.clk, CLOCK_FS, unit="fs", period_high=CLOCK_FS // 2).start())


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
async def trained_case(dut, name, channel, faults=(), starts=None, expected=None,
                       steps=ALL_STEPS, tap=None):
    await start_clock(dut)
    case = Case(dut, name, channel, faults)
    await case.start()
    tap, dfe = await case.configure(steps, tap)
    if starts:
        for bit, start in starts.items():
            await case.host.write(lane_address(bit, "rx"), start)
    status = await case.train()
    codes = await case.codes()
    zq = await case.host.read(ZQ)
    errors = await case.errors_after(checks.ERROR_WINDOWS)
    words = await case.same_words()
    best = [case.front.best(bit) for bit in range(BITS)]
    case.results.training(status, codes, zq, best, errors, words, dfe,
                          faults=faults, expected=expected)
    case.finish()
    return case, codes


@cocotb.test()
async def normal_long(dut):
    await trained_case(dut, "normal long channel, DFE on", "long")


@cocotb.test()
async def normal_short(dut):
    await trained_case(dut, "normal short channel, DFE off", "short")


@cocotb.test()
async def debug_vref(dut):
    await start_clock(dut)
    case = Case(dut, "debug", "long")
    await case.start()
    await case.configure(int(os.environ.get("DEBUG_STEPS", "12")))
    lane = dut.dut.lane[0].bit_logic
    log = []
    last = [None]
    def trace(dut, phase):
        now = (int(lane.engine.state.value), int(lane.engine.vref_mode.value), int(lane.vref.value), int(lane.engine.flags.value), int(lane.cmd.value), int(lane.go.value))
        if now != last[0] and case.harness.cycle > 4600:
            print("S", case.harness.cycle, now)
            last[0] = now
        if int(lane.win_done.value):
            log.append((case.harness.cycle, phase & 0xFF, int(lane.win_pass.value), int(lane.engine.state.value), int(lane.vref.value), int(lane.check_aligned.value), int(dut.sync.value), int(dut.dac_eh.value) & 255, int(dut.dac_el.value) & 255))
    case.harness.trace = trace
    await case.train()
    for entry in log[:40]:
        print(entry)
    for bit in range(BITS):
        print("FLAGS", bit, hex(await case.host.lane(bit, "flags")), await case.host.lane(bit, "rx"), await case.host.lane(bit, "ftp"), await case.host.lane(bit, "ptf"))
    case.finish()


@cocotb.test()
async def debug_raw(dut):
    await start_clock(dut)
    case = Case(dut, "debug", "short")
    await case.start()
    await case.configure(4)
    lane = dut.dut.lane[0].bit_logic
    rows = []
    def trace(dut, phase):
        rows.append((case.harness.cycle, phase & 0xFF, int(lane.raw.value), int(lane.receive.pair.value), int(lane.receive.captured.value)))
    case.harness.trace = trace
    edges = []
    async def watch():
        while True:
            await RisingEdge(dut.player[0].rx_player.ck_div)
            edges.append((get_sim_time("fs"), int(dut.dut.rx_ck_div.value)))
    cocotb.start_soon(watch())
    queued = []
    original = case.harness._queue_rx
    stamps = []
    front_next = case.front.next_word
    def spy_word(bit):
        result = front_next(bit)
        if bit == 0:
            stamps.append((round(result[0] / TO_FRONT / 1e-15), case.harness.cycle, case.front.bits[0].unwrapped, case.front.bits[0].extra_edges))
        return result
    case.front.next_word = spy_word
    def spy(bit, horizon):
        before = case.harness.rx_written[bit]
        original(bit, horizon)
        if bit == 0:
            queued.append((horizon, before, case.harness.rx_written[bit], case.harness.rx_horizon[0]))
    case.harness._queue_rx = spy
    await Timer(300 * CLOCK_FS, "fs")
    await case.host.write(CTRL, 4 << 8 | 1)
    await Timer(2000 * CLOCK_FS, "fs")
    for r in rows:
        if 55 <= r[1] <= 62 and r[1] != rows[rows.index(r) - 1][1]:
            print("X", r[0], r[1], hex(r[2]), hex(r[3]), hex(r[4]))
    for q in queued[-5:]:
        print("Q", q)
    for a, b in zip(stamps, stamps[1:]):
        if abs(b[0] - a[0] - 571428) > 20000:
            print("D", a, b, b[0] - a[0])
    for r in rows[-12:]:
        print("W", r[0], r[1], hex(r[2]), hex(r[3]), hex(r[4]))
    print("E", [(t, v & 1) for t, v in edges[-30:]])
    return
    bits = []
    last = None
    for cycle, phase, raw, pair, cap in rows:
        stream = [(raw >> i) & 1 for i in range(16)]
        bits += stream
        errors = sum(bits[n] != (bits[n - 7] ^ bits[n - 6]) for n in range(len(bits) - 16, len(bits)) if n >= 7)
        if phase != last or errors:
            print("R", cycle, phase, hex(raw), errors)
        last = phase
    case.finish()
