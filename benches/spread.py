#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spread.py   margin spread over board and package on the model
# ------------------------------------------------------------------------------
"""Usage: spread.py params [--missing] [CORNER ...]   characterise and train at wire 1 and 2
       spread.py run [--force] [KIND ...]            nominal, l27 and mc sets on the model
       spread.py check [--force]                     cocotb training beside the model's
       spread.py table                               runs/spread/README.md; fails if a case is missing

Without --force, run and check keep the result files that are already complete,
and params --missing runs only the cases never tried.
"""

import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import csv  # noqa: E402
import math  # noqa: E402
import re  # noqa: E402
import shutil  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import params as model_params  # noqa: E402
from model.byte import BITS, Byte  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402
from model.link import NOMINAL, Board  # noqa: E402
from model.seeds import named_rng  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "runs/spread"
PARAMS = RESULTS / "params"
WORK = ROOT / "build/spread"
CONFIG = "signoff/dq.toml"
CORNERS = ("tt", "ss", "ff")
WIRES = (1, 2)
CHANNELS = ("long", "short")
TIMEOUT = 3600

# ------------------------------------------------------------------------------
# Factors
# ------------------------------------------------------------------------------
# name       Board field  range   meaning
FACTORS = (
    ("strip",   "strip",    0.15,  "board stripline impedance"),
    ("package", "package",  0.20,  "package trace impedance"),
    ("term",    "term",     0.15,  "controller termination, 60 ohm"),
    ("drive",   "drive",    0.10,  "DRAM driver, 40 ohm"),
)
RANGES = np.array([factor[2] for factor in FACTORS])

# Columns 1, 2, 5 and 9 of the standard L27, because no two-factor interaction
# of them falls on the column of a third.
ARRAY_NAME = "L27(2^1 3^12)"
ARRAY_COLUMNS = (0, 1, 4, 8)

MC_SAMPLES = int(os.environ.get("SPREAD_SAMPLES", "1000"))
MC_SEED = "spread/monte-carlo"
CHECK_RUNS = (1, 14, 27)
CHECK_CASES = ("tt_wire1", "ss_wire1", "ff_wire1", "tt_wire2", "ss_wire2", "ff_wire2")


class SpreadError(RuntimeError):
    pass


def jobs():
    return max(1, int(os.environ.get("DQ_JOBS", "3")))


def tree_label():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SpreadError("git can't name the commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "blocks", "benches", "signoff", "channel",
                              "model"], cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    changed = sorted({line[3:] for line in changed if line.strip()})
    return head.stdout.strip() + (" with local changes to " + ", ".join(changed) if changed else "")


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def case_name(corner, wire):
    return f"{corner}_wire{wire}"


def params_path(corner, wire):
    return PARAMS / f"params_{case_name(corner, wire)}.param"


def characterise(corner, wire, tree):
    """One model bench run; keeps its parameter file, its figures and its console."""
    name = case_name(corner, wire)
    folder = PARAMS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    target = params_path(corner, wire)
    target.unlink(missing_ok=True)
    out = WORK / "model" / name
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--at", f"wire={wire}",
               "--out", str(out.relative_to(ROOT)), "-j", "1"]
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", DQ_JOBS="1", DQ_PARAMS_OUT=str(target))
    (folder / "command.txt").write_text(
        f"cd <project root> && DQ_JOBS=1 OPENBLAS_NUM_THREADS=1 DQ_PARAMS_OUT={target.relative_to(ROOT)} "
        f"{' '.join(command)}\n# tree: commit {tree}\n")
    started = time.time()
    try:
        done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=TIMEOUT)
        console, status = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired as expired:
        console, status = f"{expired.stdout or ''}\ntimed out after {TIMEOUT} s\n", "timeout"
    console += f"\nexit status {status}, wall time {time.time() - started:.0f} s\n"
    (folder / "console.log").write_text(console)
    logs = sorted((out / "spec" / "model").glob("*/command.log"))
    if len(logs) == 1:
        shutil.copy(logs[0], folder / "command.log")
    if target.exists():
        text = target.read_text()
        text = re.sub(r"generated by make model-params \([^)]*\)",
                      f"generated by benches/spread.py params (model bench, wire {wire})", text)
        target.write_text(text)
    return name, status


