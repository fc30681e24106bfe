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

The figures below come from one whole run of `.ci/run` on a clean clone of
commit f8ed4d4 on 2026-12-23, alone on a machine of 8 cores
(runs/ci/runs.txt). It took 93
minutes of wall time and about 587 CPU minutes in all: set-up, tests, both
sign-off configurations side by side, and the four planted faults. Each
figure says whether it comes from the schematic (hand SPICE, pre-layout,
estimated wire loads), from the model, from the logic or from the routed
logic. No figure of the analog slice comes from a layout.

signoff/dq_layout.toml, the slicer with doubled wire loads, ended SIGNOFF PASS
with its layout fault caught. signoff/dq.toml ended SIGNOFF OPEN: 35 of its
36 rows were met, and the one left, the project row `trim_slice_check`,
stands open in signoff/pending, because the slice's duty loop leaves the
clocks low for less than the trim deck's clock (2 slicer checks not run at
tt and 4 at ss, characterisation note 6). All three planted faults of that
configuration were caught.

The flow hardens the bit slice and the controller as two blocks and places
eight slices and the controller in the byte (doc/notes/flow.rst). In this
run signoff started the flow bench 20 minutes in, and it took 52 minutes,
with the detailed router on four threads in each block and on eight in the
byte. Every level routed to 0 violations, with OpenRCX parasitics and a 5%
derate; the worst setup slack was 0.043 ns (the controller at slow) and the
worst hold slack 0.010 ns (the slice at fast). These are the figures of the
flow bench runs 6 and 7 (runs/flow/narrow_runs.txt), whose routed databases
this run's router reproduces. The logic comes to 6,308 cells a slice and
4,741 for the controller after the floorplan (`make rtl` on 3893e8d,
runs/rtl/cells.txt), 55,205 for the byte against the budget of 25,000.

`signoff run signoff/dq.toml --release` was last run on a clean clone of
commit 76aa304, which had no flow bench, and ended SIGNOFF FAIL on the three
flow rows. No release run has been made since. The open items stand in
signoff/pending with their reasons, and doc/datasheet.rst gathers every
figure.

The table below gives the CPU minutes of every bench and fault of the CI run,
from the `cpu_seconds` that each bench prints (the bench and its ngspice,
Icarus, Verilator and OpenROAD runs).

| Configuration | Bench or fault | tt | ss | ff | CPU minutes |
|---|---|---|---|---|---|
| dq | dfe | 9.1 | 9.4 | 10.6 | 29.1 |
| dq | lane | 53.4 | 39.6 | 41.7 | 134.6 |
| dq | logic | 4.8 |  |  | 4.8 |
| dq | mixer | 37.7 | 37.8 | 38.6 | 114.0 |
| dq | model | 8.7 | 7.9 | 8.6 | 25.2 |
| dq | preamp | 2.7 | 2.6 | 2.8 | 8.1 |
| dq | slicer |  | 5.8 |  | 5.8 |
| dq | zq | 1.2 | 1.2 | 1.5 | 3.9 |
| dq | flow | 202.0 |  |  | 202.0 |
| dq | fault circuit_preamp_comp (model) | 9.0 | 9.2 | 9.7 | 27.9 |
| dq | fault circuit_slicer_tail (slicer) |  | 6.0 |  | 6.0 |
| dq | fault logic_slew_carry (logic) | 10.2 |  |  | 10.2 |
| dq_layout | fault layout_slicer_q_route (slicer) |  | 5.5 |  | 5.5 |
| dq_layout | slicer |  | 5.8 |  | 5.8 |
| | set-up, tests and signoff itself |  |  |  | about 4 |
| | whole run | | | | about 587 |

The whole is over the plan's CPU budget of 350 minutes a run, by about 240
minutes, the flow's 202 the largest part, and over its wall-time target of 80
minutes on 8 cores by 13 minutes. The lane's reads cost 3.26 to 4.21 CPU
seconds a simulated bit against the design target of 1.5 (`ci_cpu_budget`
and `lane_read_cost` in signoff/pending). On a machine of 2 cores, where
signoff runs two benches at a time, the same work needs at least 293 minutes
of wall time, beyond CI's 120-minute cut, so CI lands only on a machine of 8
cores. Each bench's `minutes` in signoff/dq.toml says how it was sized.

<!-- results: generated by doc/results_table.py, do not edit -->

