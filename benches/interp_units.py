#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# interp_units.py   interpolator unit table, weight decode and netlist
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "blocks" / "interp.sp"

WEIGHTS = 64                       # weights in one quadrant
HALF = WEIGHTS // 2                # weights below w5, mirrored above it
SEGMENTS = HALF // 4               # thermometer segments of four weights
FINS_PER_UNIT = 8                  # fins of one average weight step
TOTAL_FINS = (WEIGHTS - 1) * FINS_PER_UNIT
REF_FINS = 60                      # about 7.8 uA on eight unit fins at tt
HALF_FINS = 2                      # a quarter of a unit, for the boundary step

# b share against u = (w + 0.5)/64 is u + sum a_k sin(2 pi k u)
LAW = (0.02483, -0.00300, 0.00213, -0.00162)

# fins of bit 0 and bit 1 of each low-bit set
SETS = {"fine": (6, 13), "coarse": (8, 17)}

# low-bit set in use in each segment below w5; a set sits on tail a before its
# first segment and on tail b after its last one
SEGMENT_SET = ("coarse",) * 6 + ("fine",) * 2


# ------------------------------------------------------------------------------
# Law
# ------------------------------------------------------------------------------

def sine_law(u):
    """b share that makes the phase linear between two sinusoids a quadrant apart."""
    angle = np.asarray(u, dtype=float) * np.pi / 2
    return np.sin(angle) / (np.sin(angle) + np.cos(angle))


def law(u, terms=LAW):
    u = np.asarray(u, dtype=float)
    return u + sum(a * np.sin(2 * np.pi * (k + 1) * u) for k, a in enumerate(terms))


def target_fins(terms=LAW):
    """Switched fins wanted on tail b at each weight, none at 0 and all at 63."""
    share = law((np.arange(WEIGHTS) + 0.5) / WEIGHTS, terms)
    if np.any(np.diff(share) <= 0):
        raise ValueError("the law must rise with the weight")
    return TOTAL_FINS * (share - share[0]) / (share[-1] - share[0])


# ------------------------------------------------------------------------------
# Decode
# ------------------------------------------------------------------------------

def _check_weight(weight):
    if isinstance(weight, bool) or not isinstance(weight, (int, np.integer)) or not 0 <= weight < WEIGHTS:
        raise ValueError(f"weight must be an integer from 0 to 63, not {weight!r}")
    return int(weight)


def set_levels(segment, low, segment_set=SEGMENT_SET):
    """Levels of every low-bit unit in a segment with low bits low."""
    levels = {}
    for name in sorted(set(segment_set)):
        if segment_set[segment] == name:
            bits = (low & 1, low >> 1 & 1)
        elif name in segment_set[:segment]:
            bits = (1, 1)
        else:
            bits = (0, 0)
        levels.update({f"{name}0": bits[0], f"{name}1": bits[1]})
    return levels


def lower_levels(weight, segment_set=SEGMENT_SET):
    """Thermometer and low-bit units on tail b for a weight below w5."""
    segment, low = weight >> 2, weight & 3
    levels = {f"t{k}": int(segment >= k) for k in range(1, SEGMENTS)}
    levels.update(set_levels(segment, low, segment_set))
    return levels


def unit_levels(weight, segment_set=SEGMENT_SET):
    """1 for every unit on tail b at a weight.

    Below 32 the thermometer and low-bit units count up. From 32 the w5 unit
    is on tail b and every other unit takes the complement of its level at
    63 - w, so the upper half of the quadrant reuses the units of the lower
    half in mirror order, as the symmetric law allows.
    """
    weight = _check_weight(weight)
    if weight < HALF:
        levels = lower_levels(weight, segment_set)
        levels["w5"] = 0
    else:
        levels = {name: 1 - level for name, level in lower_levels(WEIGHTS - 1 - weight, segment_set).items()}
        levels["w5"] = 1
    return levels


def unit_names(segment_set=SEGMENT_SET):
    return list(unit_levels(0, segment_set))


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def set_fins(segment, low, sets=SETS, segment_set=SEGMENT_SET):
    levels = set_levels(segment, low, segment_set)
    return sum(sets[name][bit] * levels[f"{name}{bit}"] for name in sets for bit in (0, 1))


