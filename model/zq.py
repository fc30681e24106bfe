# ------------------------------------------------------------------------------
# zq.py   ZQ replica, comparator and driver by leg code
# ------------------------------------------------------------------------------
import numpy as np

from model.params import ZQ_CODES, table


def leg_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < ZQ_CODES:
        raise ValueError(f"leg code must be an integer from 0 to {ZQ_CODES - 1}, not {code!r}")
    return int(code)


class Zq:
    """Comparator of the replica's zq node against vddq/2, with the pin faults."""

    def __init__(self, params, faults=()):
        self.levels = table(params, "zq_v", ZQ_CODES)
        self.ohms = table(params, "drv_ohm", ZQ_CODES)
        self.offset = params["zq_offset"]
        self.vddq = params["vddq"]
        self.open = self.short = False
        self.stuck = None
        for fault in faults:
            if fault[0] == "zq_open":
                self.open = True
            elif fault[0] == "zq_short":
                self.short = True
            elif fault[0] == "zq_stuck":
                self.stuck = fault[1]

    def node(self, code):
        """zq node voltage at a leg code; open pulls it to vss and short holds it at vddq."""
        code = leg_code(code)
        if self.short:
            return self.vddq
        if self.open:
            return 0.0
        return float(self.levels[code])

    def decision(self, code, swap):
        """Comparator output q, 0 or 1.

        With swap low q is 1 when zq reads above vddq/2 by more than zq_offset.
        With swap high the inputs are exchanged, so q is 1 when zq reads below
        vddq/2 by more than -zq_offset, and the search logic inverts it back.
        """
        if swap not in (0, 1) or isinstance(swap, float):
            raise ValueError(f"swap must be 0 or 1, not {swap!r}")
        level = self.node(code)
        if self.stuck is not None:
            return self.stuck
        threshold = -self.offset if swap else self.offset
        return int(level - self.vddq / 2 > threshold) ^ int(swap)

    def driver_ohm(self, code):
        return float(self.ohms[leg_code(code)])
