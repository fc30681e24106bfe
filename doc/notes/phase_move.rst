Phase move
==========

1 The run
---------

``make phase-move`` runs ``benches/phase_move.py`` at ss and ff on the
schematic. The receive slice of the lane decks takes data from the DRAM driver
through 1 ohm onto its pad, with the DFE off and the trims at zero. A short
mixer-only run at code 0 gives the ck delay, from which a code below 128 puts
the ck edge 0.75 UI into each DRAM bit. A second short run at that code gives
the duty loop's start values. Sync falls once at 1.8 ns. At 5.0 ns the code
moves by 128, either in eight writes of 16 codes 0.75 ns apart or in one
write. The words loaded before the first write and the words loaded 1 ns after
the last write are each matched to the bits sent, and the difference of the
two matches is the shift in UI. Results, with the command, are in
runs/phase_move/.

2 Start values from a mixer-only run
------------------------------------

The first slice decks found no operating point at ss: with static clocks the
keepers of the chop divider and of the deserializer's synchroniser left the
matrix singular, and the three start variants of the lane decks all failed.
The divider was then started in a fixed state and the synchroniser in reset,
as sync holds it, and the decks converged. The divider now takes its state
from the start run below, with the rest of the mixer.

The filter start values come from the mixer-only run with the lane's mismatch
draw and an inverter load on ck and ckb. At ss the slice settled elsewhere:
2 ns after the start sense_n was 16.0 mV and pin_n 13.6 mV below the levels
that the same run held just before the first write, and sense_p 5.9 mV above
them, while ctrl was within 1.0 mV. The cause was not the load on the clock
pins: a read started from the filter means alone sees ck's duty far from its
settled value for the first cycles after the operating point, which pushes
pin_p and pin_n 30 mV apart (lane note 10). The run now starts the whole
mixer from the mixer-only run's end state, taken on a chop boundary, and the
filter nodes were within 0.7 mV of their end values at ss and 1.5 mV at ff.

3 One write of 128 codes at ss
------------------------------

The single write at 5.0 ns did not give the extra divider edge of R25 in the
design review. The mixer delay (about 120 ps) and its edge shaping turned the
inversion into one long ck cycle: ck rose at 5074.8 ps, stayed high for 163 ps
and low for 44 ps, and rose again at 5281.0 ps, after which it ran at the new
phase. The divider counted that cycle once, and the word moved by +1 UI with no
error, as the stepped move did. Whether a write gives a long or a short cycle
depends on where it lands in the ck cycle, and only this one instant was run.

4 Results
---------

``make phase-move`` at commit 5bc213a (schematic, seed lane, smooth bench
clocks) moved the word by exactly +1 UI at ss and at ff, both in eight
16-code steps and in one write, with no errors in the 32 bits compared before
and the 40 after each move. The run took 9.3 CPU minutes at ss and 9.6 at ff; the
figures are in runs/phase_move/ss.txt and ff.txt.
