# ------------------------------------------------------------------------------
# rx_deck.py   receive and transmit slice decks for the benches
# ------------------------------------------------------------------------------
"""Mismatch: every mm_* (receive) and mt_* (transmit mixer) parameter is drawn
with 10 mV sigma from numpy's default_rng, seeded by a SHA-256 hash of
"seed/instance"; a positive value lowers the threshold of the device that
carries it. The seed is DQ_SEED from the environment, "lane" when unset, and
the data seeds follow from it.
"""

import hashlib
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spice
from mixer_decks import FILTER_NODES, PIN_NAMES, mixer_pins
from model.prbs import named_prbs
from spice import ROOT, SimulationError, emit
from stimulus import AGGRESSOR_ORDER, pwl

# ------------------------------------------------------------------------------
# Lane settings
# ------------------------------------------------------------------------------
RATE         = 14e9
UI           = 1 / RATE
PERIOD       = 2 * UI
I_RISE       = 50e-12           # I rises through mid-rail, then every PERIOD
EDGE         = 20e-12
BITS         = 304            # 38 words, about 280 compared after the deser starts
DATA_START   = 0.3e-9           # first bit of the DRAM driver
SYNC_FALL    = 1.8e-9           # deser released once the long channel has delivered
SYNC_FALL_TX = 0.4e-9           # serializer released
STEP         = "1p"             # output grid of linearize
MAX_STEP     = "1.5p"           # lane cost note, section 8
SIGMA        = 10e-3
PIN_EDGE     = 10e-12

SEED            = os.environ.get("DQ_SEED", "lane")
VICTIM_SEED     = f"{SEED}-victim"
WRITE_SEED      = f"{SEED}-write"
AGGRESSOR_SEEDS = (f"{SEED}-aggressor-1", f"{SEED}-aggressor-2")

MISMATCH = {
    "pre": ("in", "out", "tail"),
    **{s: ("in", "th", "latch", "latchp") for s in ("eh", "el", "oh", "ol")},
    "mix": ("a", "b", "conv_p", "conv_n", "load_p", "load_n", "ota", "mirror"),
}
SLICER_NODES = {"eh": "xrx.even_hi", "el": "xrx.even_lo", "oh": "xrx.odd_hi", "ol": "xrx.odd_lo"}
DCC_NODES = FILTER_NODES
DCC_PATH = "xrx.xmix.xdcc."


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------


def draw_mismatch(seed=SEED, prefix="mm", sigma=SIGMA):
    values = {}
    for instance, params in MISMATCH.items():
        if prefix == "mt" and instance != "mix":
            continue
        key = int.from_bytes(hashlib.sha256(f"{seed}/{instance}".encode()).digest()[:8], "little")
        draws = np.random.default_rng(key).normal(0.0, sigma, len(params))
        for param, value in zip(params, draws):
            values[f"{prefix}_{instance}_{param}"] = float(value)
    return values


def dac_bits(code):
    """Two's-complement pins of an 8-bit DAC code, most significant first."""
    if not -128 <= code <= 127:
        raise ValueError(f"DAC code {code} out of range")
    word = code & 0xFF
    return [(word >> bit) & 1 for bit in range(7, -1, -1)]


def saturate(code):
    return max(-128, min(127, int(code)))


def zero_codes():
    return {n: 0 for n in ("eh", "el", "oh", "ol")}


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------


def pin_sources(prefix, nodes, levels):
    """One DC source a pin, vdd for a 1 and 0 for a 0, in the order of nodes.

    levels must be a sequence of 0 and 1 as long as nodes. A dict is refused,
    because zipping one yields its keys and ties every pin high.
    """
    if isinstance(levels, dict) or not isinstance(levels, (list, tuple)):
        raise ValueError(f"pin levels must be a list or tuple, not {type(levels).__name__}")
    if len(levels) != len(nodes):
        raise ValueError(f"{len(levels)} levels for {len(nodes)} pins")
    if any(v not in (0, 1) or isinstance(v, bool) for v in levels):
        raise ValueError("pin levels must be 0 or 1")
    return "\n".join(f"V{prefix}{n} {n} 0 {{{'vdd' if v else '0'}}}" for n, v in zip(nodes, levels))


