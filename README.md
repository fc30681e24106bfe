# guelder-dq

guelder-dq is one data bit of a controller-side GDDR-style DRAM PHY in ASAP7 at
0.7 V. It receives and sends 14 Gb/s pseudo-open-drain NRZ on half-rate 7 GHz
clocks, with a 60 ohm terminated receiver, a loop-unrolled one-tap DFE on four
StrongARM slicers, per-bit receive and transmit phase mixers and a
ZQ-calibrated 40 ohm pull-down driver. It is a pre-layout design in
hand-written ngspice subcircuits on the kit's predictive FinFET models.

```
 DRAM model        channel, long 9 dB or short 3 dB at 7 GHz          controller slice
 40 ohm, 20 ps --> pad --> stripline x3 --> ball --> package --> pad_esd --+--> rx_term 60 ohm to VDDQ
 (neighbours                                                                +--> preamp (vref_div) --> 4 x slicer (thresh_dac)
  on both sides)                                                            |      --> dfe_mux --> deser 1:8 --> 8 b at 1.75 GHz
                                                                            +--- tx_driver 40 ohm (ZQ legs) <-- tx_ser 8:1 <-- 8 b
 bench I, Q, Ib, Qb at 7 GHz --> receive mixer (phase_mux, interp, c2c_dcc) --> clk_buf --> slicers, dfe_mux, deser
                             --> transmit mixer (phase_mux, interp, c2c_dcc) --> clk_buf --> tx_ser
```

## 1 Results

The figures below come from one whole run, `signoff run signoff/dq.toml` inside
`.ci/run` on a clean clone of commit 221c75b, on 2026-12-19 (64 minutes for the
spec check on 8 cores). Every figure is from the schematic (hand SPICE,
pre-layout, estimated wire loads); nothing here is from the model or a layout.
Rows still open stand in signoff/pending with their reasons.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 errors, long channel, DFE on (bits compared) | 0 | 0 (376) | 36 (368) | 0 (368) | met at tt and ff, open at ss |
| PRBS7 errors, short channel, DFE off (bits compared) | 0 | 0 (376) | 0 (368) | 0 (368) | met |
| Conditioned eye at the slicer input, long channel | 0.45 UI at ss | 0.741 UI | 0.598 UI | 0.804 UI | met |
| Receive energy, termination excluded | 1.0 pJ/bit at tt | 0.113 pJ/bit | 0.084 | 0.153 | met |
| Receive mixer, monotonic and largest step | 1.5 ps | 0.87 ps | 0.89 ps | 1.13 ps | met |
| Transmit mixer, monotonic and largest step | 1.5 ps | 0.86 ps | 0.89 ps | 1.13 ps | met |
| Driver after ZQ | 36 to 44 ohm | 39.8 | 40.6 | 39.4 | met |
| Slicer resolve, 20 mV beyond offset | 50 ps at ss | | no value | | open, bench stops in its offset search |
| Model eye agreement, trained margin | | | | | open, model not built |
| Logic bench and flow | | | | | open, not written |
| Mixer INL (stretch) | 8 deg | 3.17 | 3.49 | 9.14 | missed at ff |
| PRBS7 errors, long-channel write (stretch, of 390) | 0 | 6 | 15 | 4 | missed |

Each lane read simulates 400 bits and compares the ones after the
deserializer starts. The lane costs about 8 CPU seconds a simulated bit at one
thread a run. A short run proves no low error rate: a clean read says only that
those bits were right. The long-channel eye at typical, from the same run, is
in doc/lane_eye_long.png.

## 2 Set-up and tests

From a fresh clone:

    make setup
    make test

`make setup` builds a Python environment in build/venv with the pinned
packages of requirements.txt, and `make test` runs the short tests of every
measurement. `make lane` runs the transistor lane at the typical corner
(`make lane CORNER=ss` at another), and `make slicer`, `make mixer`, `make dfe`
and `make zq` run the block benches.

## 3 Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit
under PDK_ROOT, Python 3.11, and `signoff`, the installed sign-off command,
which runs every bench at every corner and holds each figure to the
specification (`signoff run signoff/dq.toml`). Only a last line of SIGNOFF PASS
is signed off. Rows not met yet stand in signoff/pending with their reasons.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one leaf subcircuit a file, blocks/top/ the levels above them |
| channel/ | channel ladders, DRAM model, clock sources and their parameters |
| benches/ | the command benches run by signoff, and their measurements |
| model/ | channel model, strict parameter reader, PRBS |
| tests/ | short tests of every measurement |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review, design notes and plots |
