#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# report.py   the model's figures for one corner's parameters
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import params as model_params  # noqa: E402
from model.byte import CHANNELS, JITTER_RMS, LANE_BIT, Byte, model_label  # noqa: E402
from model.params import UI  # noqa: E402


def figures(params, channel, bit=LANE_BIT, codes=None, count=None, byte=None):
    """Tap, eye, centres and trained margin of one bit on one channel.

    codes default to the model's own best codes; give the logic's codes to
    count its training error against the margin.
    """
    byte = byte or Byte(params, channel)
    if codes is None:
        best = byte.best_all(count=count)[bit]
        codes = {"phase": best["phase"], "vref": best["vref"], "dac": byte.trained_dac(bit),
                 "dfe_en": int(byte.dfe_on())}
    eye = byte.eye(bit, codes, count=count)
    return {
        "tap_code": byte.tap_code(),
        "tap_mv": byte.tap_volts() * 1e3,
        "phase": codes["phase"],
        "vref": codes["vref"],
        "eye_even_ui": eye.width_ui["even"],
        "eye_odd_ui": eye.width_ui["odd"],
        "eye_height_even_ui": eye.height_width_ui["even"],
        "eye_height_odd_ui": eye.height_width_ui["odd"],
        "centre_even_ps": None if eye.centre["even"] is None else eye.centre["even"] * 1e12,
        "centre_odd_ps": None if eye.centre["odd"] is None else eye.centre["odd"] * 1e12,
        "margin_ui": eye.margin_ui,
        "eye": eye,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="model figures of one corner")
    parser.add_argument("params", type=Path, help="characterisation .param file of the corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--bit", type=int, default=LANE_BIT)
    args = parser.parse_args(argv)
    params = model_params.read(args.params, args.corner)
    print(f"# {model_label(params['noise_rms'], JITTER_RMS)}, from {args.params.name} ({args.corner})")
    print("# centres are from the trained instant, eyes and margin in UI of "
          f"{UI * 1e12:.2f} ps")
    margins = []
    for channel in CHANNELS:
        found = figures(params, channel, args.bit)
        margins.append(found["margin_ui"])
        for name, value in found.items():
            if name == "eye":
                continue
            shown = "none" if value is None else (f"{value:.4g}" if isinstance(value, float) else value)
            print(f"{channel}.{name} = {shown}")
    print(f"margin_ui = {min(margins):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
