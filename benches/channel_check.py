#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel_check.py   ladder against telegrapher model, loss and pulse
# ------------------------------------------------------------------------------
import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
from stimulus import EDGE, pwl  # noqa: E402
from model.channel import CHANNELS, LOSS_FREQ, Channel, load  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
LIMITS = ROOT / "signoff/dq.limits.toml"

UI                = 71.43e-12
PULSE_START       = 50e-12
AC_POINTS         = 211
AC_STOP           = 21e9
TRAN_STOP         = {"long": 3.5e-9, "short": 2.0e-9}
TRAN_STEP         = 1e-12
CORNERS           = ("tt", "ss", "ff")

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
TARGET_DB         = {"long": 9.0, "short": 3.0}
LOSS_TOLERANCE_DB = 0.3
S21_LIMIT         = 0.05     # of |S21| at DC
PULSE_LIMIT       = 0.06     # of the model's pulse peak
CORNER_SPREAD_DB  = 1e-3


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def corner_header(name):
    """Model card and corner parameters of one corner of the locked limits."""
    with open(LIMITS, "rb") as handle:
        corners = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise spice.SimulationError(f"no corner {name} in {LIMITS}")
    c = corners[name]
    p = c["params"]
    return "\n".join([
        f".include {PDK / ('7nm_' + c['process'].upper() + '.pm')}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']} vddq={p['vddq']} rfac={p['rfac']} cfac={p['cfac']} wire={p['wire']}",
        f".include {ROOT / 'channel/channel.inc'}",
        "Vvddq vddq 0 {vddq}",
        "* KLU runs the long ladder about 40 % faster than the default solver",
        ".options klu noinit",
    ])


def lane_copy(tag, channel, victim="dc 0", aggressor="dc 0"):
    """One channel between its drivers and far-end terminations, nets ending in tag.

    The victim's controller end takes dram_rx, the same 250 fF and 60 ohm as
    pad_esd with rx_term but nominal at every corner.
    """
    return f"""
Vd{tag}   d{tag}    0 {victim}
Va{tag}   a{tag}    0 {aggressor}
Xd{tag}   d{tag}    dram{tag} 0 dram_driver
Xa1{tag}  a{tag}    a1d{tag}  0 aggressor_driver
Xa2{tag}  0         a2d{tag}  0 aggressor_driver
Xch{tag}  dram{tag} ctrl{tag} a1d{tag} a1c{tag} a2d{tag} a2c{tag} 0 {channel}
Xr{tag}   ctrl{tag} vddq 0 dram_rx
Xr1{tag}  a1c{tag}  vddq 0 aggressor_rx
Xr2{tag}  a2c{tag}  vddq 0 aggressor_rx
"""


def ac_deck(channel):
    """Victim-driven and aggressor-driven copies in one .ac sweep."""
    return f"""{channel} channel ac
{corner_header('tt')}
{lane_copy('v', channel, victim='dc 0 ac 1')}
{lane_copy('x', channel, aggressor='dc 0 ac 1')}
.control
ac lin {AC_POINTS} 1k {AC_STOP:g}
let through_re = real(v(ctrlv))
let through_im = imag(v(ctrlv))
let fext_re = real(v(ctrlx))
let fext_im = imag(v(ctrlx))
wrdata ac.txt through_re through_im fext_re fext_im
echo end_of_run
.endc
.end
"""


def tran_deck(channel):
    source = pwl([1, 0], UI, 0.0, 1.0, PULSE_START + EDGE / 2, EDGE, initial=0)
    return f"""{channel} channel pulse
{corner_header('tt')}
{lane_copy('v', channel, victim=source)}
.control
tran {TRAN_STEP:g} {TRAN_STOP[channel]:g} 0 {TRAN_STEP:g}
let pulse = v(ctrlv) - v(ctrlv)[0]
wrdata tran.txt pulse
echo end_of_run
.endc
.end
"""


