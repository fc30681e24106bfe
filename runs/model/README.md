# Model bench runs

Each folder holds one run of the model bench at one corner, made with the
command in its `command.txt`. `console.log` is signoff's output with the shell's
`time` and the wall time, `command.log` every figure the bench printed,
`params_CORNER.param` the characterisation file the model was built from, and
`trained_long.json` and `trained_short.json` the codes that the logic trained on
it. Characterisation figures are from the schematic, and margins and eyes are
model estimates with the noise of the characterisation file (`noise_rms`),
0.5 ps rms random jitter and the measured mixer table.

| Folder | Tree |
|---|---|
| 64ed8e0/tt, ss, ff | commit 64ed8e0 as it stood |
| tt, ss, ff | commit 6928a7d |
| tt_player_fix, ss_player_fix | commit 6928a7d with `$itor` replaced by a `real'` cast in benches/load_player.sv (`load_player.diff`), an experiment and not a design state |

The fault runs of tests/faults/circuit_preamp_comp.patch are under
runs/faults/circuit_preamp_comp/.
