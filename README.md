# guelder-dq

guelder-dq is one data bit of a controller-side GDDR-style DRAM PHY in ASAP7 at
0.7 V. It receives and sends 14 Gb/s pseudo-open-drain NRZ on half-rate 7 GHz
clocks, with a 60 ohm terminated receiver, a loop-unrolled one-tap DFE, per-bit
receive and transmit phase mixers and a ZQ-calibrated 40 ohm driver. It is a
pre-layout design in hand-written ngspice subcircuits on the kit's predictive
FinFET models.

## Set-up and tests

From a fresh clone:

    make setup
    make test

`make lane` runs the transistor lane at the typical corner.

The project needs `signoff`, the installed sign-off command, which runs every
bench at every corner and holds each figure to the specification
(`signoff run signoff/dq.toml`). Only a last line of SIGNOFF PASS is signed off.
