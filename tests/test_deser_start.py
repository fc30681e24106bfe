# ------------------------------------------------------------------------------
# test_deser_start.py   known answers for the divider start rule
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.deser import APERTURE, SYNC_FLOPS, StartUndecided, first_load_edge  # noqa: E402

P = 142.857e-12
EDGES = 20e-12 + P * np.arange(16)


def test_two_flops_add_two_edges():
    assert SYNC_FLOPS == 2
    # sync falls half a cycle after edge 5, so edge 6 samples it low first
    assert first_load_edge(EDGES[5] + P / 2, EDGES) == 8


def test_fall_just_after_an_edge_waits_for_the_next():
    assert first_load_edge(EDGES[3] + 2 * APERTURE, EDGES) == 6
    assert first_load_edge(EDGES[4] - 2 * APERTURE, EDGES) == 6


def test_later_sync_starts_later():
    early = first_load_edge(EDGES[2] + P / 2, EDGES)
    late = first_load_edge(EDGES[7] + P / 2, EDGES)
    assert late - early == 5


def test_fall_before_every_edge():
    assert first_load_edge(0.0, EDGES) == 2


@pytest.mark.parametrize("offset", [0.0, APERTURE / 2, -APERTURE / 2])
def test_fall_inside_aperture_is_undecided(offset):
    with pytest.raises(StartUndecided):
        first_load_edge(EDGES[6] + offset, EDGES)


def test_no_edge_after_sync_raises():
    with pytest.raises(ValueError):
        first_load_edge(EDGES[-1] + P / 2, EDGES)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-10, 1e-10, 3e-10], [1e-10, float("nan"), 3e-10]])
def test_garbled_edges_raise(edges):
    with pytest.raises(ValueError):
        first_load_edge(0.0, edges)


@pytest.mark.parametrize("fall", [None, "1n", float("inf"), float("nan")])
def test_garbled_sync_time_raises(fall):
    with pytest.raises(ValueError):
        first_load_edge(fall, EDGES)