def unit_table(terms=LAW, sets=SETS, segment_set=SEGMENT_SET):
    """Fins of thermometer units t1 to t7 and of the w5 unit.

    Each segment's level is the rounded best fit to its four wanted weights,
    so the rounding error never piles up. The lower units together hold the
    share wanted at w = 31 and w5 holds the rest, which the law's symmetry
    makes the share wanted at w = 32.
    """
    wanted = target_fins(terms)
    lower = int(round((wanted[HALF - 1] + TOTAL_FINS - wanted[HALF]) / 2))
    level = np.zeros(SEGMENTS)
    for segment in range(SEGMENTS):
        low = np.array([set_fins(segment, j, sets, segment_set) for j in range(4)])
        level[segment] = np.round(np.mean(wanted[4 * segment:4 * segment + 4] - low))
    level[0] = 0
    level[-1] = lower - set_fins(SEGMENTS - 1, 3, sets, segment_set)
    units = np.diff(level).astype(int)
    if np.any(units < 1):
        raise ValueError("a thermometer unit would have no fins")
    table = {f"t{k}": int(fins) for k, fins in enumerate(units, start=1)}
    table["w5"] = int(TOTAL_FINS - lower)
    if np.any(np.diff(built_fins(table, sets, segment_set)) <= 0):
        raise ValueError("the unit table does not rise with every weight")
    return table


def built_fins(table, sets=SETS, segment_set=SEGMENT_SET):
    """Switched fins on tail b at each weight."""
    fins = dict(table)
    fins.update({f"{name}{bit}": sets[name][bit] for name in sets for bit in (0, 1)})
    return np.array([sum(fins[name] * level for name, level in unit_levels(w, segment_set).items())
                     for w in range(WEIGHTS)])


def built_share(table, sets=SETS, segment_set=SEGMENT_SET, half=HALF_FINS):
    """b share of the tail current at each weight, half units included."""
    return (half + built_fins(table, sets, segment_set)) / (2 * half + TOTAL_FINS)


# ------------------------------------------------------------------------------
# Fit to measured tables
# ------------------------------------------------------------------------------

def predict(phase, share_built, share_new):
    """Phase by code when the b share at each weight moves from share_built to share_new.

    Each quadrant's measured phase is taken as a function of the b share alone
    and read at the new share.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.shape != (4 * WEIGHTS,) or not np.all(np.isfinite(phase)):
        raise ValueError("a phase table holds 256 finite values")
    code = np.arange(4 * WEIGHTS)
    weight = (code & 63) ^ (63 * (code >> 6 & 1))
    out = np.empty_like(phase)
    for quadrant in range(4):
        part = slice(WEIGHTS * quadrant, WEIGHTS * (quadrant + 1))
        built = np.asarray(share_built)[weight[part]]
        order = np.argsort(built)
        out[part] = np.interp(np.asarray(share_new)[weight[part]], built[order], phase[part][order])
    return out


def worst(tables, share_built, share_new):
    """Largest INL (degrees) and step (ps) over the tables at a new share."""
    from mixer_decks import inl_degrees, largest_step
    predicted = [predict(table, share_built, share_new) for table in tables]
    return (max(inl_degrees(p) for p in predicted),
            max(largest_step(p) for p in predicted) * 1e12)


def law_share(terms):
    return (HALF_FINS + target_fins(terms)) / (2 * HALF_FINS + TOTAL_FINS)


def fit(tables, share_built, step_range=(0.25, 1.25)):
    """Law terms, low-bit sets and segment sets that least the worst INL.

    The terms are fitted to the unrounded law first. The sets are then searched
    with rounding, the fine set taking the segments next to w5, and a predicted
    step outside step_range (ps) counts against a choice.
    """
    from scipy.optimize import minimize
    from mixer_decks import code_steps, inl_degrees

    def cost(terms):
        try:
            return worst(tables, share_built, law_share(terms))[0]
        except ValueError:
            return 1e3

    result = minimize(cost, np.array(LAW), method="Nelder-Mead",
                      options={"maxiter": 2000, "xatol": 1e-6, "fatol": 1e-4})
    terms = tuple(float(a) for a in np.round(result.x, 5))
    best = None
    for fine in range(FINS_PER_UNIT // 2, FINS_PER_UNIT + 1):
        for coarse in range(fine + 1, 3 * FINS_PER_UNIT // 2 + 1):
            for edge in range(1, SEGMENTS):
                segment_set = ("coarse",) * edge + ("fine",) * (SEGMENTS - edge)
                for fine_carry in (-1, 0, 1):
                    for coarse_carry in (-1, 0, 1):
                        sets = {"fine": (fine, 2 * fine + fine_carry),
                                "coarse": (coarse, 2 * coarse + coarse_carry)}
                        try:
                            table = unit_table(terms, sets, segment_set)
                        except ValueError:
                            continue
                        share = built_share(table, sets, segment_set)
                        predicted = [predict(t, share_built, share) for t in tables]
                        steps = np.concatenate([code_steps(p) for p in predicted]) * 1e12
                        inl = max(inl_degrees(p) for p in predicted)
                        score = inl + 10 * (max(0.0, step_range[0] - steps.min())
                                            + max(0.0, steps.max() - step_range[1]))
                        if best is None or score < best[0]:
                            best = (score, sets, segment_set, inl, steps.min(), steps.max())
    if best is None:
        raise ValueError("no set sizes give a rising table")
    _, sets, segment_set, inl, low, high = best
    return terms, sets, segment_set, inl, (low, high)


def read_table(path):
    """Phase by code (s) from a file of code and phase (ps) lines."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape != (4 * WEIGHTS, 2) or not np.array_equal(rows[:, 0], np.arange(4 * WEIGHTS)):
        raise ValueError(f"{path}: expected 256 lines of code and phase")
    return rows[:, 1] * 1e-12


