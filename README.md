# guelder-dq

guelder-dq is one data bit of a controller-side GDDR-style DRAM PHY in ASAP7 at
0.7 V. It receives and sends 14 Gb/s pseudo-open-drain NRZ on half-rate 7 GHz
clocks, with a 60 ohm terminated receiver, a per-bit VREF, a loop-unrolled
one-tap DFE on four StrongARM slicers, per-bit receive and transmit phase
mixers and a ZQ-calibrated 40 ohm pull-down driver. The analog slice is a
pre-layout design in hand-written ngspice subcircuits on the kit's predictive
FinFET models. SystemVerilog for a byte trains the slice, and a bit-by-bit
Python model, built from block simulations at each corner, closes the
training loops.

```
 DRAM model        channel, long 9 dB or short 3 dB at 7 GHz          controller slice
 40 ohm, 20 ps --> pad --> stripline x3 --> ball --> package --> pad_esd --+--> rx_term 60 ohm to VDDQ
 (neighbours                                                                +--> preamp (vref_div) --> 4 x slicer (thresh_dac)
  on both sides)                                                            |      --> dfe_mux --> deser 1:8 --> 8 b at 1.75 GHz
                                                                            +--- tx_driver 40 ohm (ZQ legs) <-- tx_ser 8:1 <-- 8 b
 bench I, Q, Ib, Qb at 7 GHz --> receive mixer (phase_mux, interp, c2c_dcc) --> clk_buf --> slicers, dfe_mux, deser
                             --> transmit mixer (phase_mux, interp, c2c_dcc) --> clk_buf --> tx_ser
 byte logic (rtl/): ZQ search, trims, read phase, VREF, word alignment, PRBS7/15 checkers, registers
```

## 1 Results

The figures below come from one whole run, `.ci/run` on a clean clone of
commit 2706014 on 2026-12-20: 33 minutes of wall time on 8 cores and 188 CPU
minutes in all, set-up, tests, both sign-off configurations and the four
planted faults included. A second run on commit f999ac4, which changes only
the line breaks of the mixer port lists and docs, gave every figure of the
table again to the last digit, but took 38 minutes and 215 CPU minutes: the
same lane decks cost about 20% more CPU seconds a bit, so the load beside a
run moves the total, and that run was over the plan's 200 CPU minutes. Each figure says whether it comes from the schematic
(hand SPICE, pre-layout, estimated wire loads) or from the model; nothing here
comes from a layout. The last line of the run was SIGNOFF OPEN for
signoff/dq.toml, where every row of the specification is met except the three
rows of the OpenROAD flow, which is not written yet, and SIGNOFF PASS for
signoff/dq_layout.toml, the slicer with doubled wire loads. All four planted
faults were caught (a logic fault, two circuit faults and a layout fault). The
open items stand in signoff/pending with their reasons.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 errors at 14 Gb/s, long channel, DFE on, trained codes (bits compared), schematic | 0 | 0 (272) | 0 (272) | 0 (272) |
| PRBS7 errors at 14 Gb/s, short channel, DFE off, trained codes (bits compared), schematic | 0 | 0 (272) | 0 (272) | 0 (280) |
| Conditioned eye at the slicer input, long channel (UI), schematic | 0.45 at ss | 0.795 | 0.783 | 0.801 |
| Receive energy, termination excluded (pJ/bit), schematic | 1.0 at tt | 0.126 | 0.101 | 0.164 |
| Model against transistors on the long-channel eye (%), model and schematic | 20 | 1.76 | 1.07 | 0.35 |
| Trained margin at 1e-12, worse channel (UI), model estimate | 0.2 | 0.685 | 0.454 | 0.659 |
| Receive mixer, monotonic, largest step (ps), schematic | 1.5 | 1.031 | 1.090 | 1.115 |
| Transmit mixer, monotonic, largest step (ps), schematic | 1.5 | 1.041 | 1.090 | 1.097 |
| Slicer resolve, 20 mV beyond offset (ps), schematic | 50 at ss | | 39.1 | |
| Slicer resolve with every wire load doubled (ps), schematic | 50 at ss | | 43.2 | |
| Driver after ZQ (ohm), schematic | 36 to 44 | 39.8 | 40.6 | 39.4 |
| Preamp DC gain, largest departure over the VREF range (%), schematic | 10 | 1.68 | 3.70 | 1.32 |
| Preamp bandwidth with its load (GHz), schematic | 8 | 20.7 | 17.0 | 24.4 |
| VREF settling to 1/e of a code step (ns), schematic | 1 | 0.61 | 0.81 | 0.46 |
| Mixer INL, receive and transmit (deg), stretch, schematic | 8 | 3.50, 3.52 | 6.41, 6.40 | 6.74, 6.71 |
| PRBS7 errors, long-channel write (bits compared), stretch, schematic | 0 | 8 (295) | not run | not run |