def run_params(corners, force=True):
    """Model bench runs of the corners; without force, only cases never tried before."""
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise SystemExit(f"unknown corner {unknown[0]}; known: {', '.join(CORNERS)}")
    tree = tree_label()
    cases = [(corner, wire) for corner in corners for wire in WIRES
             if force or not (PARAMS / case_name(corner, wire) / "console.log").is_file()]
    with ThreadPoolExecutor(jobs()) as pool:
        done = list(pool.map(lambda case: characterise(*case, tree), cases))
    failed = [name for name, status in done if status != 0]
    for name in failed:
        print(f"characterisation {name} did not finish; see {(PARAMS / name).relative_to(ROOT)}/console.log")
    return 0


# ------------------------------------------------------------------------------
# Array and samples
# ------------------------------------------------------------------------------

def l27():
    """Coded levels (-1, 0, +1) of the four factors in the 27 runs."""
    from pyDOE3 import get_orthogonal_array
    # pyDOE3 names the all-three-level L27(3^13) this way
    array = np.asarray(get_orthogonal_array(ARRAY_NAME))
    if array.shape != (27, 13) or set(np.unique(array)) != {0, 1, 2}:
        raise SpreadError(f"{ARRAY_NAME} from pyDOE3 is not a three-level array of 27 runs")
    return array[:, ARRAY_COLUMNS].astype(float) - 1.0


def monte_carlo(count=MC_SAMPLES, seed=MC_SEED):
    """Coded factor values, independent and normal with the array's range at 3 sigma."""
    if count < 1:
        raise SpreadError("the Monte Carlo needs at least one sample")
    return named_rng(seed).normal(0.0, 1.0 / 3.0, size=(count, len(FACTORS)))


def board(coded):
    """The Board of one row of coded factor values."""
    coded = np.asarray(coded, dtype=float)
    if coded.shape != (len(FACTORS),) or not np.all(np.isfinite(coded)):
        raise SpreadError(f"a board needs {len(FACTORS)} finite coded values")
    scales = 1.0 + RANGES * coded
    if not np.all(scales > 0):
        raise SpreadError(f"coded values {coded} give a scale of 0 or less")
    return Board(**{field: float(scale) for (_, field, _, _), scale in zip(FACTORS, scales)})


# ------------------------------------------------------------------------------
# Evaluation on the model
# ------------------------------------------------------------------------------

def model_codes(byte):
    """The model's own training: centre of its noise-free scan, VREF and DFE tap."""
    best = byte.best_all()
    codes = []
    for bit in range(BITS):
        if best[bit]["phase"] is None:
            raise SpreadError(f"{byte.channel} bit {bit}: the model finds no open eye to train on")
        codes.append({"phase": best[bit]["phase"], "vref": best[bit]["vref"], "dac": byte.trained_dac(bit),
                      "dfe_en": int(byte.dfe_on())})
    return codes


def logic_codes(trained):
    """Codes that the logic trained under cocotb, as the model bench reads them."""
    return [{"phase": found["rx"], "vref": found["vref"], "dac": dict(found["dac"]), "dfe_en": trained["dfe"]}
            for found in trained["bits"]]


def eye_height(byte, bit, codes):
    """Vertical opening at the trained instant (volts at the slicer input, noise-free).

    With the DFE on, the eye of each previous bit is taken apart, as its slicer sees it.
    """
    delay, vref, _, dfe_en = byte.check_codes(codes)
    level = byte.receiver.vref(vref)
    openings = []
    for parity, (t, bits, previous) in byte.rows(bit, delay).items():
        x = byte.pad_side_grid(bit, t, np.zeros(1))[:, 0]
        v = byte.receiver.slicer_input(x, level)
        branches = (previous == 0, previous == 1) if dfe_en else (np.ones(len(bits), dtype=bool),)
        for branch in branches:
            ones, zeros = v[branch & (bits == 1)], v[branch & (bits == 0)]
            if not len(ones) or not len(zeros):
                raise SpreadError(f"bit {bit} {parity}: a branch of the eye holds no ones or no zeros")
            openings.append(float(ones.min() - zeros.max()))
    return min(openings)


