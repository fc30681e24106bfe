#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py   entry of the command benches run by signoff
# ------------------------------------------------------------------------------
import importlib
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spice import Corner, SimulationError, fail  # noqa: E402

BENCHES = ("lane", "model", "slicer", "mixer", "dfe", "zq", "preamp")


def cpu_seconds(times):
    """CPU seconds of this process and every child it waited for."""
    return times.user + times.system + times.children_user + times.children_system


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        fail("usage: bench.py " + "|".join(BENCHES))
    try:
        corner = Corner()
        module = importlib.import_module(f"{argv[1]}_bench")
        module.main(corner)
    except SimulationError as exc:
        fail(str(exc))
    print(f"cpu_seconds = {cpu_seconds(os.times()):.0f}", flush=True)


if __name__ == "__main__":
    main(sys.argv)
