# ------------------------------------------------------------------------------
# test_bench_cpu.py   CPU seconds printed by the command benches
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402


def test_own_and_children_times_add_up():
    times = os.times_result((1.0, 2.0, 30.0, 400.0, 0.0))
    assert bench.cpu_seconds(times) == 433.0


def test_elapsed_time_is_not_counted():
    assert bench.cpu_seconds(os.times_result((0.0, 0.0, 0.0, 0.0, 5000.0))) == 0.0