The logic bench (`logic_bench`) ran its 16 cases on the model with 0 failed
checks in 186 CPU seconds, and the reset test (`logic_reset`) found 0 unknown
outputs. The trained margins are model estimates at each corner's
characterised noise (2.0, 2.3 and 1.7 mV rms at the slicer input at tt, ss
and ff), 0.5 ps rms random jitter and the measured mixer table of the
sine-law interpolator units (interp notes 7 to 13). A lane read simulates 304
bits and compares the 272 to 280 after the deserializer starts
and the word is found; a short run proves no low error rate, and a clean read
says only that those bits were right. In the same run each lane read cost
2.36 to 2.68 CPU seconds a simulated bit on the loaded machine, against the
plan's 1.5 (lane cost note 8). The lane's cal check found every trim within a
code of its trained interval at tt and ff, and three misses at ss (lane note
11). The plots in doc/ are the long-channel eye of this run at tt
(lane_eye_long.png), the bathtubs of a model bench run at ss
(bathtub_long.png, bathtub_short.png), the training trace of the logic bench
(logic_trace_long.png), each naming the run that made it, and the channel
loss (channel_loss.png).

Two studies outside CI complete the corners. doc/layout_estimate.rst gives
the slicer and the trained margins with every wire load doubled (runs/wire2/):
the margin moves from 0.685 to 0.540 UI at tt and from 0.659 to 0.683 UI at ff
(model estimates), and at ss the mixer's converter stalls at the start of the
characterisation sweep, so neither the model bench nor the lane could run
there. doc/notes/crossed.rst gives every block bench at four crossings of
process, supply, temperature and passives (runs/crossed/): 88 of 92 rows were
met, the preamp gain left its 1.5 to 2.0 window with the passives crossed, and
the model bench did not converge at one crossing. These cases are listed in
signoff/pending.

## 2 Training loop

Each corner's `model` bench characterises every block on transistors
(`benches/characterise.py`), builds the bit-by-bit model of the byte from
those figures (`model/`), and trains the byte's SystemVerilog in Icarus under
cocotb with the model as its front end. It prints the trained codes and the
trained margin, twice the smaller distance from the trained point to the
walls of the bathtub at 1e-12. The `lane` bench repeats the same
characterisation and training, then runs the transistor slice with exactly
the codes that the logic found for its bit: a cal prefix that checks each
slicer's trim, then 304 bits of PRBS7 on each channel with PRBS15 on both
neighbours, and the write at typical. The `logic` bench runs the
SystemVerilog's own self-checking cases on the model and a reset test. The
design notes are in doc/notes/, the byte logic in doc/logic.rst and the
review findings with their tests in doc/design_review.rst.

## 3 Set-up and tests

From a fresh clone:

    make setup
    make test

`make setup` builds a Python environment in build/venv with the pinned
packages of requirements.txt (cocotb among them), and `make test` runs the
short tests of every measurement and deck writer. The other targets are
listed below.

| Target | What it runs |
|---|---|
| `make lane` | transistor lane at `CORNER` (tt by default), `SEED=name` for other mismatch and data seeds |
| `make slicer`, `mixer`, `dfe`, `zq`, `preamp` | one block bench at `CORNER` |
| `make rtl` | Verilator lint and Yosys synthesis (`read_slang`) of the byte logic |
| `make logic` | reset test and cocotb bench of the byte logic on the model |
| `make model-params` | characterisation at tt into tests/cases/params_tt.param, the logic bench's parameters |
| `make phase-move` | 128-code phase move in 16-code steps at ss and ff, into runs/phase_move/ |
| `make wire2` | model bench at wire 1 and 2 at each corner, into runs/wire2/ |
| `make wire2-lane` | transistor lane at ss (`WIRE_CORNER` for another) with doubled wire loads, into runs/wire2/ |
| `make crossed` | block benches (`BENCHES`, all six by default) at the four crossed corners, into runs/crossed/ |
| `make bathtub PARAMS=... CORNER=...` | bathtub plots from a model bench run |
| `make signoff` | the whole sign-off of signoff/dq.toml |

## 4 Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit
under PDK_ROOT, Python 3.11, Icarus Verilog 13, Verilator, Yosys with
`read_slang`, and `signoff`, the installed sign-off command, which runs every
bench at every corner, holds each figure to the specification and plants the
listed faults (`signoff run signoff/dq.toml`, and signoff/dq_layout.toml for
the slicer with doubled wire loads). Only a last line of SIGNOFF PASS is
signed off. Rows not met yet stand in signoff/pending with their reasons, and
`.ci/run` prints them.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one leaf subcircuit a file, blocks/top/ the levels above them |
| channel/ | channel ladders, DRAM model, clock sources and their parameters |
| rtl/ | SystemVerilog of the byte logic |
| benches/ | the command benches run by signoff, their decks and measurements, the cocotb bench |
| model/ | bit-by-bit model of the byte, channel model, strict parameter reader, PRBS |
| tests/ | short tests, planted faults (tests/faults/) and test inputs (tests/cases/) |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | design review, design notes, logic description and plots |
| runs/ | recorded runs outside CI: phase move, model bench per corner, mixer bench, wire 1 and 2, crossed corners, fault runs, logic bench |
