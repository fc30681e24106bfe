# ------------------------------------------------------------------------------
# deser.py   start rule of the 1:8 deserializer's divider
# ------------------------------------------------------------------------------
import math

SYNC_FLOPS = 2                     # synchroniser flops on ck ahead of the divider
APERTURE   = 10e-12                # sync falling this close to a ck edge is undecided


class StartUndecided(ValueError):
    pass


def first_load_edge(sync_fall, ck_rises, aperture=APERTURE):
    """Index into ck_rises of the edge after which ck_div first rises.

    The first synchroniser flop samples sync low on the first ck rising edge
    after sync falls. Each flop adds one edge, and the divider leaves reset on
    the edge after the last flop, so ck_div first rises after edge n0 + 2 for
    two flops, where n0 is that first edge. Every fourth edge after it loads a
    word. A fall within aperture of an edge may be taken on either edge, which
    the synchroniser resolves but no rule can predict, so it raises.
    """
    if not isinstance(sync_fall, (int, float)) or not math.isfinite(sync_fall):
        raise ValueError(f"sync fall time must be a finite number, not {sync_fall!r}")
    edges = [float(t) for t in ck_rises]
    if len(edges) < 2 or not all(math.isfinite(t) for t in edges):
        raise ValueError("ck rising edges missing or not finite")
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise ValueError("ck rising edges out of order")
    if aperture < 0:
        raise ValueError("aperture must not be negative")

    near = [k for k, t in enumerate(edges) if abs(t - sync_fall) < aperture]
    if near:
        raise StartUndecided(f"sync falls {abs(edges[near[0]] - sync_fall) * 1e12:.1f} ps from ck edge "
                             f"{near[0]}, within the {aperture * 1e12:.0f} ps aperture")
    later = [k for k, t in enumerate(edges) if t > sync_fall]
    if not later:
        raise ValueError("no ck rising edge after sync falls")
    return later[0] + SYNC_FLOPS
