# ------------------------------------------------------------------------------
# test_logic_compare.py   logic bench results compared case by case
# ------------------------------------------------------------------------------
import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_compare  # noqa: E402

RUN = [
    {"case": "ZQ pin shorted to VDDQ", "figures": {},
     "checks": [{"label": "ZQ flags set", "ok": True, "detail": "status 0x0046"},
                {"label": "training ended", "ok": True, "detail": "status 6"}]},
    {"case": "noisy walls", "figures": {"wall_miss_rate": 0.0048, "walls_checked": 208},
     "checks": [{"label": "noisy-wall runs completed", "ok": True, "detail": "208 walls"}]},
]


def write(folder, name, entries):
    path = folder / name
    path.write_text(json.dumps(entries))
    return path


def test_identical_runs_agree(tmp_path, capsys):
    first = write(tmp_path, "a.json", RUN)
    second = write(tmp_path, "b.json", RUN)
    assert logic_compare.main(["logic_compare.py", str(first), str(second)]) == 0
    out = capsys.readouterr().out
    assert "cases_differing = 0" in out
    assert "ZQ pin shorted to VDDQ" in out and "   2    0" in out


def test_a_changed_detail_is_a_difference():
    other = copy.deepcopy(RUN)
    other[0]["checks"][0]["detail"] = "status 0x0006"
    lines, differing = logic_compare.compare(RUN, other)
    assert differing == 1
    assert any("status 0x0046 / status 0x0006" in line for line in lines)


def test_a_failed_check_is_a_difference():
    other = copy.deepcopy(RUN)
    other[1]["checks"][0]["ok"] = False
    lines, differing = logic_compare.compare(RUN, other)
    assert differing == 1 and "   1    1  DIFFERS" in lines[1]


def test_figures_agree_within_the_tolerance_only():
    close = copy.deepcopy(RUN)
    close[1]["figures"]["wall_miss_rate"] = 0.0048 * (1 + 1e-12)
    assert logic_compare.compare(RUN, close)[1] == 0
    far = copy.deepcopy(RUN)
    far[1]["figures"]["wall_miss_rate"] = 0.0096
    assert logic_compare.compare(RUN, far)[1] == 1


def test_a_case_missing_from_one_run_is_a_difference():
    lines, differing = logic_compare.compare(RUN, RUN[:1])
    assert differing == 1 and "missing" in lines[1]


@pytest.mark.parametrize("text", ["", "not json", "[]", "{}", '[{"case": "a"}]',
                                  '[{"case": "a", "figures": {}, "checks": [{"label": "x"}]}]'])
def test_garbled_results_cannot_be_compared(tmp_path, text):
    path = tmp_path / "bad.json"
    path.write_text(text)
    good = write(tmp_path, "good.json", RUN)
    assert logic_compare.main(["logic_compare.py", str(good), str(path)]) == 1


def test_missing_results_cannot_be_compared(tmp_path):
    good = write(tmp_path, "good.json", RUN)
    assert logic_compare.main(["logic_compare.py", str(good), str(tmp_path / "none.json")]) == 1
    assert logic_compare.main(["logic_compare.py", str(good)]) == 2
