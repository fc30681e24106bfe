# ------------------------------------------------------------------------------
# prbs.py   PRBS7 and PRBS15 generators with named seeds
# ------------------------------------------------------------------------------
import hashlib

# feedback taps (x^order + x^tap + 1)
POLYNOMIALS = {7: 6, 15: 14}


def period(order):
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS of order {order}")
    return (1 << order) - 1


def named_state(name, order=7):
    """A stable, non-zero start state drawn from a name through SHA-256."""
    if not isinstance(name, str) or not name:
        raise ValueError("a seed name must be a non-empty string")
    digest = int.from_bytes(hashlib.sha256(name.encode("utf-8")).digest()[:8], "big")
    return digest % period(order) + 1


def prbs(order, count, state=None):
    """count bits of the Fibonacci PRBS of this order.

    Each step shifts the new bit x[n] = x[n-order] ^ x[n-tap] into the register
    and emits it. The default state is all ones, which starts PRBS7 with
    0000001 0000011.
    """
    full = period(order)
    state = full if state is None else int(state)
    if not 0 < state <= full:
        raise ValueError(f"state {state} is not a non-zero {order}-bit value")
    if count < 0:
        raise ValueError("count must not be negative")
    tap = POLYNOMIALS[order]
    bits = []
    for _ in range(count):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & full
        bits.append(new)
    return bits


def named_prbs(name, count, order=7):
    return prbs(order, count, named_state(name, order))
