# ------------------------------------------------------------------------------
# measure.py   bench measurements: edges, bits, eye, energy
# ------------------------------------------------------------------------------
import numpy as np

from spice import SimulationError


class MeasureError(SimulationError, ValueError):
    pass


def _checked(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    n = len(out[0])
    for a in out:
        if a.ndim != 1 or len(a) != n:
            raise MeasureError("waveforms of unequal length")
        if not np.all(np.isfinite(a)):
            raise MeasureError("waveform holds NaN or infinity")
    if n < 2:
        raise MeasureError("waveform too short")
    if np.any(np.diff(out[0]) <= 0):
        raise MeasureError("time does not rise")
    return out


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    time, value = _checked(time, value)
    above = value > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge}")
    v0, v1 = value[idx], value[idx + 1]
    t0, t1 = time[idx], time[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Value at the given instants; an instant outside the waveform raises."""
    time, value = _checked(time, value)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(at, time, value)


# ------------------------------------------------------------------------------
# Staircase
# ------------------------------------------------------------------------------

def bracket(levels, decisions, zone=2):
    """(last level below every 1, first level above every 0) of a rising staircase.

    Near the threshold a decision can follow the one before it, so up to `zone`
    levels may read either way. A wider mix, or a staircase that does not start
    at 0 and end at 1, raises.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or len(levels) < 2:
        raise MeasureError("levels and decisions do not match")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("levels do not rise")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    if decisions[0] == 1:
        raise MeasureError("the lowest level already reads 1: threshold below the range")
    if decisions[-1] == 0:
        raise MeasureError("the highest level still reads 0: threshold above the range")
    first_one = int(np.argmax(decisions == 1))
    last_zero = len(decisions) - 1 - int(np.argmax(decisions[::-1] == 0))
    if last_zero - first_one + 1 > zone:
        raise MeasureError(f"decisions mixed over {last_zero - first_one + 1} levels")
    return levels[first_one - 1], levels[last_zero + 1]


# ------------------------------------------------------------------------------
# Bit compare
# ------------------------------------------------------------------------------

def compare_bits(sent, received, max_shift, min_bits):
    """Errors of received against sent at the shift that fits best.

    received[k] is taken as sent[k + shift], since a receiver starts reading
    some bits into the stream. Every shift from 0 to max_shift is tried and
    the one with the fewest errors is kept; the compared run is the overlap,
    which must hold min_bits or more. Returns (errors, bits, shift).
    """
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    for bits in (sent, received):
        if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
            raise MeasureError("bits must be a 1-D array of 0 and 1")
    best = None
    for shift in range(max_shift + 1):
        n = min(len(received), len(sent) - shift)
        if n < min_bits:
            continue
        errors = int(np.count_nonzero(received[:n] != sent[shift:shift + n]))
        if best is None or errors < best[0]:
            best = (errors, n, shift)
    if best is None:
        raise MeasureError(f"fewer than {min_bits} bits overlap at every shift")
    return best


# ------------------------------------------------------------------------------
# Conditioned eye
# ------------------------------------------------------------------------------

def eye_width(time, value, centres, bits, thresholds, ui, step=0.1e-12):
    """Width in UI of the open eye around the sampling instants.

    Phases run from one UI before to one UI after each bit's sampling instant
    centres[k], so a centre that sits off the middle of its eye still sees the
    whole eye. A phase is open when every bit lies on its own side of
    thresholds[k] (above for 1, below for 0); the result is the longest run of
    open phases as a share of ui.
    """
    time, value = _checked(time, value)
    centres = np.asarray(centres, dtype=float)
    bits = np.asarray(bits, dtype=int)
    thresholds = np.broadcast_to(np.asarray(thresholds, dtype=float), centres.shape)
    if len(bits) != len(centres) or len(bits) == 0:
        raise MeasureError("one bit for each sampling instant is needed")
    if ui <= 0 or step <= 0:
        raise MeasureError("ui and step must be positive")
    phases = np.arange(-ui, ui, step)
    at = centres[:, None] + phases[None, :]
    level = sample(time, value, at.ravel()).reshape(at.shape)
    sign = np.where(bits == 1, 1.0, -1.0)[:, None]
    open_phase = np.all(sign * (level - thresholds[:, None]) > 0, axis=0)
    run = longest = 0
    for is_open in open_phase:
        run = run + 1 if is_open else 0
        longest = max(longest, run)
    return longest * step / ui


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def energy_per_bit(time, current, volts, start, stop, bit_rate):
    """Supply energy per bit in joules over [start, stop].

    current is what the supply delivers (positive into the circuit).
    """
    time, current = _checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("energy window outside the waveform")
    grid = np.linspace(start, stop, 20001)
    mean = np.trapezoid(np.interp(grid, time, current), grid) / (stop - start)
    return mean * volts / bit_rate
