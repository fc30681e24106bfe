#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# nominal_params.py   writes nominal_tt.param for the logic bench
# ------------------------------------------------------------------------------
"""Nominal characterisation parameters, typed in from the design targets.

None of these values comes from a simulation. They let the logic bench run on
the stand-in front end with every key of the parameter set present.
Run from the repository root: python3 tests/cases/nominal_params.py
"""
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.spice_params import format_params  # noqa: E402

OUTPUT = Path(__file__).with_name("nominal_tt.param")
TITLE = "nominal_tt.param   written by nominal_params.py from design targets, not simulated"

VDDQ = 0.70
CODE = 1.0 / (7e9 * 256)
VREF_CODES = [0, 9, 18, 27, 36, 45, 54, 63]


def vref_level(code):
    return VDDQ * (0.55 + 0.35 * code / 63)


def nominal():
    values = {"vdd": 0.70, "vddq": VDDQ, "temp": 25.0}

    # mixer: 80 ps to the slicer pins at code 0, one code a step
    for code in range(256):
        values[f"rx_phase_{code}"] = 80e-12 + code * CODE
    values["rx_spacing"] = 1.0 / 14e9
    values["aperture"] = 10e-12
    values["aperture_width"] = 8e-12

    # preamp: gain 1.75 over the VREF range, one pole at 10 GHz and 15 ps
    for index, code in enumerate(VREF_CODES):
        values[f"pre_vref_{index}"] = vref_level(code)
        values[f"pre_gain_{index}"] = 1.75
    values["pre_clip"] = 0.25
    for index in range(41):
        frequency = 10e6 * (50e9 / 10e6) ** (index / 40)
        ratio = frequency / 10e9
        values[f"pre_ac_f_{index}"] = frequency
        values[f"pre_ac_mag_{index}"] = 1.75 / math.sqrt(1 + ratio * ratio)
        values[f"pre_ac_ph_{index}"] = -math.atan(ratio) - 2 * math.pi * frequency * 15e-12

    values["term_r"] = 60.0
    values["pad_c"] = 250e-15

    # threshold DAC and the lane's slicer paths
    values["dac_lsb"] = 1.25e-3
    values["trim_eh"] = 3.4
    values["trim_el"] = -5.2
    values["trim_oh"] = 7.6
    values["trim_ol"] = -2.3
    values["noise_rms"] = 1.0e-3

    for code in range(64):
        values[f"vref_{code}"] = vref_level(code)
    values["vref_tau"] = 0.8e-9

    # ZQ: 240 ohm replica near code 32.4, driver 40 ohm there
    for code in range(64):
        replica = 240.0 * 32.4 / max(code, 0.01)
        values[f"zq_v_{code}"] = VDDQ * replica / (replica + 240.0)
        values[f"drv_ohm_{code}"] = 40.0 * 32.4 / max(code, 0.01)
    values["zq_offset"] = 5e-3
    return values


def main():
    OUTPUT.write_text(format_params(nominal(), "tt", TITLE))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
