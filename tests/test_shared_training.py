# ------------------------------------------------------------------------------
# test_shared_training.py   one characterisation a corner for model and lane
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import characterise  # noqa: E402
import training  # noqa: E402
from measure import MeasureError  # noqa: E402

BITS = [{"rx": 100 + b, "vref": 27, "trims": {}, "residue": {}, "flags": 0,
         "dac": {"eh": 10, "el": -10, "oh": 11, "ol": -11}} for b in range(8)]


def project(tmp_path):
    root = tmp_path / "project"
    for folder in training.SOURCES:
        (root / folder).mkdir(parents=True)
    (root / "blocks" / "slicer.sp").write_text(".subckt slicer a b\n.ends\n")
    return root


def corner(tmp_path, bench, header_line="vdd 0.7"):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(f"* header of {bench}\n.param {header_line}\n")
    netlist.write_text(f"* The cells of bench {bench}\n.include slicer.sp\n")
    return SimpleNamespace(name="tt", dir=folder, header=header, netlist=netlist)


ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "DQ_SEED": "lane"}


# ------------------------------------------------------------------------------
# Input key
# ------------------------------------------------------------------------------

def test_key_ignores_bench_names_paths_and_jobs(tmp_path):
    root = project(tmp_path)
    lane = corner(tmp_path, "lane")
    model = corner(tmp_path, "model")
    env_lane = dict(ENV, SIGNOFF_DIR=str(lane.dir), DQ_JOBS="2")
    env_model = dict(ENV, SIGNOFF_DIR=str(model.dir), DQ_JOBS="4", DQ_PARAMS_OUT="x")
    assert training.input_key(lane, root, env_lane) == training.input_key(model, root, env_model)


def test_key_follows_every_input(tmp_path):
    root = project(tmp_path)
    lane = corner(tmp_path, "lane")
    base = training.input_key(lane, root, ENV)
    assert training.input_key(lane, root, dict(ENV, DQ_SEED="flint")) != base
    assert training.input_key(lane, root, dict(ENV, SIGNOFF_VDD="0.665")) != base
    other = corner(tmp_path, "model", header_line="vdd 0.665")
    assert training.input_key(other, root, ENV) != base
    (root / "blocks" / "slicer.sp").write_text(".subckt slicer a b c\n.ends\n")
    assert training.input_key(lane, root, ENV) != base


# ------------------------------------------------------------------------------
# Sharing
# ------------------------------------------------------------------------------

@pytest.fixture
def fake_work(monkeypatch):
    calls = []

    def own_work(place, work):
        calls.append(work)
        work.mkdir(parents=True, exist_ok=True)
        params = {key: float(i) + 0.1234567891234 for i, key in enumerate(characterise.PARAM_KEYS)}
        (work / f"params_{place.name}.param").write_text("* params\n")
        trained = {}
        for channel in training.CHANNELS:
            found = {"channel": channel, "tap": 31, "dfe": 1, "zq": 32, "status": 0, "bits": BITS}
            (work / f"train_{channel}").mkdir(exist_ok=True)
            (work / f"train_{channel}" / "trained.json").write_text(json.dumps(found))
            trained[channel] = found
        print("char_gain = 1.7")
        print("train_long_tap = 31")
        return params, trained, 1.5e-11

    monkeypatch.setattr(training, "own_work", own_work)
    monkeypatch.setattr(training, "lane_skew", lambda params: 1.5e-11)
    monkeypatch.setattr(training, "input_key", lambda place: "same")
    return calls


def test_second_bench_takes_the_first_ones_results(tmp_path, fake_work, capsys):
    lane = corner(tmp_path, "lane")
    model = corner(tmp_path, "model")
    first = training.characterise_and_train(lane, lane.dir / "lane")
    printed_first = capsys.readouterr().out
    second = training.characterise_and_train(model, model.dir / "model")
    printed_second = capsys.readouterr().out

    assert len(fake_work) == 1
    assert first[0] == second[0]
    assert first[1] == second[1]
    assert first[2] == second[2]
    assert "char_gain = 1.7\ntrain_long_tap = 31\n" in printed_first
    assert printed_second.endswith(printed_first)
    assert printed_second.startswith("# characterisation and training taken from")
    assert (model.dir / "model" / "params_tt.param").read_text() == "* params\n"


def test_other_inputs_are_worked_again(tmp_path, fake_work, monkeypatch):
    lane = corner(tmp_path, "lane")
    model = corner(tmp_path, "model")
    training.characterise_and_train(lane, lane.dir / "lane")
    monkeypatch.setattr(training, "input_key", lambda place: "other")
    training.characterise_and_train(model, model.dir / "model")
    assert len(fake_work) == 2


def test_garbled_shared_results_fail(tmp_path, fake_work):
    lane = corner(tmp_path, "lane")
    model = corner(tmp_path, "model")
    training.characterise_and_train(lane, lane.dir / "lane")
    shared = training.shared_folder(model)
    params = json.loads((shared / "params.json").read_text())
    params.pop(characterise.PARAM_KEYS[0])
    (shared / "params.json").write_text(json.dumps(params))
    with pytest.raises(MeasureError):
        training.characterise_and_train(model, model.dir / "model")


def test_missing_trained_codes_fail(tmp_path, fake_work):
    lane = corner(tmp_path, "lane")
    model = corner(tmp_path, "model")
    training.characterise_and_train(lane, lane.dir / "lane")
    (training.shared_folder(model) / "trained_short.json").unlink()
    with pytest.raises(Exception, match="trained_short"):
        training.characterise_and_train(model, model.dir / "model")
