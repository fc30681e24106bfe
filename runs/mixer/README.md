# Mixer bench runs

Each corner folder holds one run of the mixer bench on the build with sine-law
interpolator units (commit 1516618 for blocks and benches), made with the
commands in its `command.txt`. `console.log` is signoff's output with the
shell's `time`, `command.log` every figure the bench printed, and
`rx_phase_CORNER.txt` the receive phase table (code and ps after the I edge).
All figures come from the schematic.

`binary_1d6d6be` holds the receive phase tables of the binary build from the
mixer bench of the sign-off run of commit 1d6d6be and the b share of that
build by weight. benches/interp_units.py fitted the first law to them
(`--fit runs/mixer/binary_1d6d6be`). `quick_note9` holds quick receive sweeps
of the build of interp note 9, to which the law of the final build was fitted
while its half units were 3 fins. A refit on the final tables predicts a worst
INL of 6.58 degrees against the 6.74 measured, within the fit's error, so the
table was left as built.

The table below gives the figures of the bench against the binary build.

| Figure | tt | ss | ff |
|---|---|---|---|
| Receive INL (deg), binary build | 3.32 | 3.78 | 9.28 |
| Receive INL (deg) | 3.50 | 6.41 | 6.74 |
| Transmit INL (deg) | 3.52 | 6.40 | 6.71 |
| Receive largest step (ps) | 1.031 | 1.090 | 1.115 |
| Transmit largest step (ps) | 1.041 | 1.090 | 1.097 |
| Monotonic, receive and transmit | 1, 1 | 1, 1 | 1, 1 |
| Differential swing at the worst code (V) | 0.501 | 0.326 | 0.621 |
| Receive supply (mA) | 1.060 | 0.867 | 1.329 |
| Worst duty over 8 seeds (%) | 48.00 | 53.28 | 48.56 |
| Duty spread over 8 seeds (%) | 2.04 | 5.64 | 1.51 |
| Boundary steps with 30 mV on one pair (ps) | 0.17 to 1.33 | -3.49 to 1.28 | 0.32 to 1.38 |
| Wall time with two jobs (min) | 8.4 | 8.7 | 9.7 |
| CPU time (min) | 16.8 | 17.0 | 19.0 |

The cost against the binary build was measured on a 4 ns mixer deck at tt,
single thread (interp note 12). Its instruction count under callgrind grew by
0.5% (75.68e9 against 75.33e9), and its CPU time on the loaded machine was
10.9 s to 11.8 s against 11.1 s to 15.0 s.

The model bench at tt on the same build (`signoff sim signoff/dq.toml model
--corner tt`, two jobs) read the new mixer in its characterisation and gave a
trained margin of 0.685 UI, a model estimate with the characterised noise and
0.5 ps rms random jitter, against 0.670 UI in the sign-off run of 1d6d6be.

The lane bench at tt on the same build (`DQ_SEED=lane signoff sim
signoff/dq.toml lane --corner tt`, two jobs, 20.7 minutes of wall time)
read PRBS7 with 0 errors in 272 bits on both channels, with a conditioned
eye of 0.795 UI, receive energy of 0.126 pJ/bit and the model within 1.76% of
the transistors on the long-channel eye (schematic, and model for the
agreement). The write stretch row still read 8 errors, as in the sign-off run
of 1d6d6be.

`decode_fault_456f97c.txt` and `decode_3893e8d.txt` hold the `mixer_decode`
row at tt before and after the slice logic's `phase_decode` was added. Before
it, the slice had no mixer lines, the check could not run and the row failed
with no figure. After it, every code of both sweeps carried exactly the
slice's lines (`decode_errors = 0`), and every other figure of the bench was
the same as before, because the decks were unchanged.
