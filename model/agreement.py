# ------------------------------------------------------------------------------
# agreement.py   the model's eye on exactly the lane's conditions
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from model.link import Lane, Response, contribution_grid
from model.params import UI
from model.receiver import RESET_VREF, Receiver

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import eye_width  # noqa: E402


class HeldSource:
    """A finite bit sequence held at its first bit before and its last bit after."""

    version = 0

    def __init__(self, bits):
        bits = np.asarray(bits)
        if bits.ndim != 1 or len(bits) == 0 or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("a bit sequence must be a non-empty 1-D run of 0 and 1")
        self.sequence = bits.astype(np.int8)

    def bits(self, n):
        return self.sequence[np.clip(np.asarray(n, dtype=np.int64), 0, len(self.sequence) - 1)]


def slicer_waveform(params, channel, victim, aggressors, data_start, start, stop, vref=RESET_VREF,
                    response=None):
    """(time, sp - sn) of the model from start to stop, with noise and jitter off.

    Bit k of every sequence holds from data_start + k*UI at the DRAM drivers,
    with linear 20 ps edges centred on the boundaries, as the lane's sources.
    """
    receiver = Receiver(params)
    response = response or Response.from_channel(channel, receiver, aperture=False)
    if len(aggressors) > 2:
        raise ValueError("the victim has two neighbours at most")
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise ValueError("the waveform needs a finite start before its stop")
    first = int(np.floor((start - data_start) / UI)) - 1
    last = int(np.ceil((stop - data_start) / UI)) + 1
    bounds = data_start + np.arange(first, last) * UI
    shifts = np.arange(response.victim.oversample) * response.victim.dt
    x = response.base + contribution_grid(response.victim, Lane(HeldSource(victim), data_start),
                                          bounds, shifts)
    for bits in aggressors:
        x = x + contribution_grid(response.xtalk, Lane(HeldSource(bits), data_start), bounds, shifts)
    time = (bounds[:, None] + shifts[None, :]).ravel()
    v = receiver.slicer_input(x.ravel(), receiver.vref(vref))
    return time, v, response


def lane_eye_width(params, channel, victim, aggressors, data_start, instants, thresholds, *,
                   bits=None, vref=RESET_VREF, response=None):
    """Eye width (UI) of the model's slicer input at the lane's instants and thresholds.

    The sequences, start time, instants and thresholds (volts at the slicer
    input, one per instant or one for all) are those of the lane. bits, the
    bit each instant decides, defaults to the one whose main cursor in the
    model lies nearest it. The width is measured by the lane's own eye_width.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or len(instants) == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("instants must be a non-empty 1-D run of finite times")
    time, v, response = slicer_waveform(params, channel, victim, aggressors, data_start,
                                        instants.min() - 2 * UI, instants.max() + 2 * UI, vref, response)
    if bits is None:
        index = np.rint((instants - data_start - response.victim.cursor_time) / UI).astype(np.int64)
        bits = HeldSource(victim).bits(index)
    return eye_width(time, v, instants, bits, thresholds, UI)
