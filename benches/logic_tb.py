# ------------------------------------------------------------------------------
# logic_tb.py   cocotb cases of the byte logic on the model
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
import mixer_lines  # noqa: E402
from model.spice_params import read_params  # noqa: E402

BITS = 8
SLICERS = ("eh", "el", "oh", "ol")

# ------------------------------------------------------------------------------
# Time
# ------------------------------------------------------------------------------
# The word clock runs at 1142857 fs. Times handed to the front end are scaled
# so that word clock k starts at exactly k * 8 / 7 GHz, the I edge it is
# aligned to, and counted from the start of the case, because a front end
# asked for its first word late computes every word before it.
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


# ------------------------------------------------------------------------------
# Mixer lines
# ------------------------------------------------------------------------------
# The front end takes each mixer's phase code as the mixer reads it from the
# lines of the byte's phase_decode, so a word that is no code's stops the case.
LINE_WIDTH = 26
LINE_CODES = {int("".join(str(pins[name]) for name in mixer_lines.mixer_pins()), 2): code
              for code, pins in mixer_lines.read_table().items()}


def mixer_codes(value, bits=BITS):
    """Each bit's phase code from its 26 mixer lines, bit 0 in the low field."""
    try:
        word = int(value)
    except ValueError as exc:
        raise RuntimeError(f"mixer lines hold unknown levels: {value}") from exc
    codes = []
    for bit in range(bits):
        lines = (word >> LINE_WIDTH * bit) & ((1 << LINE_WIDTH) - 1)
        if lines not in LINE_CODES:
            raise RuntimeError(f"bit {bit}: mixer lines {lines:026b} are no phase code's")
        codes.append(LINE_CODES[lines])
    return codes


def signed8(value):
    return value - 256 if value >= 128 else value


def front_end_class():
    """The front end named by LOGIC_FRONTEND, module:Class; the model by default."""
    name = os.environ.get("LOGIC_FRONTEND", "model.frontend:FrontEnd")
    module_name, _, class_name = name.partition(":")
    module = importlib.import_module(module_name)
    return getattr(module, class_name or "FrontEnd")


def load_params():
    return read_params(os.environ.get("LOGIC_PARAMS", ROOT / "tests/cases/params_tt.param"),
                       corner=os.environ.get("LOGIC_CORNER", "tt"))


def logged_bytes(value):
    """Bytes of the players' serializer log, the newest of each bit first. The
    serializer word holds no reset, so the first load after power-up has
    unknown bits; such a byte is UNKNOWN_BYTE."""
    try:
        number = int(value)
    except ValueError:
        text = str(value)
        found = []
        for low in range(0, len(text), 8):
            piece = text[len(text) - low - 8:len(text) - low]
            found.append(int(piece, 2) if set(piece) <= {"0", "1"} else checks.UNKNOWN_BYTE)
        return found
    return [(number >> low) & 0xFF for low in range(0, len(value), 8)]


# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------
class Harness:
    """Once a word clock: hands the front end every change of the analog pins,
    the ZQ strobe, sync and the pattern, and queues each bit's next deser loads
    for the players of logic_top."""

    def __init__(self, dut, front, params):
        self.dut = dut
        self.front = front
        self.mixer_delay = params["rx_phase_0"]
        self.sync = (1 << BITS) - 1
        self.pins = [None] * BITS
        self.pattern15 = 0
        self.rx_times = 0
        self.rx_words = 0
        self.rx_written = [0] * BITS
        self.rx_horizon = [None] * BITS
        self.rx_restart = [0.0] * BITS
        self.tx_times = 0
        self.tx_written = [0] * BITS
        self.tx_edge = [None] * BITS
        self.tx_phase = [0] * BITS
        self.tx_unwrapped = [0] * BITS
        self.tx_source = None
        self.tx_sent = [[] for _ in range(BITS)]
        self.tx_seen = [0] * BITS
        self.cycle = 0
        self.origin = 0
        self.trace = None
        self.error = None

    def adopt_queues(self):
        """Takes over the players' queue counts left by the case before, since
        the players run on across cases."""
        dut = self.dut
        try:
            written = [int(dut.rx_written.value), int(dut.tx_written.value)]
            counts = int(dut.tx_count.value)
        except ValueError:
            written, counts = [0, 0], 0
            for name in ("rx_times", "rx_words", "rx_written", "tx_times", "tx_written"):
                getattr(dut, name).value = 0
        self.rx_written = [(written[0] >> 8 * bit) & 0xFF for bit in range(BITS)]
        self.tx_written = [(written[1] >> 8 * bit) & 0xFF for bit in range(BITS)]
        self.tx_seen = [(counts >> 16 * bit) & 0xFFFF for bit in range(BITS)]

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

    def _fs(self, seconds):
        return self.origin + round(seconds / TO_FRONT / 1e-15)

    def _queue_rx(self, bit, horizon):
        while self.rx_horizon[bit] is None or self.rx_horizon[bit] <= horizon:
            when, bits = self.front.next_word(bit)
            # loads from before the last sync fall, which held the divider
            if when <= self.rx_restart[bit]:
                continue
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
        seconds = (edge / 7e9 + self.mixer_delay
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
        now = (when - MONITOR_FS - self.origin) * 1e-15 * TO_FRONT
        self.cycle += 1

        # bytes the serializer loaded since the last wake-up
        if self.tx_source is not None:
            counts = int(dut.tx_count.value)
            log = logged_bytes(dut.tx_log.value)
            for bit in range(BITS):
                count = (counts >> 16 * bit) & 0xFFFF
                fresh = (count - self.tx_seen[bit]) % 65536
                self.tx_seen[bit] = count
                played = [e for e in self.tx_sent[bit] if e[2] is None][:fresh]
                for age, entry in enumerate(reversed(played)):
                    entry[2] = log[64 * bit + age]

        # sync holds each divider; its fall restarts it
        sync = int(dut.sync.value)
        if sync != self.sync:
            for bit in range(BITS):
                mask = 1 << bit
                if sync & mask and not self.sync & mask:
                    # loads still queued are dropped with the divider held
                    self.tx_sent[bit] = [e for e in self.tx_sent[bit] if e[2] is not None]
                if self.sync & mask and not sync & mask:
                    self.front.sync(now, bit)
                    self.rx_horizon[bit] = None
                    self.rx_restart[bit] = now
                    first = math.floor(now * 7e9 - self.mixer_delay * 7e9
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
        phase = mixer_codes(dut.rx_mix.value)
        vref = int(dut.vref.value)
        dacs = [int(dut.dac_eh.value), int(dut.dac_el.value),
                int(dut.dac_oh.value), int(dut.dac_ol.value)]
        modes = [int(dut.dfe_en.value), int(dut.cal.value),
                 int(dut.sel_force.value), int(dut.sel.value)]
        for bit in range(BITS):
            pins = (phase[bit], (vref >> 6 * bit) & 0x3F,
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

        # transmit phase, next loads and source words
        if self.tx_source is not None:
            tx_phase = mixer_codes(dut.tx_mix.value)
            for bit in range(BITS):
                code = tx_phase[bit]
                self.tx_unwrapped[bit] += (code - self.tx_phase[bit] + 128) % 256 - 128
                self.tx_phase[bit] = code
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
        self.harness = Harness(dut, self.front, self.params)
        self.results = checks.CaseResults(name)

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.reg_read.value = 0
        self.harness.adopt_queues()
        self.harness.origin = int(get_sim_time("fs")) // CLOCK_FS * CLOCK_FS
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
    # Every case starts its own clock, since cocotb ends a case's tasks with it.
    # It starts on the grid of whole periods, where the front end puts I.
    now = get_sim_time("fs")
    if now % CLOCK_FS:
        await Timer(CLOCK_FS - now % CLOCK_FS, "fs")
    cocotb.start_soon(Clock(dut.clk, CLOCK_FS, unit="fs", period_high=CLOCK_FS // 2).start())


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
async def trained_case(dut, name, channel, faults=(), starts=None, expected=None,
                       steps=ALL_STEPS, tap=None, left_out=(), before=None, keep=False,
                       zq_fails=False):
    """A whole training with the common checks; before() runs ahead of it."""
    await start_clock(dut)
    case = Case(dut, name, channel, faults)
    await case.start()
    tap, dfe = await case.configure(steps, tap)
    starts = starts or {}
    for bit, start in starts.items():
        await case.host.write(lane_address(bit, "rx"), start)
    if before is not None:
        await before(case)
    status = await case.train()
    codes = await case.codes()
    for bit, code in enumerate(codes):
        code["start"] = starts.get(bit, 0)
    zq = await case.host.read(ZQ)
    errors = await case.errors_after(checks.ERROR_WINDOWS)
    words = await case.same_words()
    best = [case.front.best(bit) for bit in range(BITS)]
    case.results.training(status, codes, zq, best, errors, words, dfe, faults=faults,
                          expected=expected, left_out=left_out, zq_fails=zq_fails)
    case.status, case.codes = status, codes
    if not keep:
        case.finish()
    return case


class TraceRecorder:
    """Checker window results against receive delay, for the training plot."""

    def __init__(self):
        self.phase = [0] * BITS
        self.delay = [0] * BITS
        self.rows = []

    def __call__(self, dut, phase):
        for bit in range(BITS):
            code = phase[bit]
            self.delay[bit] += (code - self.phase[bit] + 128) % 256 - 128
            self.phase[bit] = code
        done = int(dut.window_done.value)
        # read-phase windows only, while the sequencer is in that step
        if done and int(dut.phase_step.value):
            passed = int(dut.window_pass.value)
            for bit in range(BITS):
                if done >> bit & 1:
                    self.rows.append([bit, self.delay[bit], passed >> bit & 1])

    def save(self, case, channel):
        folder = os.environ.get("LOGIC_TRACE")
        if folder:
            Path(folder, f"trace_{channel}.json").write_text(json.dumps(
                {"case": case, "columns": ["bit", "delay", "pass"], "rows": self.rows}))


def reference_centres(channel, params, faults=()):
    """Eye centres of a front end, to place shifted eyes."""
    front = front_end_class()(params, channel, board_seed="board", noise_seed="noise",
                              faults=tuple(faults))
    return [front.best(bit)["phase"] for bit in range(BITS)]


def nearest_on_eye(centre, target):
    """The delay a whole number of UI from an eye centre that lies nearest target."""
    return target + (centre - target + 64) % 128 - 64


def late_for(centre, target):
    """late_bit amount in UI that moves an eye centre to target, mod one UI."""
    return ((target - centre) % 128) / 128


# ------------------------------------------------------------------------------
# Normal training
# ------------------------------------------------------------------------------
async def traced_case(dut, name, channel):
    async def record(case):
        case.harness.trace = TraceRecorder()
    case = await trained_case(dut, name, channel, before=record, keep=True)
    case.harness.trace.save(name, channel)
    case.finish()


@cocotb.test()
async def normal_long(dut):
    await traced_case(dut, "normal long channel, DFE on", "long")


@cocotb.test()
async def normal_short(dut):
    await traced_case(dut, "normal short channel, DFE off", "short")


# ------------------------------------------------------------------------------
# Skews, eye windows across the 8-bit wrap, position-7 carry (R2)
# ------------------------------------------------------------------------------
@cocotb.test()
async def skews(dut):
    ui = 1 / 14e9
    lates = [0, 0, 1 + 20e-12 / ui, 1 + 20e-12 / ui, 2, 2, 150e-12 / ui, 150e-12 / ui]
    faults = [("late_bit", bit, late) for bit, late in enumerate(lates)]
    await trained_case(dut, "skews 0, 1 UI + 20 ps, 2 UI and 150 ps", "long", faults)


@cocotb.test()
async def wrapped_windows(dut):
    # centres at phase codes 0, 2, 127, 128 and 254, each reached across the
    # 8-bit wrap from a start half a UI below, so the loaded delay carries
    params = load_params()
    centres = reference_centres("long", params)
    targets = {0: 256, 1: 258, 2: 383, 3: 384, 4: 510}
    faults = [("late_bit", bit, late_for(centres[bit], target))
              for bit, target in targets.items()]
    starts = {bit: target - 64 for bit, target in targets.items()}

    # A late bit moves the eye by a time, which the mixer's INL turns into a
    # few codes more or less, so each bit is held to its shifted eye's own centre.
    shifted = reference_centres("long", params, faults)
    expected = {bit: nearest_on_eye(shifted[bit], target) for bit, target in targets.items()}
    await trained_case(dut, "eye windows centred at codes 0, 2, 127, 128 and 254", "long",
                       faults, starts=starts, expected=expected)


@cocotb.test()
async def position_carry(dut):
    # every bit starts in position 7 or just past it, so the sweep carries
    # into levelization
    params = load_params()
    centres = reference_centres("long", params)
    expected = {}
    for bit, centre in enumerate(centres):
        target = 2048 + (centre - 2048) % 128
        expected[bit] = target if target < 2048 + 64 else target - 128
    starts = {bit: target - 64 for bit, target in expected.items()}
    await trained_case(dut, "position-7 carry into levelization", "long",
                       starts=starts, expected=expected)


# ------------------------------------------------------------------------------
# Bits that can never pass (R11)
# ------------------------------------------------------------------------------
@cocotb.test()
async def stuck_and_garbage(dut):
    faults = [("dead_bit", 2, 0), ("dead_bit", 5, 1), ("garbage_bit", 6)]
    await trained_case(dut, "bit stuck at 0, bit stuck at 1, bit with non-PRBS data",
                       "long", faults)


# ------------------------------------------------------------------------------
# ZQ that can't calibrate (R18)
# ------------------------------------------------------------------------------
async def zq_case(dut, name, fault, whole=False):
    await start_clock(dut)
    if whole:
        case = await trained_case(dut, name, "long", (fault,), keep=True, zq_fails=True)
        status, zq = case.status, await case.host.read(ZQ)
    else:
        case = Case(dut, name, "long", (fault,))
        await case.start()
        await case.configure(STEP_ZQ)
        status = await case.train()
        zq = await case.host.read(ZQ)
    case.results.zq_failure(status, zq)
    case.finish()


@cocotb.test()
async def zq_open(dut):
    await zq_case(dut, "ZQ resistor open, whole training", ("zq_open",), whole=True)


@cocotb.test()
async def zq_short(dut):
    await zq_case(dut, "ZQ pin shorted to VDDQ", ("zq_short",))


@cocotb.test()
async def zq_stuck_high(dut):
    await zq_case(dut, "ZQ comparator stuck high", ("zq_stuck", 1))


@cocotb.test()
async def zq_stuck_low(dut):
    await zq_case(dut, "ZQ comparator stuck low", ("zq_stuck", 0))


# ------------------------------------------------------------------------------
# Trim plus tap beyond the DAC's range (R3)
# ------------------------------------------------------------------------------
TAP_BEYOND = 125

@cocotb.test()
async def tap_saturation(dut):
    await start_clock(dut)
    case = Case(dut, "trim plus tap beyond the DAC range", "long")
    await case.start()
    await case.configure(STEP_TRIM, tap=TAP_BEYOND, dfe=True)
    status = await case.train()
    codes = await case.codes()
    await FallingEdge(dut.clk)
    pins = {name: int(getattr(dut, f"dac_{name}").value) for name in SLICERS}
    dac = [{name: signed8((pins[name] >> 8 * bit) & 0xFF) for name in SLICERS}
           for bit in range(BITS)]
    case.results.saturation(status, codes, dac, TAP_BEYOND)
    case.finish()


# ------------------------------------------------------------------------------
# One bit a whole word late (R29)
# ------------------------------------------------------------------------------
@cocotb.test()
async def word_late(dut):
    await trained_case(dut, "one bit 16 UI late", "long", [("late_bit", 3, 16)],
                       left_out=(3,))


# ------------------------------------------------------------------------------
# Sync reissued after a phase change (R8 revised)
# ------------------------------------------------------------------------------
@cocotb.test()
async def resync(dut):
    case = await trained_case(dut, "normal short channel before a resync", "short", keep=True)
    host = case.host
    before = [code["rx"] for code in case.codes]
    await host.write(lane_address(4, "rx"), before[4] + 128)
    await Timer(40 * CLOCK_FS, "fs")
    await host.write(CTRL, (await host.read(CTRL)) | 2)
    status = None
    for _ in range(200):
        await Timer(64 * CLOCK_FS, "fs")
        case.raise_harness_error()
        value = await host.read(STATUS)
        if value & 2 and not value & 1:
            status = value
            break
    after = [await host.lane(bit, "rx") for bit in range(BITS)]
    flags = [await host.lane(bit, "flags") for bit in range(BITS)]
    errors = await case.errors_after(checks.ERROR_WINDOWS)
    words = await case.same_words()
    results = checks.CaseResults("sync reissued after a phase change")
    best = [case.front.best(bit) for bit in range(BITS)]
    results.resync(status, before, after, flags, errors, words, moved=4, best=best)
    checks.record(results)
    case.finish()


# ------------------------------------------------------------------------------
# VREF sweep that reaches a range end still passing (R23)
# ------------------------------------------------------------------------------
@cocotb.test()
async def vref_range_end(dut):
    limit = 30

    async def narrow(case):
        await case.host.write(VREF_LIMITS, limit << 8)

    await start_clock(dut)
    case = Case(dut, "VREF sweep ends at the range limit", "short")
    await case.start()
    await case.configure(ALL_STEPS & ~STEP_ZQ)
    await narrow(case)
    status = await case.train()
    codes = await case.codes()
    ranges = [await case.host.lane(bit, "vref_range") for bit in range(BITS)]
    errors = await case.errors_after(checks.ERROR_WINDOWS)
    case.results.vref_end(status, codes, ranges, errors, limit)
    case.finish()


# ------------------------------------------------------------------------------
# Noisy walls over many seeds (R24), a listed rate that gates nothing
# ------------------------------------------------------------------------------
WALL_RUNS = 13
WALL_LIMIT = 4
REFERENCE_WINDOWS = 24


class Scanner:
    """Pass fraction of checker windows against phase code, straight from the
    front end, stepping the phase a code at a time as the logic does."""

    def __init__(self, front, bit, pins):
        self.front, self.bit, self.pins = front, bit, pins
        self.code = None
        self.time = 0.0

    def move(self, code):
        while self.code != code:
            step = code if self.code is None else self.code + max(-16, min(16, code - self.code))
            self.code = step
            self.front.apply(self.time, self.bit, phase=step % 256, **self.pins)
            self.time, _ = self.front.next_word(self.bit)

    def fraction(self, code, windows=REFERENCE_WINDOWS):
        self.move(code)
        passed = 0
        for _ in range(windows):
            bits = []
            for _ in range(17):
                self.time, word = self.front.next_word(self.bit)
                bits += list(word)
            passed += checks.window_passes(bits[-134:])
        return passed / windows

    def walls(self, centre):
        code = centre
        while self.fraction(code) >= 0.5 and code > centre - 128:
            code -= 1
        fail_to_pass = code + 1
        code = centre
        while self.fraction(code) >= 0.5 and code < centre + 128:
            code += 1
        return fail_to_pass, code


@cocotb.test()
async def noisy_walls(dut):
    params = load_params()
    reference = front_end_class()(params, "long", board_seed="board", noise_seed="reference")
    tap = reference.tap_code()
    best = [reference.best(bit) for bit in range(BITS)]
    walls, pins = [], []
    for bit in range(BITS):
        trims = best[bit]["trims"]
        pin = {"vref": best[bit]["vref"], "dfe_en": 1, "cal": 0, "sel_force": 0, "sel": 0,
               "dac": {"eh": trims["eh"] + tap, "el": trims["el"] - tap,
                       "oh": trims["oh"] + tap, "ol": trims["ol"] - tap}}
        reference.sync(0.0, bit)
        walls.append(Scanner(reference, bit, pin).walls(best[bit]["phase"] % 128 + 128))
        pins.append(pin)

    found, ideal = [], []
    for run in range(WALL_RUNS):
        await start_clock(dut)
        case = Case(dut, f"noisy walls {run}", "long", noise_seed=f"walls {run}")
        await case.start()
        await case.configure(STEP_PHASE, tap=tap, dfe=True)
        for bit in range(BITS):
            for name in SLICERS:
                await case.host.write(lane_address(bit, name), best[bit]["trims"][name] & 0xFF)
            await case.host.write(lane_address(bit, "vref"), best[bit]["vref"])
            await case.host.write(lane_address(bit, "rx"), walls[bit][0] - 20)
        status = await case.train()
        for bit in range(BITS):
            flags = await case.host.lane(bit, "flags")
            good = status is not None and flags & 0xFF == 0
            found += [await case.host.lane(bit, "ftp") if good else None,
                      await case.host.lane(bit, "ptf") if good else None]
            ideal += list(walls[bit])
        case.task.cancel()

    misses, count = checks.wall_misses(found, ideal, WALL_LIMIT)
    spread = [abs(f - i) for f, i in zip(found, ideal) if f is not None]
    results = checks.CaseResults("noisy walls")
    results.figures = {"wall_miss_rate": misses / count, "walls_checked": count,
                       "wall_worst_codes": max(spread) if spread else -1}
    results.check("noisy-wall runs completed", count == 2 * BITS * WALL_RUNS, f"{count} walls")
    checks.record(results)


# ------------------------------------------------------------------------------
# Transmit 2:1 stage: a continuous stream while the delay sweeps
# ------------------------------------------------------------------------------
@cocotb.test()
async def transmit_sweep(dut):
    from model.prbs import prbs

    await start_clock(dut)
    case = Case(dut, "transmit stream continuous over a delay sweep", "long")
    await case.start()
    stream = prbs(15, 16 * 4000)

    def source(cycle):
        word = 0
        for index in range(16):
            word |= stream[(16 * cycle + index) % len(stream)] << index
        return sum(word << 16 * bit for bit in range(BITS))

    case.harness.tx_source = source
    await case.host.write(TX_SOURCE, 0)
    await case.host.write(CTRL, 0)
    await case.host.write(CTRL, 2)
    await Timer(200 * CLOCK_FS, "fs")
    marks = [len(case.harness.tx_sent[bit]) for bit in range(BITS)]
    for bit in range(BITS):
        await case.host.write(lane_address(bit, "tx"), 400 + 300 * bit)
    await Timer(900 * CLOCK_FS, "fs")
    case.raise_harness_error()
    sent = [[entry[2] for entry in case.harness.tx_sent[bit][marks[bit]:] if entry[2] is not None]
            for bit in range(BITS)]
    case.results.transmit(sent, stream)
    case.finish()
