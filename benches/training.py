# ------------------------------------------------------------------------------
# training.py   characterisation and training shared by the model and lane benches
# ------------------------------------------------------------------------------
"""Both benches characterise the blocks at their corner, build the model from
those figures and train the byte logic on it under cocotb. The first of the two
benches of a sign-off run to reach a corner does the work, and the other takes
its results from the run's shared folder when every input is the same.
"""

import contextlib
import fcntl
import hashlib
import io
import json
import os
import sys
from pathlib import Path

import characterise
import cocotb_run
from measure import MeasureError
from rx_deck import cpu_seconds
from spice import SimulationError, emit
from model.byte import LANE_BIT, Byte
from model.link import Response
from model.receiver import Receiver

CHANNELS = ("long", "short")
SLICERS = ("eh", "el", "oh", "ol")
BOARD_SEED = "board"


def load_results(path):
    """The trained codes a training run recorded, checked for every field."""
    if not path.is_file():
        raise SimulationError(f"training wrote no {path}")
    found = json.loads(path.read_text())
    for key in ("channel", "tap", "dfe", "zq", "status", "bits"):
        if key not in found:
            raise MeasureError(f"training result lacks {key}")
    if len(found["bits"]) != 8:
        raise MeasureError(f"training result holds {len(found['bits'])} bits, not 8")
    for bit in found["bits"]:
        for key in ("rx", "vref", "trims", "residue", "dac", "flags"):
            if key not in bit:
                raise MeasureError(f"training result lacks {key} of a bit")
        for name in SLICERS:
            if not -128 <= bit["dac"][name] <= 127:
                raise MeasureError(f"DAC code {bit['dac'][name]} out of range")
        if not 0 <= bit["rx"] < 1 << 14 or not 0 <= bit["vref"] < 64:
            raise MeasureError("timing word or VREF code out of range")
    return found


def train(params_path, corner_name, channel, work):
    """Trains the byte on the model of one channel; returns the recorded codes."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "trained.json"
    results.unlink(missing_ok=True)
    env = {"LOGIC_FRONTEND": "model.frontend:FrontEnd", "LOGIC_PARAMS": str(Path(params_path).resolve()),
           "LOGIC_CORNER": corner_name, "LOGIC_CHANNEL": channel, "LOGIC_TRAINED": str(results)}
    cocotb_run.run("train_tb", ["train"], env, work)
    return load_results(results)


# ------------------------------------------------------------------------------
# Shared work of one sign-off run
# ------------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("benches", "model", "rtl", "blocks", "channel")
PATH_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
OWN_VARIABLES = ("DQ_JOBS", "DQ_PARAMS_OUT")


def spice_text(path):
    """A netlist without its comment lines, which name the bench."""
    return "".join(line for line in Path(path).read_text().splitlines(keepends=True)
                   if not line.lstrip().startswith("*"))


def input_key(corner, root=ROOT, env=None):
    """Digest of everything the characterisation and training read."""
    env = os.environ if env is None else env
    digest = hashlib.sha256()
    for folder in SOURCES:
        for path in sorted((root / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    for path in (corner.header, corner.netlist):
        digest.update(spice_text(path).encode() + b"\0")
    for name in sorted(env):
        if ((name.startswith("SIGNOFF_") and name not in PATH_VARIABLES)
                or (name.startswith("DQ_") and name not in OWN_VARIABLES)):
            digest.update(f"{name}={env[name]}\0".encode())
    return digest.hexdigest()


def shared_folder(corner):
    """Where the benches of one sign-off run meet at this corner."""
    return corner.dir.parent.parent / "shared" / corner.dir.name


class Tee(io.TextIOBase):
    """Writes to a stream and keeps a copy."""

    def __init__(self, stream):
        self.stream = stream
        self.kept = []

    def write(self, text):
        self.kept.append(text)
        return self.stream.write(text)

    def flush(self):
        self.stream.flush()


@contextlib.contextmanager
def locked(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def characterise_and_train(corner, work, shared=None):
    """(parameters, trained codes by channel, board skew of the lane's bit)."""
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    shared = shared_folder(corner) if shared is None else shared
    key = input_key(corner)
    with locked(shared / "lock"):
        done = shared / "done.json"
        if done.is_file() and json.loads(done.read_text()).get("key") == key:
            return reuse(corner, work, shared)
        tee = Tee(sys.stdout)
        with contextlib.redirect_stdout(tee):
            found = own_work(corner, work)
        keep(corner, work, shared, key, found[0], "".join(tee.kept))
        return found


def keep(corner, work, shared, key, params, printed):
    """Leaves this bench's results where the other bench of the run finds them."""
    (shared / f"params_{corner.name}.param").write_text((work / f"params_{corner.name}.param").read_text())
    (shared / "params.json").write_text(json.dumps({k: float(v) for k, v in params.items()}))
    for channel in CHANNELS:
        source = work / f"train_{channel}" / "trained.json"
        (shared / f"trained_{channel}.json").write_text(source.read_text())
    (shared / "printed.txt").write_text(printed)
    (shared / "done.json").write_text(json.dumps({"key": key, "work": str(work)}) + "\n")


def reuse(corner, work, shared):
    """The results that the other bench of this run left at this corner."""
    origin = json.loads((shared / "done.json").read_text())["work"]
    print(f"# characterisation and training taken from {origin} of this run, whose inputs were the same; "
          f"its lines follow", flush=True)
    sys.stdout.write((shared / "printed.txt").read_text())
    sys.stdout.flush()
    work.mkdir(parents=True, exist_ok=True)
    (work / f"params_{corner.name}.param").write_text((shared / f"params_{corner.name}.param").read_text())
    params = json.loads((shared / "params.json").read_text())
    if sorted(params) != sorted(characterise.PARAM_KEYS):
        raise MeasureError("shared characterisation lacks or adds parameters")
    trained = {channel: load_results(shared / f"trained_{channel}.json") for channel in CHANNELS}
    return params, trained, lane_skew(params)


# ------------------------------------------------------------------------------
# Characterisation and training
# ------------------------------------------------------------------------------

def own_work(corner, work):
    params = characterise.characterise(corner, work / "char")
    path = work / f"params_{corner.name}.param"
    path.write_text(characterise.params_text(params, corner.name,
                                             f"characterisation at {corner.name}, generated by benches/training.py"))
    start = cpu_seconds()
    trained = {}
    for channel in CHANNELS:
        found = train(path, corner.name, channel, work / f"train_{channel}")
        trained[channel] = found
        emit(f"train_{channel}_status", found["status"])
        emit(f"train_{channel}_tap", found["tap"])
        for bit, codes in enumerate(found["bits"]):
            emit(f"train_{channel}_b{bit}_rx", codes["rx"])
            emit(f"train_{channel}_b{bit}_vref", codes["vref"])
            emit(f"train_{channel}_b{bit}_flags", codes["flags"])
    emit("train_cpu_s", cpu_seconds() - start, "{:.1f}")
    return params, trained, lane_skew(params)


def lane_skew(params):
    """Board skew of the lane's bit on the long channel."""
    return float(Byte(params, "long", board_seed=BOARD_SEED).skews[LANE_BIT])


def slicer_response(params, channel):
    """The model's slicer-side response of a channel, noise and aperture off."""
    return Response.from_channel(channel, Receiver(params), aperture=False)