def worst(values):
    """(key, value) of the smallest value, the lower key on a tie; empty raises."""
    if not values:
        raise SpreadError("no values to pick the worst from")
    key = min(values, key=lambda k: (values[k], k))
    return key, values[key]


def evaluate(params, scales=NOMINAL, trained=None):
    """Margin and eye height of the byte on one board, worst bit and worse channel.

    trained gives the logic's codes by channel; without it the model trains itself.
    """
    result = {}
    margins, heights = {}, {}
    for channel in CHANNELS:
        byte = Byte(params, channel, board=scales)
        codes = logic_codes(trained[channel]) if trained else model_codes(byte)
        bit_margin = {bit: byte.eye(bit, codes[bit]).margin_ui for bit in range(BITS)}
        bit_height = {bit: eye_height(byte, bit, codes[bit]) for bit in range(BITS)}
        result[f"margin_{channel}_bit"], margins[channel] = worst(bit_margin)
        result[f"height_{channel}_bit"], heights[channel] = worst(bit_height)
        result[f"margin_{channel}_ui"] = margins[channel]
        result[f"height_{channel}_mv"] = heights[channel] * 1e3
    result["margin_channel"], result["margin_ui"] = worst(margins)
    result["height_channel"], height = worst(heights)
    result["height_mv"] = height * 1e3
    return result


# ------------------------------------------------------------------------------
# Regression and statistics
# ------------------------------------------------------------------------------

def design_matrix(coded):
    """Constant, linear and quadratic main effects of coded three-level factors."""
    coded = np.atleast_2d(np.asarray(coded, dtype=float))
    return np.column_stack([np.ones(len(coded)), coded, coded ** 2 - 2.0 / 3.0])


def fit(coded, values):
    """Least-squares coefficients of design_matrix on the runs; a rank-short array raises."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise SpreadError("the regression needs a finite value for every run")
    matrix = design_matrix(coded)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise SpreadError(f"the runs fix only {rank} of {matrix.shape[1]} coefficients")
    return coefficients


def predict(coefficients, coded):
    return design_matrix(coded) @ coefficients


def statistics(values):
    """Mean, sample standard deviation, minimum and maximum of a finite set."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise SpreadError("statistics need two or more finite values")
    return {"mean": float(values.mean()), "std": float(values.std(ddof=1)),
            "min": float(values.min()), "max": float(values.max())}


def effects(coded, values):
    """Mean value at each level (-1, 0, +1) of each factor, from the array's runs."""
    coded = np.asarray(coded)
    values = np.asarray(values, dtype=float)
    table = {}
    for column, factor in enumerate(FACTORS):
        table[factor[0]] = [float(values[coded[:, column] == level].mean()) for level in (-1.0, 0.0, 1.0)]
    return table


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

CODED = tuple(f"x_{factor[0]}" for factor in FACTORS)
SCALES = tuple(f"scale_{factor[0]}" for factor in FACTORS)
FIGURES = ("margin_ui", "margin_channel", "margin_long_ui", "margin_long_bit", "margin_short_ui",
           "margin_short_bit", "height_mv", "height_channel", "height_long_mv", "height_long_bit",
           "height_short_mv", "height_short_bit")
TEXT = {"margin_channel", "height_channel"}
COLUMNS = ("run",) + CODED + SCALES + FIGURES


def case_dir(name):
    return RESULTS / name