def write_tables(bench, out):
    """Receive phase tables of a mixer bench folder, one file a corner, as code and ps."""
    from types import SimpleNamespace
    from mixer_decks import Sweep, sweep_deck

    written = []
    for sweep in sorted(Path(bench).glob("spec/mixer/*/mixer/rx_sweep")):
        folder = sweep.parent.parent
        header = (folder / "header.spice").read_text().splitlines()
        vdd = float(next(line for line in header if line.startswith(".param vdd=")).split("=")[1])
        corner = SimpleNamespace(name=folder.name, vdd=vdd, includes=lambda *tops: "")
        _, expected, changes = sweep_deck(corner, "rx")
        phase = Sweep(sweep, expected, changes, vdd).phase
        path = Path(out) / f"rx_phase_{folder.name}.txt"
        path.write_text("".join(f"{code} {value * 1e12:.4f}\n" for code, value in enumerate(phase)))
        written.append(path)
    if not written:
        raise ValueError(f"no receive sweep under {bench}")
    return written


def read_share(path):
    share = np.loadtxt(path)
    if share.shape != (WEIGHTS,) or np.any(np.diff(share) <= 0):
        raise ValueError(f"{path}: expected 64 rising b shares")
    return share


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def device(name, drain, gate, source, kind, fins, note=""):
    geometry = f"asej={{{fins}*fin_a}} adej={{{fins}*fin_a}} psej={{{fins}*fin_p}} pdej={{{fins}*fin_p}}"
    line = f"{name:<10} {drain:<9} {gate:<9} {source:<9} vss  {kind:<9} l=20n nfin={fins:<3} {geometry}"
    return f"{line}  $ {note}" if note else line


def ruled(title):
    rule = "* " + "-" * 78
    return [rule, f"* {title}", rule]


def port_names(segment_set=SEGMENT_SET):
    names = unit_names(segment_set)
    return names + [f"{name}n" for name in names]


def switch_fins(fins):
    return max(1, int(round(fins / FINS_PER_UNIT)))


