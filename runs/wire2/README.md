# Wire loads doubled

Every estimated wire load of the schematics (0.15 fF a local net, 1 fF a
clock net, the clock routes of the benches) is multiplied by the corner
parameter wire. Each folder holds one run at wire 1 or 2, made with its
`command.txt`; `console.log` is the output of signoff sim and
`command.log` every figure the bench printed. Written by
benches/wire_loads.py; the runs were made from the trees of commits 22d9d47, 9d5da60.

## Model bench

Trained margin and eye from the model bench at each corner, wire 1 beside
wire 2 (model estimates on schematic characterisation, 0.5 ps rms random
jitter; UI).

| Corner | Wire | margin_ui | margin_long_ui | margin_short_ui | eye_long_even_ui | eye_long_odd_ui | eye_height_long_even_ui | eye_height_long_odd_ui | eye_short_even_ui | eye_short_odd_ui |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.685 | 0.685 | 0.720 | 0.900 | 0.901 | 0.832 | 0.832 | 0.937 | 0.937 |
| tt | 2 | 0.540 | 0.540 | 0.593 | 0.900 | 0.900 | 0.830 | 0.830 | 0.935 | 0.936 |
| ss | 1 | 0.454 | 0.454 | 0.480 | 0.881 | 0.877 | 0.808 | 0.805 | 0.886 | 0.884 |
| ss | 2 | missing | missing | missing | missing | missing | missing | missing | missing | missing |
| ff | 1 | 0.659 | 0.659 | 0.790 | 0.898 | 0.896 | 0.830 | 0.829 | 0.963 | 0.963 |
| ff | 2 | 0.683 | 0.683 | 0.784 | 0.888 | 0.887 | 0.819 | 0.818 | 0.961 | 0.963 |

- ss wire 2: the command of bench model exited with 1: mixer_decks.MeasureError: 0 edges near 887.3 ps, expected one; see build/wire2/model_ss_wire2/spec/model/ss_wire_2.0/command.log

Codes that the logic trained on the model, bits 0 to 7.

| Corner | Wire | Channel | Receive phase | VREF | DFE tap |
|---|---|---|---|---|---|
| tt | 1 | long | 297 207 409 409 412 490 51 360 | 28 28 28 27 28 28 27 29 | 31 |
| tt | 1 | short | 313 476 421 427 428 505 64 377 | 31 31 31 31 31 31 31 31 | 0 |
| tt | 2 | long | 118 285 233 233 235 319 125 190 | 29 28 28 28 29 28 28 27 | 31 |
| tt | 2 | short | 130 306 244 247 247 333 137 205 | 31 31 31 31 31 31 31 31 | 0 |
| ss | 1 | long | 124 295 240 243 245 327 132 198 | 25 25 24 25 24 24 25 23 | 33 |
| ss | 1 | short | 140 317 251 255 255 341 149 213 | 31 31 30 31 31 31 31 31 | 0 |
| ss | 2 | long | no trained code 'train_long_b0_rx' in the log | | |
| ss | 2 | short | no trained code 'train_short_b0_rx' in the log | | |
| ff | 1 | long | 74 236 188 188 191 522 82 394 | 32 32 32 32 33 32 32 32 | 31 |
| ff | 1 | short | 87 508 203 206 206 538 91 409 | 31 31 31 31 31 31 31 31 | 0 |
| ff | 2 | long | 160 72 273 274 277 354 169 224 | 32 32 32 33 32 32 32 32 | 31 |
| ff | 2 | short | 174 341 283 288 287 367 181 238 | 31 31 31 31 31 31 31 31 | 0 |

## Lane

Transistor lane (schematic) with the codes trained on the model at the
same wire factor.

| Corner | Wire | errors_long | bits_long | errors_short | bits_short | eye_long_ui | eye_long_model_ui |
|---|---|---|---|---|---|---|---|
| ss | 2 | missing | missing | missing | missing | missing | missing | the command of bench lane exited with 1: mixer_decks.MeasureError: 0 edges near 887.3 ps, expected one; see build/wire2/lane_ss_wire2/spec/lane/ss_wire_2.0/command.log