def load_params(corner, wire):
    path = params_path(corner, wire)
    if not path.is_file():
        raise SpreadError(f"no parameter file {path}")
    return model_params.read(path, corner)


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_csv(path, coded=None):
    """Rows of a results file, every figure checked; coded, if given, must match its runs."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"no results file {shown(path)}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise SpreadError(f"{path.name}: columns are not {', '.join(COLUMNS)}")
        rows = list(reader)
    if not rows:
        raise SpreadError(f"{path.name} holds no run")
    parsed = []
    for number, row in enumerate(rows, 2):
        if None in row or any(value is None for value in row.values()):
            raise SpreadError(f"{path.name} line {number}: wrong number of fields")
        out = {"run": row["run"]}
        for key in COLUMNS[1:]:
            if key in TEXT:
                if row[key] not in CHANNELS:
                    raise SpreadError(f"{path.name} line {number}: {key} is {row[key]!r}, not a channel")
                out[key] = row[key]
                continue
            try:
                out[key] = float(row[key])
            except ValueError:
                raise SpreadError(f"{path.name} line {number}: {key} is {row[key]!r}, not a number") from None
            if not math.isfinite(out[key]):
                raise SpreadError(f"{path.name} line {number}: {key} is not finite")
        parsed.append(out)
    if coded is not None:
        found = np.array([[row[key] for key in CODED] for row in parsed])
        if found.shape != np.shape(coded) or not np.allclose(found, coded, atol=5e-6, rtol=1e-5):
            raise SpreadError(f"{path.name}: its runs are not the factor values asked for")
    return parsed


def column(rows, key):
    return np.array([row[key] for row in rows], dtype=float)


def coded_of(rows):
    return np.array([[row[key] for key in CODED] for row in rows], dtype=float)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

PARAMS_CACHE = {}


def evaluate_task(task):
    corner, wire, run, coded = task
    key = (corner, wire)
    if key not in PARAMS_CACHE:
        PARAMS_CACHE[key] = load_params(corner, wire)
    scales = board(coded)
    row = {"run": run}
    row.update({name: float(value) for name, value in zip(CODED, coded)})
    row.update({name: float(value) for name, value in zip(SCALES, scales)})
    row.update(evaluate(PARAMS_CACHE[key], scales))
    return row


def sets():
    return {"nominal": np.zeros((1, len(FACTORS))), "l27": l27(), "mc": monte_carlo()}


def run_all(force=False, kinds=None):
    """Every case with a parameter file; a case's file already complete is kept."""
    tree = tree_label()
    started = time.time()
    plan = []
    for kind, coded in sets().items():
        if kinds and kind not in kinds:
            continue
        for corner in CORNERS:
            for wire in WIRES:
                if not params_path(corner, wire).is_file():
                    continue
                path = case_dir(case_name(corner, wire)) / f"{kind}.csv"
                if not force and path.is_file():
                    try:
                        read_csv(path, coded)
                        continue
                    except SpreadError as error:
                        print(f"{path.relative_to(ROOT)} is redone: {error}", flush=True)
                plan.append((corner, wire, kind, coded, path))
    with ProcessPoolExecutor(jobs()) as pool:
        for corner, wire, kind, coded, path in plan:
            begun = time.process_time(), time.time()
            tasks = [(corner, wire, index + 1, row) for index, row in enumerate(coded)]
            rows = list(pool.map(evaluate_task, tasks, chunksize=4))
            write_csv(path, rows)
            note = path.with_suffix(".txt")
            note.write_text(f"tree: commit {tree}\nruns: {len(rows)}\n"
                            f"wall time: {time.time() - begun[1]:.0f} s on {jobs()} processes\n")
            print(f"{path.relative_to(ROOT)}: {len(rows)} runs in {time.time() - begun[1]:.0f} s", flush=True)
    print(f"spread runs done in {time.time() - started:.0f} s", flush=True)


# ------------------------------------------------------------------------------
# Logic training beside the model's
# ------------------------------------------------------------------------------

class BoardFrontEnd(FrontEnd):
    """The model front end on the board that SPREAD_BOARD gives as four scales."""

    def __init__(self, params, channel, **options):
        text = os.environ.get("SPREAD_BOARD", "")
        try:
            scales = Board(*(float(value) for value in text.split(",")))
        except (TypeError, ValueError):
            raise SpreadError(f"SPREAD_BOARD must hold {len(FACTORS)} scales, not {text!r}") from None
        if len(text.split(",")) != len(FACTORS):
            raise SpreadError(f"SPREAD_BOARD must hold {len(FACTORS)} scales, not {text!r}")
        super().__init__(params, channel, board=scales, **options)


