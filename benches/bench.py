#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py   entry of the command benches run by signoff
# ------------------------------------------------------------------------------
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spice import Corner, SimulationError, fail  # noqa: E402

BENCHES = ("lane", "model", "slicer", "mixer", "dfe", "zq", "preamp")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        fail("usage: bench.py " + "|".join(BENCHES))
    try:
        corner = Corner()
        module = importlib.import_module(f"{argv[1]}_bench")
        module.main(corner)
    except SimulationError as exc:
        fail(str(exc))


if __name__ == "__main__":
    main(sys.argv)