RX_MIXER_PINS = ["rq1", "rq0"] + [f"r{name}" for name in PIN_NAMES[2:]]
TX_MIXER_PINS = ["tq1", "tq0"] + [f"t{name}" for name in PIN_NAMES[2:]]
VREF_PINS = [f"vr{b}" for b in range(5, -1, -1)]
VREF_RESET = 27                 # 0.70 VDDQ


def wrap(names, width=12):
    """Names on continuation lines of a subcircuit call, width to a line."""
    return "\n+ ".join(" ".join(names[k:k + width]) for k in range(0, len(names), width))


def mixer_levels(code):
    """Levels of a phase code's mixer pins in the order of PIN_NAMES."""
    pins = mixer_pins(code)
    return [pins[name] for name in PIN_NAMES]


def vref_levels(code):
    """Levels of the VREF code pins, vr5 first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 64:
        raise ValueError(f"VREF code must be an integer from 0 to 63, not {code!r}")
    return [(int(code) >> b) & 1 for b in range(5, -1, -1)]


def rx_pins(mixer_code, codes, cal, dfe_en, vref_code=VREF_RESET):
    """Register pins of the receive slice as DC sources."""
    lines = [pin_sources("m", RX_MIXER_PINS, mixer_levels(mixer_code))]
    for name in ("eh", "el", "oh", "ol"):
        lines.append(pin_sources("d", [f"{name}{b}" for b in range(7, -1, -1)], dac_bits(codes[name])))
    lines.append(pin_sources("r", VREF_PINS, vref_levels(vref_code)))
    lines.append(pin_sources("c", ["cal", "dfe_en", "pd_lo", "sel_force", "sel", "term_en_n", "vref_en"],
                             [cal, dfe_en, 0 if dfe_en else 1, 0, 0, 0, 1]))
    return "\n".join(lines)


def rx_instance():
    dacs = " ".join(f"{n}{b}" for n in ("eh", "el", "oh", "ol") for b in range(7, -1, -1))
    return (f"Xrx ctrl i ib q qb {wrap(RX_MIXER_PINS)}\n+ {dacs}\n"
            f"+ cal dfe_en pd_lo sel_force sel term_en_n vref_en {' '.join(VREF_PINS)} sync\n"
            "+ q7 q6 q5 q4 q3 q2 q1 q0 ck_div vdd_rx vddq_term vddq_ref 0 rx_slice")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------


def transient(stop, probes):
    """Options and control block shared by the lane's transient decks."""
    return f"""* latches leave devices singular at first, so the operating point goes
* straight to gmin stepping, with a 1 Tohm shunt on every node
* KLU solves the channel ladder faster than the default solver
.options klu noopiter rshunt=1e12
.control
set noaskquit
* keep the probes only, so that memory does not grow with every node of the
* channel over a whole read
save {' '.join(probes)}
* the internal step is capped apart from the output grid, because trapezoidal
* integration adds delay to the long channel as the step squared
tran {STEP} {stop:.6e} 0 {MAX_STEP}
rusage time
linearize
wrdata waves.txt {' '.join(probes)}
echo end_of_run
.endc
.end
"""


def mixer_ic(state, vdd, path="xrx.", sync="xrx.xdes."):
    """Initial conditions of a slice deck from a mixer start run's end state.

    state is keyed by node below the mixer instance, as start_state gives it,
    and path names the instance's parent. The deser's synchroniser flops start
    in reset, as the high sync holds them.
    """
    missing = [node for node in FILTER_NODES if f"xdcc.{node}" not in state]
    if missing:
        raise SimulationError(f"start state lacks {' '.join(missing)}")
    ic = {f"{path}xmix.{node}": value for node, value in state.items()}
    if sync:
        ic.update({f"{sync}s0": vdd, f"{sync}s1": vdd})
    return ic


def initial(ic, rename=None):
    """A .nodeset and an .ic on every node given, the start of the duty loop."""
    if not ic:
        return ""
    nodes = {(node.replace(*rename) if rename else node): value for node, value in ic.items()}
    pairs = " ".join(f"v({node})={value:.6g}" for node, value in nodes.items())
    return f".nodeset {pairs}\n.ic {pairs}"