def train_logic(corner, wire, scales, work):
    """Codes that the byte logic trains under cocotb on the model of one board, by channel."""
    import cocotb_run
    import training
    found = {}
    for channel in CHANNELS:
        folder = Path(work) / channel
        folder.mkdir(parents=True, exist_ok=True)
        results = folder / "trained.json"
        results.unlink(missing_ok=True)
        env = {"LOGIC_FRONTEND": "spread:BoardFrontEnd", "LOGIC_PARAMS": str(params_path(corner, wire)),
               "LOGIC_CORNER": corner, "LOGIC_CHANNEL": channel, "LOGIC_TRAINED": str(results),
               "SPREAD_BOARD": ",".join(f"{value!r}" for value in scales)}
        cocotb_run.run("train_tb", ["train"], env, folder)
        found[channel] = training.load_results(results)
    return found


CHECK_COLUMNS = ("case", "run", "training", "cpu_s", "margin_ui", "margin_long_ui", "margin_short_ui",
                 "height_mv", "height_long_mv", "height_short_mv")


def check_task(task):
    """Both trainings of one board: the logic's under cocotb and the model's own."""
    name, run, coded = task
    corner, wire = name.split("_wire")
    wire = int(wire)
    params = load_params(corner, wire)
    scales = board(coded)
    rows = []
    before = os.times()
    trained = train_logic(corner, wire, scales, WORK / "check" / name / f"run{run}")
    after = os.times()
    logic_cpu = sum(after[k] - before[k] for k in range(4))
    for training_name, codes, cpu in (("cocotb", trained, logic_cpu), ("model", None, None)):
        begun = time.process_time()
        found = evaluate(params, scales, codes)
        row = {"case": name, "run": run, "training": training_name,
               "cpu_s": cpu if cpu is not None else time.process_time() - begun}
        row.update({key: found[key] for key in CHECK_COLUMNS[4:]})
        rows.append(row)
    return rows


def run_check(force=False):
    """cocotb training at nominal and at a few array runs, beside the model's training."""
    array = l27()
    boards = [("nominal", np.zeros(len(FACTORS)))] + [(str(run), array[run - 1]) for run in CHECK_RUNS]
    tasks = [(name, run, coded) for name in CHECK_CASES for run, coded in boards
             if params_path(*split_case(name)).is_file()]
    done = {(row["case"], row["run"], row["training"]) for row in read_check()}
    if not force and all((name, run, kind) in done for name, run, _ in tasks for kind in ("cocotb", "model")):
        return
    with ProcessPoolExecutor(jobs()) as pool:
        rows = [row for found in pool.map(check_task, tasks) for row in found]
    path = RESULTS / "check.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, CHECK_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    (RESULTS / "check.txt").write_text(f"tree: commit {tree_label()}\n")
    print(f"{path.relative_to(ROOT)}: {len(rows)} rows", flush=True)


def split_case(name):
    match = re.fullmatch(r"(tt|ss|ff)_wire([12])", name)
    if not match:
        raise SpreadError(f"{name!r} names no corner and wire")
    return match.group(1), int(match.group(2))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.\-]*)\s*=\s*(\S+)\s*$")
SUMMARY = (("margin_ui", "Trained margin (UI)", "{:.4f}"), ("height_mv", "Eye height (mV)", "{:.1f}"))


def bench_figures(name):
    """Figures that the model bench printed for one case (logic trained under cocotb)."""
    log = PARAMS / name / "command.log"
    found = {}
    if log.is_file():
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match and not line.lstrip().startswith("#"):
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return found


def why_missing(name):
    console = PARAMS / name / "console.log"
    if not console.is_file():
        return "not characterised (no console.log)"
    said = [line for line in console.read_text().splitlines() if "exited with" in line or "timed out" in line]
    if said:
        return "the characterisation stopped, " + said[0].split(": ", 1)[-1].split("; see")[0][:160]
    return "no parameter file (see console.log)"


def tree_of(path):
    note = Path(path).with_suffix(".txt")
    if note.is_file():
        found = re.findall(r"^tree: commit (.+)$", note.read_text(), re.M)
        if found:
            return found[0]
    return "unknown"