def corner_deck(corner):
    """Both channels at one corner, near DC and at 7 GHz (ac lin 2 gives one point)."""
    lines = [f"channel loss at {corner}", corner_header(corner)]
    lines += [lane_copy(name, name, victim="dc 0 ac 1") for name in CHANNELS]
    lines += [".control", f"ac lin 3 1k {LOSS_FREQ:g}"]
    for name in CHANNELS:
        lines += [f"let h_{name} = mag(v(ctrl{name}))",
                  f"let loss_{name} = -20*log10(h_{name}[2]/h_{name}[0])",
                  f"print loss_{name}"]
    lines += ["echo end_of_run", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def ladder_ac(work):
    table = spice.read_table(Path(work) / "ac.txt")
    for key in ("frequency", "through_re", "through_im", "fext_re", "fext_im"):
        if key not in table:
            raise spice.SimulationError(f"{work}: ac table lacks {key}")
    f = table["frequency"]
    through = table["through_re"] + 1j * table["through_im"]
    fext = table["fext_re"] + 1j * table["fext_im"]
    return f, through, fext


def loss_at(f, h, f_loss=LOSS_FREQ):
    """Loss in dB at f_loss relative to the first point, which must be near DC."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h)
    if len(f) < 2 or len(f) != len(h) or not np.all(np.isfinite(h)):
        raise ValueError("garbled response")
    if f[0] > 1e6:
        raise ValueError(f"first point {f[0]:g} Hz is not near DC")
    k = int(np.argmin(np.abs(f - f_loss)))
    if abs(f[k] - f_loss) > 1e-3 * f_loss:
        raise ValueError(f"no point near {f_loss:g} Hz")
    if abs(h[0]) == 0:
        raise ValueError("zero response at DC")
    return -20 * np.log10(abs(h[k]) / abs(h[0]))


def s21_error(h_ladder, h_model, reference):
    """Worst magnitude difference as a fraction of the reference (|S21| at DC)."""
    a, b = np.abs(np.asarray(h_ladder)), np.abs(np.asarray(h_model))
    if a.shape != b.shape or a.size == 0 or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("garbled S21")
    if not reference > 0:
        raise ValueError("reference must be positive")
    return float(np.max(np.abs(a - b)) / reference)


def pulse_error(t, v, t_model, v_model):
    """Worst difference over the ladder's time span, as a fraction of the model's peak."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    t_model, v_model = np.asarray(t_model, dtype=float), np.asarray(v_model, dtype=float)
    if len(t) < 2 or len(t) != len(v) or not np.all(np.isfinite(v)):
        raise ValueError("garbled ladder pulse")
    if t[-1] > t_model[-1]:
        raise ValueError("model window shorter than the ladder run")
    peak = np.max(v_model)
    if not peak > 0:
        raise ValueError("model pulse has no positive peak")
    return float(np.max(np.abs(v - np.interp(t, t_model, v_model))) / peak)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run_ladders(folder, jobs=2):
    """Runs every deck and returns the ladder's results by name."""
    decks = [(f"ac_{name}", ac_deck(name)) for name in CHANNELS]
    decks += [(f"tran_{name}", tran_deck(name)) for name in CHANNELS]
    decks += [(f"corner_{corner}", corner_deck(corner)) for corner in CORNERS]
    results = spice.run_all(jobs, folder, decks)
    return {name: result for (name, _), result in zip(decks, results)}


def judge(figures):
    """Failure messages for a dict of the printed figures; a missing one raises."""
    expected = [f"{kind}_{name}_db" for kind in ("loss", "model_loss") for name in CHANNELS]
    expected += [f"loss_{name}_db_{corner}" for name in CHANNELS for corner in CORNERS]
    expected += ["worst_s21_error", "worst_pulse_error"]
    missing = [key for key in expected if key not in figures]
    if missing:
        raise ValueError("missing figures " + " ".join(missing))
    for key in expected:
        if not np.isfinite(figures[key]):
            raise ValueError(f"{key} is not finite")

    failures = []
    for name in CHANNELS:
        for kind in ("loss", "model_loss"):
            value = figures[f"{kind}_{name}_db"]
            if abs(value - TARGET_DB[name]) > LOSS_TOLERANCE_DB:
                failures.append(f"{kind} of {name} is {value:.3f} dB, "
                                f"target {TARGET_DB[name]} +- {LOSS_TOLERANCE_DB}")
        by_corner = [figures[f"loss_{name}_db_{corner}"] for corner in CORNERS]
        if max(by_corner) - min(by_corner) > CORNER_SPREAD_DB:
            failures.append(f"loss of {name} moves {max(by_corner) - min(by_corner):.4f} dB "
                            "over the corners")
    if figures["worst_s21_error"] > S21_LIMIT:
        failures.append(f"S21 error {figures['worst_s21_error']:.4f} above {S21_LIMIT}")
    if figures["worst_pulse_error"] > PULSE_LIMIT:
        failures.append(f"pulse error {figures['worst_pulse_error']:.4f} above {PULSE_LIMIT}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel ladder check")
    parser.add_argument("--folder", default=str(ROOT / "build/channel_check"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    runs = run_ladders(args.folder, args.jobs)
    params = load()
    figures = {}

    def record(key, value):
        figures[key] = float(value)
        spice.emit(key, value)

    s21_worst, pulse_worst = 0.0, 0.0
    for name in CHANNELS:
        model = Channel(name, params)

        # loss and S21
        f, through, fext = ladder_ac(runs[f"ac_{name}"][1])
        model_through = model.through(np.concatenate([[0.0], f[1:]]))
        model_fext = model.fext(f)
        reference = abs(model_through[0])
        s21 = max(s21_error(through, model_through, reference),
                  s21_error(fext, model_fext, reference))
        s21_worst = max(s21_worst, s21)
        record(f"loss_{name}_db", loss_at(f, through))
        record(f"model_loss_{name}_db", model.loss_db())
        record(f"s21_error_{name}", s21)

        # pulse
        table = spice.read_table(Path(runs[f"tran_{name}"][1]) / "tran.txt")
        if "time" not in table or "pulse" not in table:
            raise spice.SimulationError(f"tran_{name}: table lacks time or pulse")
        t_model, v_model = model.pulse(UI, EDGE, start=PULSE_START)
        error = pulse_error(table["time"], table["pulse"], t_model, v_model)
        pulse_worst = max(pulse_worst, error)
        record(f"pulse_peak_{name}", np.max(table["pulse"]))
        record(f"pulse_error_{name}", error)

    record("worst_s21_error", s21_worst)
    record("worst_pulse_error", pulse_worst)

    # same loss at every corner header
    for corner in CORNERS:
        values = spice.values(runs[f"corner_{corner}"][0])
        for name in CHANNELS:
            if f"loss_{name}" not in values:
                raise spice.SimulationError(f"corner_{corner}: no loss_{name}")
            record(f"loss_{name}_db_{corner}", values[f"loss_{name}"])

    failures = judge(figures)
    for message in failures:
        print(f"channel_check failed: {message}", file=sys.stderr, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        spice.fail(str(exc))
