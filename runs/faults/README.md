# Fault runs

`circuit_preamp_comp/CORNER` holds the model bench at each corner on a copy of
commit 6928a7d with tests/faults/circuit_preamp_comp.patch applied by
`patch -p1`, made with the commands in its `command.txt`. The files are those
of runs/model (see its README). The clean copy's runs of the same commit are
runs/model/tt, ss and ff.

The table below compares the two. Margins are model estimates with the noise
of each characterisation file and 0.5 ps rms random jitter, and the preamp's
gain at 1.75, 3.5 and 7 GHz, against its DC gain, is read from each run's
characterisation file (schematic).

| Corner | Clean margin_ui | Faulty margin_ui | Clean preamp gain | Faulty preamp gain |
|---|---|---|---|---|
| tt | 0.151 (missed) | 0 | 1.00, 1.02, 1.05 | 0.54, 0.17, 0.57 |
| ss | 0.440 (met) | 0 | 1.00, 1.04, 1.05 | 0.34, 0.34, 0.60 |
| ff | 0.639 (met) | 0 | 0.99, 1.01, 1.03 | 0.69, 0.34, 0.32 |

With the fault every bit of both channels fails the read-phase sweep with no
passing window (FLAGS bit 0), so every bit keeps its start code 0 and its
margin there is 0. The characterisation stays inside its
ranges at every corner, and the bench runs to its last figure.