def percent(new, reference):
    return 100.0 * (new - reference) / abs(reference) if reference else float("nan")


def case_results():
    """Per case: its rows by kind, or the reason it has none."""
    out = []
    wanted = {"nominal": np.zeros((1, len(FACTORS))), "l27": l27(), "mc": monte_carlo()}
    for corner in CORNERS:
        for wire in WIRES:
            name = case_name(corner, wire)
            entry = {"name": name, "corner": corner, "wire": wire, "rows": {}, "missing": {}}
            if not params_path(corner, wire).is_file():
                entry["why"] = why_missing(name)
                out.append(entry)
                continue
            entry["noise_mv"] = load_params(corner, wire)["noise_rms"] * 1e3
            for kind, coded in wanted.items():
                path = case_dir(name) / f"{kind}.csv"
                try:
                    entry["rows"][kind] = read_csv(path, coded)
                    entry.setdefault("trees", set()).add(tree_of(path))
                except SpreadError as error:
                    entry["missing"][kind] = str(error)
            out.append(entry)
    return out


def label(trees):
    return ("model estimates at each case's noise and 0.5 ps rms random jitter, from the tree of commit "
            + ", ".join(sorted(trees) or ["unknown"]))


def readme_lines(cases, check_rows):
    run_trees = {tree for case in cases for tree in case.get("trees", ())}
    lines = ["<!-- generated by benches/spread.py table from the files of runs/spread/, do not edit -->",
             "", "# Margin spread over board and package", "",
             "The byte's trained margin and eye height are evaluated on the bit-by-bit model over an L27",
             "orthogonal array and a Monte Carlo of four board factors, at tt, ss and ff with wire loads",
             "at 1 and 2. Every board is trained again before it is measured, as the product retrains on",
             "every board. The training used for every array run and every Monte Carlo sample is the",
             "model's own: the phase is the centre of its noise-free scan, VREF the middle of the passing",
             "codes there, and the trims and DFE tap are those the logic finds. Section 4 compares it",
             "with the byte logic trained under cocotb. A regression on the 27 array runs is evaluated",
             "at the Monte Carlo samples' factor values and compared with the Monte Carlo.", "",
             "The margin is twice the smaller distance from the trained instant to the 1e-12 walls of",
             "the bathtub. The eye height is the vertical opening at the trained instant at the slicer",
             "input, without noise or jitter, with each DFE branch taken apart. Both are taken for the",
             "worst bit on the worse channel, each on its own.", "",
             "## 1 Factors and cases", "",
             "Each factor has three levels in the array, nominal times (1 - range), 1 and (1 + range).",
             "The Monte Carlo draws the same factors independently from normal distributions with the",
             f"range at 3 sigma, {MC_SAMPLES} samples from the seed name `{MC_SEED}`. The array is the one",
             f"that pyDOE3 names {ARRAY_NAME}, which holds the 13 three-level columns of the standard",
             "L27(3^13). The factors and their columns are listed below.", "",
             "| Factor | Nominal | Range | Column |", "|---|---|---|---|"]
    nominal = {"strip": "stripline impedance", "package": "package impedance", "term": "60 ohm",
               "drive": "40 ohm"}
    for (name, _, span, meaning), col in zip(FACTORS, ARRAY_COLUMNS):
        lines.append(f"| {meaning} (`{name}`) | {nominal[name]} | ±{span * 100:.0f}% | {col + 1} |")
    lines += ["", "Each case has its own characterisation, and with it its own noise at the slicer input.",
              "The logic-trained margin at nominal is that of the model bench run that wrote the parameter",
              "file.", "",
              "| Corner | Wire | Noise (mV rms) | Nominal margin, logic training (UI) | Parameter file |",
              "|---|---|---|---|---|"]
    for case in cases:
        if "why" in case:
            lines.append(f"| {case['corner']} | {case['wire']} | missing | missing | missing |")
            continue
        bench = bench_figures(case["name"]).get("margin_ui")
        lines.append(f"| {case['corner']} | {case['wire']} | {case['noise_mv']:.2f} | "
                     f"{'missing' if bench is None else f'{bench:.3f}'} | "
                     f"params/{params_path(case['corner'], case['wire']).name} |")

    # regression against Monte Carlo
    lines += ["", "## 2 Regression against Monte Carlo", "",
              "The regression holds a constant and the linear and quadratic main effects of the four",
              "factors, nine coefficients fitted to the 27 runs by least squares. Its statistics at the",
              "Monte Carlo samples are given beside those of the Monte Carlo itself, with the range of",
              f"the 27 runs and the rms residual of the fit on them ({label(run_trees)}). A difference is",
              "the regression's figure less the Monte Carlo's, in percent of the latter.", "",
              "| Corner | Wire | Figure | MC mean | Reg. mean | Diff. (%) | MC std | Reg. std | Diff. (%) "
              "| MC min | Reg. min | MC max | Reg. max | L27 min | L27 max | Fit residual |",
              "|---" * 16 + "|"]
    notes = []
    for case in cases:
        if "why" in case:
            notes.append(f"- {case['corner']} wire {case['wire']}: {case['why']}")
            continue
        for kind, why in case["missing"].items():
            notes.append(f"- {case['corner']} wire {case['wire']}, {kind}: {why}")
        if "l27" not in case["rows"] or "mc" not in case["rows"]:
            continue
        array, samples = case["rows"]["l27"], case["rows"]["mc"]
        for key, title, fmt in SUMMARY:
            coefficients = fit(coded_of(array), column(array, key))
            mc = statistics(column(samples, key))
            reg = statistics(predict(coefficients, coded_of(samples)))
            runs = column(array, key)
            cells = [fmt.format(mc["mean"]), fmt.format(reg["mean"]), f"{percent(reg['mean'], mc['mean']):+.1f}",
                     fmt.format(mc["std"]), fmt.format(reg["std"]), f"{percent(reg['std'], mc['std']):+.1f}",
                     fmt.format(mc["min"]), fmt.format(reg["min"]), fmt.format(mc["max"]), fmt.format(reg["max"]),
                     fmt.format(runs.min()), fmt.format(runs.max()),
                     fmt.format(float(np.sqrt(np.mean((runs - predict(coefficients, coded_of(array))) ** 2))))]
            lines.append(f"| {case['corner']} | {case['wire']} | {title} | " + " | ".join(cells) + " |")

    # factor effects
    lines += ["", "## 3 Factor effects", "",
              "The mean trained margin of the nine array runs at each level of a factor is given below, in UI",
              f"({label(run_trees)}). doc/margin_scan.png draws these means with those of the eye height.",
              "", "| Corner | Wire | Factor | Low | Nominal | High |", "|---|---|---|---|---|---|"]
    for case in cases:
        if "l27" not in case.get("rows", {}):
            continue
        array = case["rows"]["l27"]
        for name, levels in effects(coded_of(array), column(array, "margin_ui")).items():
            lines.append(f"| {case['corner']} | {case['wire']} | {name} | "
                         + " | ".join(f"{value:.3f}" for value in levels) + " |")

    # training check
    lines += ["", "## 4 Logic training against the model's", "",
              "At nominal and at array runs 1, 14 and 27 of every case, the byte logic was also trained under",
              "cocotb on the model of the same board, and both sets of codes were measured the same way",
              f"({label({tree_of(RESULTS / 'check.csv')})}). A difference is the model training's figure less",
              "the logic training's. The CPU time of the logic training covers both channels, Icarus included.", "",
              "| Corner | Wire | Run | Margin, logic (UI) | Margin, model (UI) | Diff. (UI) "
              "| Height, logic (mV) | Height, model (mV) | Diff. (mV) | Logic training (CPU s) |",
              "|---" * 10 + "|"]
    pairs = {}
    for row in check_rows:
        pairs.setdefault((row["case"], row["run"]), {})[row["training"]] = row
    if not pairs:
        lines.append("| missing | | | | | | | | | |")
    for (name, run), found in pairs.items():
        corner, wire = split_case(name)
        logic, model = found.get("cocotb"), found.get("model")
        if not logic or not model:
            lines.append(f"| {corner} | {wire} | {run} | missing | | | | | | |")
            continue
        lines.append(f"| {corner} | {wire} | {run} | {logic['margin_ui']:.3f} | {model['margin_ui']:.3f} | "
                     f"{model['margin_ui'] - logic['margin_ui']:+.3f} | {logic['height_mv']:.1f} | "
                     f"{model['height_mv']:.1f} | {model['height_mv'] - logic['height_mv']:+.1f} | "
                     f"{logic['cpu_s']:.0f} |")

    logic_cpu = [row["cpu_s"] for row in check_rows if row["training"] == "cocotb"]
    model_cpu = [row["cpu_s"] for row in check_rows if row["training"] == "model"]
    if logic_cpu and model_cpu:
        boards = MC_SAMPLES * sum(1 for case in cases if "why" not in case)
        lines += ["", f"The logic training took {np.mean(logic_cpu):.0f} CPU s a board on average, so the "
                  f"{boards} Monte Carlo boards", f"of the cases run would take about "
                  f"{np.mean(logic_cpu) * boards / 3600:.0f} CPU hours with it. The model's training and the",
                  f"measurement of both channels took {np.mean(model_cpu):.1f} CPU s a board."]

    lines += ["", "## 5 Cases not run", ""]
    if notes:
        lines += ["These cases have no figures:", "", *notes]
    else:
        lines.append("Every case was run.")

    lines += ["", "## 6 Files", "",
              "Every folder `<corner>_wire<w>/` holds `nominal.csv`, `l27.csv` and `mc.csv`, one row a board",
              "with its coded factor values, scales and figures, and beside each a `.txt` with the tree and",
              "run time. `check.csv` holds the training comparison. `params/` holds each case's",
              "parameter file, generated by `benches/spread.py params` through the model bench, with",
              "its `command.txt`, `console.log` and the bench's `command.log`. `command.txt` and",
              "`console.log` here are those of the run that wrote the results.", "",
              "The stages of `make spread` are listed below.", "", "```",
              "benches/spread.py params --missing   # model bench of cases never tried, about 5 CPU min each",
              "benches/spread.py run                # nominal, array and Monte Carlo on the model",
              "benches/spread.py check              # cocotb training at nominal and array runs 1, 14, 27",
              "doc/plots/margin_scan.py runs/spread # doc/margin_scan.png",
              "benches/spread.py table              # this file; fails while a case is missing", "```", "",
              "`benches/spread.py params` without `--missing` characterises every case again, and `--force`",
              "makes `run` and `check` redo complete result files.", ""]
    return lines