Every row of the specification from the CI run of commit f8ed4d4 (.ci/run on a clean clone, 2026-12-23); PRBS rows give the bits compared in parentheses.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors at 14 Gb/s, long channel, DFE on, trained codes (schematic, typical corner) | at most 0 bits | 0 |  |  | schematic |
| PRBS7 errors at 14 Gb/s, long channel, DFE on, trained codes (schematic) | at most 0 bits | 0 (272) | 0 (272) | 0 (272) | schematic |
| PRBS7 errors at 14 Gb/s, short channel, DFE powered down, trained codes (schematic) | at most 0 bits | 0 (272) | 0 (272) | 0 (280) | schematic |
| conditioned eye width at the slicer input, long channel (schematic) | at least 0.45 UI |  | 0.791 |  | schematic |
| receive path with mixer and clock buffers, termination current excluded, long channel with DFE on (schematic) | at most 1 pJ/bit | 0.1264 |  |  | schematic |
| model against transistors on the conditioned eye width, long channel (model and schematic) | at most 20 % | 0.7092 | 1.416 | 0.5245 | model and schematic |
| receive mixer phase rises with every code over 256 codes and 360 degrees, 1 if so (schematic) | at least 1 | 1 | 1 | 1 | schematic |
| largest phase step of the receive mixer between adjacent codes (schematic) | at most 1.5 ps | 1.031 | 1.09 | 1.115 | schematic |
| transmit mixer phase rises with every code over 256 codes and 360 degrees, 1 if so (schematic) | at least 1 | 1 | 1 | 1 | schematic |
| largest phase step of the transmit mixer between adjacent codes (schematic) | at most 1.5 ps | 1.041 | 1.09 | 1.097 | schematic |
| clock edge to latched decision for 20 mV beyond the slicer's offset, worst of polarities and mismatch seeds (schematic) | at most 50 ps |  | 39.1 |  | schematic |
| pull-down driver resistance at half VDDQ with the code found by the ZQ search (schematic) | 36 to 44 ohm | 39.84 | 40.6 | 39.4 | schematic |
| trained timing margin at 1e-12 on the worse channel (model estimate with 0.5 ps rms random jitter and the measured mixer INL) | at least 0.2 UI | 0.677 | 0.4589 | 0.6782 | model |
| failed checks of the self-checking logic bench that closes its loops around the model | at most 0 | 0 |  |  | logic on the model |
| outputs unknown after reset in Icarus | at most 0 | 0 |  |  | logic in Icarus |
| worst setup slack of the routed logic at the slow and fast corners with 5% derate | at least 0 ns | 0.043 |  |  | routed logic |
| worst hold slack of the routed logic at the slow and fast corners with 5% derate | at least 0 ns | 0.0103 |  |  | routed logic |
| violations left by the detailed router | at most 0 violations | 0 |  |  | routed logic |
| PRBS7 errors at 16 Gb/s, long channel, DFE on, trained codes (schematic, typical corner) | at most 0 bits, stretch | no bench |  |  | no bench |
| integral nonlinearity of the receive mixer (schematic) | at most 8 deg, stretch | 3.503 | 6.405 | 6.74 | schematic |
| integral nonlinearity of the transmit mixer (schematic) | at most 8 deg, stretch | 3.516 | 6.399 | 6.71 | schematic |
| PRBS7 errors at 14 Gb/s through the long channel into the DRAM model's receiver (schematic) | at most 0 bits, stretch | 8 (295) | not run | not run | schematic, printed only |
| 20 mV beyond offset resolved, slow corner, every wire load doubled (schematic, layout estimate) | at most 50 ps |  | 43.2 |  | schematic |

<!-- end of results -->

The logic bench (`logic_bench`) ran its 16 cases on the model with 0 failed
checks in 287 CPU seconds, with no wall of the noisy-wall case missed by more
than four codes (208 walls, the worst 4 codes off), and the reset test
(`logic_reset`) found 0 unknown outputs. The trained margins are model
estimates at each corner's characterised noise (2.0, 2.3 and 1.7 mV rms at
the slicer input at tt, ss and ff), 0.5 ps rms random jitter and the measured
mixer table of the sine-law interpolator units (interp notes 7 to 13). A lane
read simulates 304 bits and compares the 272 to 280 after the deserializer
starts and the word is found. A short run proves no low error rate, and a
clean read says only that those bits were right. The lane's cal check found
every trim within a code of its trained interval at tt and ff, and three
misses at ss (lane note 11).

The plots in doc/ are listed below, each with the run that made it.

| Plot | Contents | Run |
|---|---|---|
| lane_eye_long.png | long-channel eye at the slicer input, transistor lane at tt | sign-off run of commit 2706014 (schematic) |
| bathtub_long.png, bathtub_short.png | bathtubs of the worst bit at ss | `make bathtub` on the model bench run at ss of commit 6928a7d, runs/model/ss (model) |
| logic_trace_long.png | read-phase windows of each bit during training, long channel | logic bench on commit b59aca3, runs/logic/tt.txt (logic on the model) |
| margin_scan.png | factor effects of the margin spread | `make spread` on the tree of commit 8b619a3, runs/spread/ (model) |
| channel_loss.png | insertion loss and far-end crosstalk of both channels | `make plots` (doc/plots/channel_loss.py), committed with c33fab7 (channel model and ladder at tt) |

