# ------------------------------------------------------------------------------
# test_own_training.py   model and lane benches work in their own folders
# ------------------------------------------------------------------------------
import json
import os
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import characterise  # noqa: E402
import cocotb_run  # noqa: E402
import model_bench  # noqa: E402
import training  # noqa: E402
from model.spice_params import read_params  # noqa: E402

PARAMS = ROOT / "tests/cases/params_tt.param"
BITS = [{"rx": 100 + 8 * b, "vref": 27, "trims": {}, "residue": {}, "flags": 0,
         "dac": {"eh": 10, "el": -10, "oh": 11, "ol": -11}} for b in range(8)]
WRITING = os.O_WRONLY | os.O_RDWR | os.O_CREAT | os.O_APPEND | os.O_TRUNC

# ------------------------------------------------------------------------------
# Every file opened while recording
# ------------------------------------------------------------------------------
# An audit hook stays for the life of the interpreter, so it records only
# while a test asks for it.

OPENED = []
RECORDING = []


def audit(event, args):
    if RECORDING and event == "open" and not isinstance(args[0], int):
        OPENED.append((Path(os.fsdecode(args[0])).absolute(), args[1], args[2]))


sys.addaudithook(audit)


def written(mode, flags):
    if mode is not None:
        return any(letter in mode for letter in "wax+")
    return bool(flags & WRITING)


def inside(path, folder):
    return path == folder or folder in path.parents


# ------------------------------------------------------------------------------
# Stand-ins for ngspice and cocotb
# ------------------------------------------------------------------------------

@pytest.fixture
def stand_ins(monkeypatch):
    calls = {"characterise": [], "train": []}

    def characterise_blocks(corner, folder):
        calls["characterise"].append(Path(folder))
        (Path(folder) / "rx_sweep").mkdir(parents=True, exist_ok=True)
        (Path(folder) / "rx_sweep" / "deck.sp").write_text("* stand-in sweep\n")
        return read_params(PARAMS, keys=characterise.PARAM_KEYS, corner="tt")

    def run_cocotb(test_module, cases, env, work):
        calls["train"].append(Path(work))
        (Path(work) / "sim").mkdir(parents=True, exist_ok=True)
        (Path(work) / "sim" / "build.log").write_text("stand-in build\n")
        found = {"channel": env["LOGIC_CHANNEL"], "tap": 40, "dfe": 1, "zq": 32, "status": 0, "bits": BITS}
        Path(env["LOGIC_TRAINED"]).write_text(json.dumps(found))

    monkeypatch.setattr(characterise, "characterise", characterise_blocks)
    monkeypatch.setattr(cocotb_run, "run", run_cocotb)
    monkeypatch.delenv("DQ_PARAMS_OUT", raising=False)
    return calls


def corner(run, bench):
    """A corner folder laid out as signoff lays out a run."""
    folder = run / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist.write_text("* cells\n")
    return SimpleNamespace(name="tt", dir=folder, header=header, netlist=netlist, vdd=0.7)


def listing(folder, skip):
    """Every path under folder outside skip, files with their size and change time."""
    found = {}
    for path in sorted(folder.rglob("*")):
        if inside(path, skip):
            continue
        stat = path.stat()
        found[str(path.relative_to(folder))] = None if path.is_dir() else (stat.st_size, stat.st_mtime_ns)
    return found


def run_recorded(run, work, entry):
    """Runs entry, then checks what it opened against its own folder."""
    before = listing(run, work)
    OPENED.clear()
    RECORDING.append(True)
    try:
        result = entry()
    finally:
        RECORDING.clear()
    assert listing(run, work) == before
    for path, mode, flags in OPENED:
        if written(mode, flags):
            assert inside(path, work), f"wrote {path} outside {work}"
        elif inside(path, run):
            assert inside(path, work) or path.name in ("header.spice", "cells.spice"), f"read {path}"
    return result


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_entry_writes_only_in_its_work_folder(tmp_path, stand_ins):
    place = corner(tmp_path, "lane")
    work = place.dir / "lane"
    params, trained, skew = run_recorded(tmp_path, work,
                                         lambda: training.characterise_and_train(place, work))
    assert stand_ins["characterise"] == [work / "char"]
    assert stand_ins["train"] == [(work / f"train_{channel}").resolve() for channel in training.CHANNELS]
    assert (work / "params_tt.param").is_file()
    assert sorted(trained) == sorted(training.CHANNELS)
    assert params["noise_rms"] > 0 and abs(skew) < 1e-9
    assert OPENED, "the audit hook recorded nothing"


def test_model_and_lane_each_do_their_own(tmp_path, stand_ins):
    model = corner(tmp_path, "model")
    lane = corner(tmp_path, "lane")
    run_recorded(tmp_path, model.dir / "model", lambda: model_bench.main(model))
    run_recorded(tmp_path, lane.dir / "lane", lambda: training.characterise_and_train(lane, lane.dir / "lane"))
    assert stand_ins["characterise"] == [model.dir / "model" / "char", lane.dir / "lane" / "char"]
    assert len(stand_ins["train"]) == 2 * len(training.CHANNELS)
    assert not (tmp_path / "spec" / "shared").exists()