def read_check():
    path = RESULTS / "check.csv"
    if not path.is_file():
        return []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != CHECK_COLUMNS:
            raise SpreadError("check.csv: unexpected columns")
        rows = []
        for row in reader:
            out = {key: row[key] for key in CHECK_COLUMNS[:3]}
            for key in CHECK_COLUMNS[3:]:
                try:
                    out[key] = float(row[key])
                except (TypeError, ValueError):
                    raise SpreadError(f"check.csv: {key} is {row[key]!r}, not a number") from None
            rows.append(out)
    return rows


def write_readme():
    cases = case_results()
    (RESULTS / "README.md").write_text("\n".join(readme_lines(cases, read_check())))
    missing = [case["name"] for case in cases if "why" in case or case["missing"]]
    return missing


def main(argv):
    if not argv or argv[0] not in ("params", "run", "check", "table"):
        raise SystemExit(__doc__)
    options = [arg for arg in argv[1:] if arg.startswith("--")]
    if set(options) - {"--force", "--missing"}:
        raise SystemExit(__doc__)
    force = "--force" in options
    if argv[0] == "params":
        return run_params([arg for arg in argv[1:] if arg not in options] or list(CORNERS),
                          force="--missing" not in options)
    if argv[0] == "run":
        kinds = [arg for arg in argv[1:] if arg not in options]
        if set(kinds) - set(sets()):
            raise SystemExit(__doc__)
        run_all(force, kinds)
    elif argv[0] == "check":
        run_check(force)
    missing = write_readme()
    for name in missing:
        print(f"{name}: figures missing, listed in runs/spread/README.md")
    return 1 if missing and argv[0] == "table" else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