def deck(corner, title, channel, data, stop, pins, probes, ic=None, aggressors=None):
    """A read deck: DRAM driver, channel, receive slice and clocks."""
    mismatch = draw_mismatch()
    if channel:
        channel_line = f"Xch       dram ctrl agg1_dram agg1_ctrl agg2_dram agg2_ctrl 0 {channel}"
    else:
        # cal runs: the preamp sees vref alone, so the channel is left out
        channel_line = "Rch       dram ctrl 1\nRa1ch agg1_dram agg1_ctrl 1\nRa2ch agg2_dram agg2_ctrl 1"
    params = "\n".join(f".param {k} = {v:.6e}" for k, v in mismatch.items())
    aggressors = aggressors or ("dc 0", "dc 0")
    ics = initial(ic)
    return f"""* lane {title} {corner.name}
{corner.includes('mixer.sp', 'rx_slice.sp')}
.include {ROOT / 'channel/channel.inc'}
{params}

* supplies, receive path on its own source
Vrx       vdd_rx    0 {{vdd}}
Vterm     vddq_term 0 {{vddq}}
Vref      vddq_ref  0 {{vddq}}
Vq        vddq      0 {{vddq}}
Vdd       vdd       0 {{vdd}}

* clocks and sync
Xclk      i q ib qb 0 quad_clock
Vsync     sync_s 0 PWL(0 {{vdd}} {SYNC_FALL - EDGE / 2:.6e} {{vdd}} {SYNC_FALL + EDGE / 2:.6e} 0)
Rsync     sync_s sync 100

* DRAM driver, channel and neighbours
{bit_source("data", "data", data)}
Xdram     data dram 0 dram_driver
{channel_line}
{bit_source("a1", "a1", aggressors[0])}
{bit_source("a2", "a2", aggressors[1])}
Xa1       a1 agg1_dram 0 aggressor_driver
Xa2       a2 agg2_dram 0 aggressor_driver
Xa1rx     agg1_ctrl vddq 0 aggressor_rx
Xa2rx     agg2_ctrl vddq 0 aggressor_rx

* receive slice
{rx_instance()}
{pins}
{ics}

{transient(stop, probes)}"""


def aggressor_bits(seed, count=BITS):
    """PRBS15 from the aggressor's own seed, out of step with the PRBS7 victim."""
    return named_prbs(seed, count, AGGRESSOR_ORDER)


def bit_source(name, node, text):
    """A source line for a bit stream given as PWL(...) text or a plain value.

    A stream becomes a B source on pwl(time, ...), which sets no breakpoints.
    With the clocks smooth as well, ngspice no longer restarts its step at
    every data corner, which saved about a quarter of a read's time points.
    """
    if text.startswith("PWL(") and text.endswith(")"):
        values = text[4:-1].split()
        if not values or len(values) % 2:
            raise ValueError(f"PWL text for {name} needs time and level pairs")
        return f"B{name:<8} {node} 0 V = pwl(time, {', '.join(values)})"
    return f"V{name:<8} {node} 0 {text}"


def data_pwl(corner, bits, start=DATA_START):
    return pwl(bits, UI, 0.0, corner.vddq, start, EDGE)


def word_sources(words, loads, vdd):
    """PWL on d7..d0 holding words[m] round the m-th ck_div falling edge.

    Each word changes at the rising edge between two loads, half a word clock
    away from either sampling edge.
    """
    lines = []
    for bit in range(8):
        points = [(0.0, words[0][bit] * vdd)]
        for m in range(1, len(words)):
            change = (loads[m - 1] + loads[m]) / 2
            points += [(change - PIN_EDGE / 2, words[m - 1][bit] * vdd),
                       (change + PIN_EDGE / 2, words[m][bit] * vdd)]
        body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
        lines.append(f"Vw{bit} d{bit} 0 PWL({body})")
    return "\n".join(lines)


