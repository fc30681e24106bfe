# ------------------------------------------------------------------------------
# model_helpers.py   hand-made parameters and responses for the model's tests
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as model_params  # noqa: E402
from model.link import Response  # noqa: E402
from model.params import UI  # noqa: E402

CASE = ROOT / "tests/cases/model_params_tt.param"
EDGE = 20e-12
DELAY = 2 * UI                  # a pure delay keeps the ramps inside the causal window
LOW, SWING = 0.5, 0.2           # pad levels of the ISI-free case: 0.5 V and 0.7 V
NBITS = 128


def case_params():
    return dict(model_params.read(CASE, "tt"))


def flat_params(**change):
    """The case with a flat unit-gain preamp, no clip and VREF code 27 at mid-swing."""
    p = case_params()
    for k in range(model_params.GAIN_POINTS):
        p[f"pre_gain_{k}"] = 1.0
    p["pre_clip"] = 100.0
    for k in range(model_params.VREF_CODES):
        p[f"vref_{k}"] = LOW + SWING / 2 + (k - 27) * 2e-3
    for k in range(model_params.GAIN_POINTS):
        p[f"pre_vref_{k}"] = p[f"vref_{9 * k}"]
    p.update({"trim_eh": 0.0, "trim_el": 0.0, "trim_oh": 0.0, "trim_ol": 0.0})
    p.update(change)
    return model_params.check(p)


def trapezoid(amplitude=SWING, start=DELAY, edge=EDGE, nbits=NBITS, oversample=256):
    """One bit from start to start + UI with linear edges centred on its boundaries."""
    t = np.arange(nbits * oversample) * UI / oversample
    rise = np.clip((t - start + edge / 2) / edge, 0.0, 1.0)
    fall = np.clip((t - start - UI + edge / 2) / edge, 0.0, 1.0)
    return amplitude * (rise - fall)


def isi_free(post=0.0, xtalk=None):
    """Responses of an ISI-free channel, optionally with one post-cursor of height post."""
    victim = trapezoid() + (trapezoid(post, DELAY + UI) if post else 0.0)
    xtalk = np.zeros_like(victim) if xtalk is None else xtalk
    response = Response(victim, xtalk, LOW)
    return response, response


def bit_centre_error(byte, bit, instant):
    """Offset of an instant from the middle of the ISI-free bit it falls in."""
    boundary = byte.lanes[bit].boundary + DELAY
    return (instant - boundary) % UI - UI / 2
