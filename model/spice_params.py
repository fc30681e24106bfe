# ------------------------------------------------------------------------------
# spice_params.py   strict reader and writer of .param files
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

CORNER_FREE = "none"
END_LINE = "* end"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)
PARAM_LINE = re.compile(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*(?:\$\s.*)?$", re.I)
CORNER_LINE = re.compile(r"^\*\s*corner\s*:\s*(\S+)\s*$", re.I)


class ParamError(ValueError):
    pass


def spice_number(text):
    """One SPICE number such as 250f, 1meg or -3.2e-3; anything else raises."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ParamError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    if not math.isfinite(value):
        raise ParamError(f"not a finite number: {text!r}")
    return value


def parse_params(text, source="<text>", keys=None, corner=None):
    """Parses .param text into a dict of floats with lower-case keys.

    corner None expects a corner-free file (stamp 'none'); a corner name expects
    exactly that stamp. keys, when given, is the exact set the file must hold.
    """
    if not text.endswith("\n"):
        raise ParamError(f"{source}: truncated (no final newline)")
    lines = text.splitlines()
    body = [line.strip() for line in lines if line.strip()]
    if not body or body[-1].lower() != END_LINE:
        raise ParamError(f"{source}: truncated (last line is not '{END_LINE}')")

    values = {}
    stamps = []
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.lower() == END_LINE:
            continue
        stamp = CORNER_LINE.match(line)
        if stamp:
            stamps.append(stamp.group(1).lower())
            continue
        if line.startswith("*"):
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise ParamError(f"{source}:{number}: unknown token in {line!r}")
        key = match.group(1).lower()
        if key in values:
            raise ParamError(f"{source}:{number}: duplicate key {key}")
        try:
            values[key] = spice_number(match.group(2))
        except ParamError as exc:
            raise ParamError(f"{source}:{number}: {exc}") from None

    # corner stamp
    if len(stamps) != 1:
        raise ParamError(f"{source}: needs exactly one '* corner:' stamp, found {len(stamps)}")
    wanted = CORNER_FREE if corner is None else corner.lower()
    if stamps[0] != wanted:
        raise ParamError(f"{source}: stamped for corner {stamps[0]}, expected {wanted}")

    # key set
    if keys is not None:
        keys = {k.lower() for k in keys}
        missing = sorted(keys - values.keys())
        extra = sorted(values.keys() - keys)
        if missing:
            raise ParamError(f"{source}: missing keys {' '.join(missing)}")
        if extra:
            raise ParamError(f"{source}: unexpected keys {' '.join(extra)}")
    return values


def read_params(path, keys=None, corner=None):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"missing parameter file {path}")
    return parse_params(path.read_text(), str(path), keys, corner)


def format_params(values, corner, title):
    """Text of a .param file that read_params takes back unchanged."""
    if not values:
        raise ParamError("no values to write")
    lines = ["* " + "-" * 78, f"* {title}", "* " + "-" * 78,
             f"* corner: {corner or CORNER_FREE}"]
    width = max(len(k) for k in values)
    for key, value in values.items():
        value = float(value)
        if not math.isfinite(value):
            raise ParamError(f"{key} is not finite")
        lines.append(f".param {key:<{width}} = {value:.9g}")
    lines.append(END_LINE)
    return "\n".join(lines) + "\n"


def write_params(path, values, corner, title):
    text = format_params(values, corner, title)
    parse_params(text, str(path), keys=values.keys(), corner=corner)
    Path(path).write_text(text)
