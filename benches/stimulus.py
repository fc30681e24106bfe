# ------------------------------------------------------------------------------
# stimulus.py   PWL text for bit streams with linear edges
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.channel import load  # noqa: E402
from model.prbs import named_prbs  # noqa: E402

EDGE = load()["bench_edge"]

# PRBS15 on the aggressors keeps their patterns out of step with a PRBS7 victim
AGGRESSOR_ORDER = 15


def pwl_points(bits, ui, low, high, start, edge=EDGE, initial=None):
    """Corner points of an NRZ waveform.

    Bit k holds from start + k*ui to start + (k+1)*ui, and every transition is
    a linear ramp of 'edge' (0 to 100 %) centred on the bit boundary. Before
    start the level is 'initial' (the first bit's level when None).
    """
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    if any(b not in (0, 1) for b in bits):
        raise ValueError("bits must be 0 or 1")
    for name, value in (("ui", ui), ("edge", edge), ("start", start), ("low", low), ("high", high)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    if ui <= 0 or edge <= 0 or edge >= ui:
        raise ValueError(f"need 0 < edge < ui, got edge {edge} and ui {ui}")
    if start <= edge / 2:
        raise ValueError("start must leave half an edge after t = 0")

    level = {0: low, 1: high}
    previous = bits[0] if initial is None else initial
    if previous not in (0, 1):
        raise ValueError("initial must be 0 or 1")
    points = [(0.0, level[previous])]
    for k, bit in enumerate(bits):
        if bit != previous:
            boundary = start + k * ui
            points.append((boundary - edge / 2, level[previous]))
            points.append((boundary + edge / 2, level[bit]))
            previous = bit
    return points


def pwl(bits, ui, low, high, start, edge=EDGE, initial=None):
    """ngspice PWL(...) text for a bit sequence, times in seconds.

    Times are written to full precision. A corner that falls on a clock corner
    then reaches ngspice as the same time and the two breakpoints merge, where
    one rounded to 0.1 fs left them apart and cost a run of tiny steps.
    """
    points = pwl_points(bits, ui, low, high, start, edge, initial)
    body = " ".join(f"{float(t)!r} {v:.6g}" for t, v in points)
    return f"PWL({body})"


def prbs_pwl(seed, count, ui, low, high, start, edge=EDGE, order=7):
    """PWL text and bits of a named-seed PRBS."""
    bits = named_prbs(seed, count, order)
    return pwl(bits, ui, low, high, start, edge), bits


def aggressor_pwl(seed, count, ui, low, high, start, edge=EDGE):
    """PWL text and bits for an aggressor_driver, PRBS15 from its own seed name."""
    return prbs_pwl(seed, count, ui, low, high, start, edge, AGGRESSOR_ORDER)
