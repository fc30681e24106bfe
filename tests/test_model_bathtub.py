# ------------------------------------------------------------------------------
# test_model_bathtub.py   trained codes read by the bathtub plot
# ------------------------------------------------------------------------------
import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("bathtub", ROOT / "doc/plots/bathtub.py")
bathtub = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bathtub)


def result(channel, bits=8):
    codes = {"rx": 100, "vref": 27, "trims": {}, "residue": 0, "flags": 0,
             "dac": {"eh": 1, "el": -1, "oh": 2, "ol": -2}}
    return {"channel": channel, "tap": 0, "dfe": 0, "zq": 32, "status": 2, "bits": [dict(codes)] * bits}


def test_codes_beside_the_parameters(tmp_path):
    (tmp_path / "trained_long.json").write_text(json.dumps(result("long")))
    (tmp_path / "train_short").mkdir()
    (tmp_path / "train_short/trained.json").write_text(json.dumps(result("short")))
    assert bathtub.trained_codes(tmp_path, "long")["channel"] == "long"
    assert bathtub.trained_codes(tmp_path, "short")["channel"] == "short"


@pytest.mark.parametrize("found", [None, result("short"), result("long", bits=7)])
def test_missing_or_wrong_codes_raise(tmp_path, found):
    if found is not None:
        (tmp_path / "trained_long.json").write_text(json.dumps(found))
    with pytest.raises(ValueError):
        bathtub.trained_codes(tmp_path, "long")


def test_plot_without_codes_fails(tmp_path, capsys):
    params = ROOT / "tests/cases/model_params_tt.param"
    with pytest.raises(ValueError):
        bathtub.main([str(params), "--corner", "tt", "--trained", str(tmp_path), "--out", str(tmp_path)])
    assert not list(tmp_path.glob("*.png"))