def write_deck(corner, title, zq_code, words_text, stop, probes, ic, channel="long", aggressors=None, tx_code=0):
    """Transmit slice into the channel and the DRAM receiver."""
    mismatch = draw_mismatch(f"{SEED}-tx", "mt")
    params = "\n".join(f".param {k} = {v:.6e}" for k, v in mismatch.items())
    aggressors = aggressors or (f"dc {corner.vddq:.6g}", f"dc {corner.vddq:.6g}")
    legs = pin_sources("z", [f"leg{b}" for b in range(5, -1, -1)],
                       [(zq_code >> b) & 1 for b in range(5, -1, -1)])
    mixer = pin_sources("t", TX_MIXER_PINS, mixer_levels(tx_code))
    ics = initial(ic, ("xrx.", "xtx."))
    if channel:
        channel_line = f"Xch       dram ctrl agg1_dram agg1_ctrl agg2_dram agg2_ctrl 0 {channel}"
    else:
        channel_line = "Rch       ctrl dram 1\nRa1ch agg1_ctrl agg1_dram 1\nRa2ch agg2_ctrl agg2_dram 1"
    return f"""* lane {title} {corner.name}
{corner.includes('mixer.sp', 'tx_slice.sp')}
.include {ROOT / 'channel/channel.inc'}
{params}

* supplies
Vtx       vdd_tx    0 {{vdd}}
Vdrv      vddq_drv  0 {{vddq}}
Vq        vddq      0 {{vddq}}
Vdd       vdd       0 {{vdd}}

* clocks and sync
Xclk      i q ib qb 0 quad_clock
Vsync     sync_s 0 PWL(0 {{vdd}} {SYNC_FALL_TX - EDGE / 2:.6e} {{vdd}} {SYNC_FALL_TX + EDGE / 2:.6e} 0)
Rsync     sync_s sync 100

* controller pad, receive termination off
Xpad      ctrl 0 pad_esd
Xterm     ctrl vddq vddq rx_term
Voe       oe 0 {{vddq}}

* channel, DRAM receiver and neighbours driven from the controller side
{channel_line}
Xdrx      dram vddq 0 dram_rx
{bit_source("a1", "a1", aggressors[0])}
{bit_source("a2", "a2", aggressors[1])}
Xa1       a1 agg1_ctrl 0 aggressor_driver
Xa2       a2 agg2_ctrl 0 aggressor_driver
Xa1rx     agg1_dram vddq 0 aggressor_rx
Xa2rx     agg2_dram vddq 0 aggressor_rx

* transmit slice
Xtx ctrl i ib q qb {wrap(TX_MIXER_PINS)}
+ d7 d6 d5 d4 d3 d2 d1 d0 sync
+ leg5 leg4 leg3 leg2 leg1 leg0 oe ck_div vdd_tx vddq_drv 0 tx_slice
{legs}
{mixer}
{words_text}
{ics}

{transient(stop, probes)}"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def op_variants(text):
    """The deck, then with a smaller shunt, then with ctrl released from its .ic.

    The operating point of the whole slice converges for most decks with a
    1 Tohm shunt, but not for all; holding the duty loop's ctrl node with the
    clocks static once left it singular, so the last variant only guesses
    ctrl and holds the rest.
    """
    shunt = text.replace("rshunt=1e12", "rshunt=1e11")
    released = "\n".join(re.sub(r" v\([^)]*\.ctrl\)=\S+", "", line) if line.startswith(".ic ") else line
                         for line in shunt.splitlines())
    return [text, shunt, released]


def run_one(work, name, text):
    failures = []
    for attempt, variant in enumerate(op_variants(text)):
        try:
            result = spice.run(name if attempt == 0 else f"{name}_retry{attempt}", variant, work)
        except SimulationError as exc:
            failures.append(str(exc))
            continue
        if attempt:
            emit(f"{name}_op_retries", attempt)
        return result
    raise SimulationError("; ".join(failures))


def run_decks(corner, work, decks):
    """Runs (name, deck) pairs side by side and returns their results by name."""
    with ThreadPoolExecutor(max_workers=max(1, corner.jobs)) as pool:
        futures = {name: pool.submit(run_one, work, name, text) for name, text in decks}
        return {name: future.result() for name, future in futures.items()}


def cpu_seconds():
    """CPU time of this bench and the ngspice runs it waited for."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system