def netlist(table, sets=SETS, segment_set=SEGMENT_SET):
    ports = port_names(segment_set)
    fins = dict(table)
    fins.update({f"{name}{bit}": sets[name][bit] for name in sets for bit in (0, 1)})
    lines = ruled("interp.sp   two-pair CML interpolator with sine-law units")
    lines += [
        "* Written by benches/interp_units.py from its law and unit table; edit there.",
        "*",
        "* Below w = 32, thermometer unit tk is on tail b from segment k (w >> 2 >= k),",
        "* and the two low bits steer one of two binary sets, fine or coarse, chosen",
        "* by segment so that its step suits the law there. A set waits on tail a",
        "* before its first segment and on tail b after its last. From w = 32 the w5",
        "* unit is on tail b and every other unit takes the complement of its level",
        "* at 63 - w, which the symmetric law allows. The pins carry each line and",
        "* its complement from the flops of phase_decode in the slice logic.",
        "*",
        "* Every unit is a source under its own cascode with a static gate, and the",
        "* switches above take full-swing gates. vcas sits one Rdrop drop above vbias.",
        "",
        ".subckt interp a ab b bb",
    ]
    for start in range(0, len(ports), 12):
        lines.append("+ " + " ".join(ports[start:start + 12]))
    lines += ["+ outp outn vdd vss dvt_a=0 dvt_b=0", ""]

    lines += ruled("Loads and pairs")
    pair = "asej={24*fin_a} adej={24*fin_a} psej={24*fin_p} pdej={24*fin_p}"
    lines += [
        "Rlp        vdd       outp      {650*rfac}",
        "Rln        vdd       outn      {650*rfac}",
        f"Npa_p      outn      a         ta        vss  nmos_slvt l=20n nfin=24  {pair}  "
        "delvtrand={dvt_a}  $ tail stays above 0.25 V",
        f"Npa_n      outp      ab        ta        vss  nmos_slvt l=20n nfin=24  {pair}  $ matches Npa_p",
        f"Npb_p      outn      b         tb        vss  nmos_slvt l=20n nfin=24  {pair}  "
        "delvtrand={dvt_b}  $ tail stays above 0.25 V",
        f"Npb_n      outp      bb        tb        vss  nmos_slvt l=20n nfin=24  {pair}  $ matches Npb_p",
        "",
    ]

    lines += ruled("Unit and cascode bias")
    lines += [
        "Rref       vdd       vcas      {5k*rfac}",
        "Rdrop      vcas      vbias     {1.5k*rfac}",
        device("Nref", "vbias", "vbias", "vss", "nmos_lvt", REF_FINS),
        "Ccas       vcas      vss       {100f*cfac}",
        "",
    ]

    lines += ruled("Half units")
    for side in ("a", "b"):
        lines += [device(f"Nh{side}_c", f"t{side}", "vcas", f"h{side}", "nmos_lvt", HALF_FINS, "cascode"),
                  device(f"Nh{side}_s", f"h{side}", "vbias", "vss", "nmos_lvt", HALF_FINS)]
    lines.append("")

    lines += ruled("Switched units")
    for name in unit_names(segment_set):
        size = fins[name]
        lines += [
            device(f"Nu_{name}", f"u_{name}", "vbias", "vss", "nmos_lvt", size),
            device(f"Nc_{name}", f"k_{name}", "vcas", f"u_{name}", "nmos_lvt", size),
            device(f"Nsa_{name}", "ta", f"{name}n", f"k_{name}", "nmos_lvt", switch_fins(size)),
            device(f"Nsb_{name}", "tb", name, f"k_{name}", "nmos_lvt", switch_fins(size)),
        ]
    lines.append("")

    lines += ruled("Wire load")
    nodes = ["ta", "tb", "ha", "hb", "vbias", "vcas"]
    nodes += [f"{prefix}_{name}" for name in unit_names(segment_set) for prefix in ("u", "k")]
    lines += [f"Cw_{node:<10} {node:<9} vss       {{cw_local}}" for node in nodes]
    lines += ["Cw_outp     outp      vss       {cw_clock}",
              "Cw_outn     outn      vss       {cw_clock}",
              "", ".ends interp", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes blocks/interp.sp from the unit table")
    parser.add_argument("--check", action="store_true", help="fail if blocks/interp.sp differs")
    parser.add_argument("--fit", type=Path, metavar="FOLDER",
                        help="fit to the rx_phase_*.txt tables and share.txt in FOLDER")
    parser.add_argument("--share", type=Path, metavar="FILE",
                        help="write the b share by weight of the current table")
    parser.add_argument("--tables", type=Path, nargs=2, metavar=("BENCH", "OUT"),
                        help="write the receive phase tables of a mixer bench folder to OUT")
    args = parser.parse_args(argv)
    if args.tables:
        for path in write_tables(*args.tables):
            print(path)
        return
    if args.fit:
        tables = [read_table(path) for path in sorted(args.fit.glob("rx_phase_*.txt"))]
        if not tables:
            sys.exit(f"no rx_phase_*.txt in {args.fit}")
        terms, sets, segment_set, inl, steps = fit(tables, read_share(args.fit / "share.txt"))
        print(f"LAW = {terms}\nSETS = {sets}\nSEGMENT_SET = {segment_set}")
        print(f"predicted worst INL {inl:.2f} deg, steps {steps[0]:.3f} ps to {steps[1]:.3f} ps")
        return
    if args.share:
        share = built_share(unit_table())
        args.share.write_text("".join(f"{value:.6f}\n" for value in share))
        return
    table = unit_table()
    text = netlist(table)
    if args.check:
        if TARGET.read_text() != text:
            sys.exit(f"{TARGET} differs from the table of interp_units.py")
        return
    TARGET.write_text(text)
    print(" ".join(f"{name}={fins}" for name, fins in table.items()))


if __name__ == "__main__":
    main()
