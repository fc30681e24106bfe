#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# probe.py   preamp stage gains at locked and crossed corners
# ------------------------------------------------------------------------------
"""Usage: probe.py [VARIANT]. Writes results.txt or results_VARIANT.txt beside this file.

A variant is blocks/preamp.sp with the line edits listed in VARIANTS, for
trials only; decks and the edited copy go to build/crossed/preamp_probe/.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
WORK = ROOT / "build/crossed/preamp_probe"
LOAD = "4f"                     # each output, in place of four slicers and wire

# name                  process  temp  vdd    rfac  cfac
CASES = {
    "ss":                 ("ss", 100, 0.665, 1.15, 1.15),
    "ss_passives_nominal": ("ss", 100, 0.665, 1.00, 1.00),
    "slow_passives_low":  ("ss", 100, 0.665, 0.85, 0.85),
    "slow_cold":          ("ss", 0,   0.665, 1.15, 1.15),
    "fast_hot_low":       ("ff", 100, 0.665, 0.85, 0.85),
    "ff":                 ("ff", 0,   0.735, 0.85, 0.85),
    "ff_passives_nominal": ("ff", 0,   0.735, 1.00, 1.00),
    "ff_r_high_c_low":    ("ff", 0,   0.735, 1.15, 0.85),
    "ff_r_low_c_high":    ("ff", 0,   0.735, 0.85, 1.15),
    "fast_passives_high": ("ff", 0,   0.735, 1.15, 1.15),
}

INPUT_96 = "nfin=96  asej={96*fin_a}  adej={96*fin_a}  psej={96*fin_p}  pdej={96*fin_p}"
VARIANTS = {
    "cd1_40f":        [("Cd1     s1p    s1n    {80f*cfac}", "Cd1     s1p    s1n    {40f*cfac}")],
    "input_160_fins": [(INPUT_96, INPUT_96.replace("96", "160"))],
}


def edited_preamp(variant):
    text = (ROOT / "blocks/preamp.sp").read_text()
    for old, new in VARIANTS[variant]:
        if text.count(old) != 2 if old == INPUT_96 else text.count(old) != 1:
            raise SystemExit(f"variant {variant}: line not found as expected: {old}")
        text = text.replace(old, new)
    path = WORK / f"preamp_{variant}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def deck(process, temp, vdd, rfac, cfac, preamp=ROOT / "blocks/preamp.sp"):
    card = spice.OSDI.parents[1] / f"ngspice/7nm_{process.upper()}.pm"
    low, high = 0.7 * vdd - 2e-3, 0.7 * vdd + 2e-3
    return f"""* preamp probe {process} {temp} {vdd} {rfac} {cfac}
.include {card}
.temp {temp}
.param vdd={vdd} vddq={vdd} rfac={rfac} cfac={cfac} wire=1
.include {ROOT / 'blocks/top/rules.inc'}
.include {preamp}

Vdd  vdd  0 {{vdd}}
Vref vref 0 {{0.7*vddq}}
Vin  in   0 dc {{0.7*vddq}} ac 1
Xpre in vref 0 outp outn 0 vdd 0 preamp
Clp  outp 0 {LOAD}
Cln  outn 0 {LOAD}

.control
op
let supply_ua = -1e6*i(vdd)
let drop_mv = 1e3*(v(vdd)-v(xpre.o1p))
print supply_ua drop_mv
dc vin {low:.6f} {high:.6f} 0.0005
wrdata dc.txt v(xpre.o1p)-v(xpre.o1n) v(outp)-v(outn)
ac dec 40 1e8 1e11
let response = mag(v(outp)-v(outn))
wrdata ac.txt response
echo end_of_run
.endc
.end
"""


def figures(log, work):
    found = spice.values(log)
    if missing := {"drop_mv", "supply_ua"} - set(found):
        raise spice.SimulationError(f"{work}: no {', '.join(sorted(missing))} in the log")
    dc = spice.read_table(work / "dc.txt")
    ac = spice.read_table(work / "ac.txt")
    sweep = dc["v-sweep"]
    middle = len(sweep) // 2
    first = np.gradient(dc["v(xpre.o1p)-v(xpre.o1n)"], sweep)[middle]
    total = np.gradient(dc["v(outp)-v(outn)"], sweep)[middle]
    peak = int(np.argmax(ac["response"]))
    return (first, total / first, total, ac["response"][peak], ac["frequency"][peak] / 1e9,
            found["drop_mv"], found["supply_ua"])


def main(argv):
    variant = argv[1] if len(argv) > 1 else None
    if variant is not None and variant not in VARIANTS:
        raise SystemExit("usage: probe.py [" + "|".join(VARIANTS) + "]")
    preamp = edited_preamp(variant) if variant else ROOT / "blocks/preamp.sp"
    folder = WORK / (variant or "as_drawn")
    results = spice.run_all(3, folder, [(name, deck(*case, preamp)) for name, case in CASES.items()])
    rows = [(name, case, figures(*result)) for (name, case), result in zip(CASES.items(), results)]
    source = f"blocks/preamp.sp with variant {variant}" if variant else "blocks/preamp.sp"
    lines = [f"# runs/crossed/preamp_probe/probe.py on {source} (schematic, preamp alone,",
             f"# ideal vref at 0.7 vddq, {LOAD} on each output, no mismatch)",
             f"{'case':<21}{'proc':>5}{'temp':>6}{'vdd':>7}{'rfac':>6}{'cfac':>6}"
             f"{'stage1':>8}{'stage2':>8}{'dc':>8}{'peak':>8}{'f_GHz':>7}{'drop_mV':>9}{'I_uA':>8}"]
    for name, (process, temp, vdd, rfac, cfac), (first, second, total, peak, where, drop, supply) in rows:
        lines.append(f"{name:<21}{process:>5}{temp:>6}{vdd:>7.3f}{rfac:>6.2f}{cfac:>6.2f}"
                     f"{first:>8.3f}{second:>8.3f}{total:>8.3f}{peak:>8.3f}{where:>7.2f}{drop:>9.1f}{supply:>8.0f}")
    (HERE / (f"results_{variant}.txt" if variant else "results.txt")).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
