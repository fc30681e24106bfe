# Preamp probe

`probe.py` runs blocks/preamp.sp on its own at the locked ss and ff corners, at
the crossings and at a few mixed passive cases, with an ideal vref at 0.7 VDDQ
and 4 fF on each output. It prints the DC gain of each stage, the whole DC
gain, the peak of the AC gain and its frequency, the first-stage load drop and
the supply current. Every figure comes from the schematic.

| File | Made by | Preamp |
|---|---|---|
| results.txt | `build/venv/bin/python runs/crossed/preamp_probe/probe.py` | as committed in 1c22b0e |
| results_cd1_40f.txt | `... probe.py cd1_40f` | Cd1 at 40 fF instead of 80 fF (trial only) |
| results_input_160_fins.txt | `... probe.py input_160_fins` | first-stage pair of 160 fins instead of 96 (trial only) |