Three studies outside CI complete the corners, and signoff/pending lists the
cases that they left open. doc/notes/spread.rst gives the trained margin and
eye height over an L27 array and a 1,000-board Monte Carlo of stripline and
package impedance, termination and DRAM drive at each corner with wire loads
at 1 and 2 (runs/spread/, model estimates with the model's own training). The
regression on the 27 runs matches the Monte Carlo's mean within 0.4% and gives
21% to 38% less deviation of the margin, and the lowest margin of 5,000 boards
was 0.597 UI at ss. On 20 of those boards the logic's training left 0.04 to
0.20 UI less margin than the model's centring. doc/layout_estimate.rst gives
the slicer and the trained margins with every wire load doubled
(runs/wire2/). The margin moves from 0.685 to 0.540 UI at tt and from 0.659
to 0.683 UI at ff (model estimates). At ss the mixer's converter stalls at the
start of the characterisation sweep, so neither the model bench nor the lane
could run there. doc/notes/crossed.rst gives every block bench at four
crossings of process, supply, temperature and passives (runs/crossed/). 88 of
92 rows were met, the preamp gain left its 1.5 to 2.0 window with the
passives crossed, and the model bench did not converge at one crossing.

## 2 Training loop

Each corner's `model` bench characterises every block on transistors
(`benches/characterise.py`), builds the bit-by-bit model of the byte from
those figures (`model/`), and trains the byte's SystemVerilog in Icarus under
cocotb with the model as its front end. It prints the trained codes and the
trained margin, twice the smaller distance from the trained point to the
walls of the bathtub at 1e-12. The `lane` bench characterises and trains
in the same way in its own run folder, then runs the transistor slice with
exactly the codes that the logic found for its bit: a cal prefix that checks
each slicer's trim, then 304 bits of PRBS7 on each channel with PRBS15 on both
neighbours, and the write at typical. The `logic` bench runs the
SystemVerilog's own self-checking cases on the model under cocotb on
Verilator, and a reset test in Icarus. The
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
| `make rtl` | Verilator lint and Yosys synthesis (`read_slang`) of the byte logic, then each module's cells after the stock flow's floorplan against its budget, and the nets between the slices and the controller |
| `make logic` | reset test of the byte logic in Icarus and its cocotb cases on the model on Verilator |
| `make mixer-lines` | the slice logic's mixer lines of every phase code, simulated in Icarus, into benches/mixer_lines.txt, which the benches drive the mixer pins from |
| `make model-params` | characterisation at tt into tests/cases/params_tt.param, the logic bench's parameters |
| `make phase-move` | 128-code phase move in 16-code steps at ss and ff, into runs/phase_move/ |
| `make wire2` | model bench at wire 1 and 2 at each corner, into runs/wire2/ |
| `make wire2-lane` | transistor lane at ss (`WIRE_CORNER` for another) with doubled wire loads, into runs/wire2/ |
| `make crossed` | block benches (`BENCHES`, all six by default) at the four crossed corners, into runs/crossed/ |
| `make spread` | L27 array and 1,000-board Monte Carlo of the board factors on the model, into runs/spread/ |
| `make flow` | byte logic through the stock OpenROAD flow, the slice hardened and the controller hardened or flat (`DQ_CONTROLLER`, flow/controller.mk), and its timing at the slow and fast corners, into build/flow_bench |
| `make bathtub PARAMS=... CORNER=...` | bathtub plots from a model bench run |
| `make signoff` | the whole sign-off of signoff/dq.toml |

## 4 Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit
under PDK_ROOT, Python 3.11, Icarus Verilog 13, Verilator 5.046 with g++ for
its C++, Yosys with
`read_slang`, the OpenROAD flow scripts under FLOW_HOME, tclsh, and `signoff`,
the installed sign-off command, which runs every bench at every corner, holds
each figure to the specification and plants the listed faults (`signoff run
signoff/dq.toml`, and signoff/dq_layout.toml for the slicer with doubled wire
loads). Only a last line of SIGNOFF PASS is signed off. Rows not met yet stand
in signoff/pending with their reasons, and `.ci/run` prints them.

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
| runs/ | recorded runs: whole `.ci/run` runs on clean clones (runs/ci), and outside CI phase move, model bench per corner, mixer bench, wire 1 and 2, crossed corners, fault runs, logic bench |
