Lane
====

1 Operating point of the whole receive slice
--------------------------------------------

The first lane decks asked ngspice for the operating point of the slice with
its channel, and it failed: the latches in dfe_mux, deser and the slicers left
devices singular, and both gmin and source stepping gave up ("Transient op
failed, timestep too small"). Starting with ``uic`` instead left the phase
mixer dead for the whole of a short run, because its AC-coupled converter
starts from zero, and would have left the long channel charging for about 4 ns.
The decks now keep the operating point, go straight to gmin stepping
(``.options noopiter``) and carry a 1 Tohm shunt on every node
(``rshunt=1e12``), which let every lane deck converge at tt.

2 Pulse cursors through a clipping preamp
-----------------------------------------

The first DFE tap was read from the one-bit pulse at the slicer input. With
idle data at VDDQ the preamp output is clipped at about 213 mV, so the pulse
against that baseline gave a post-cursor of 34 mV and a tap of 17 mV. The tap is
now taken from the pulse at the pad, where the channel is linear, times the
preamp's DC gain from a sweep across VREF with the lane's own mismatch. At tt
that gives 64 mV of first post-cursor at the pad, a gain of 1.62 and a tap of
52 mV (code 42). The peak time still comes from the slicer input, so that the
preamp's delay is part of the sampling phase.

3 Trim search time
------------------

A successive-approximation trim of eight steps, one deck a step, took about
90 s a step at tt and would have cost 12 minutes a corner. The trims are now
two staircases of 16 codes each, coarse (16 codes apart) and then fine, with
every slicer stepping its own DAC code once a clock cycle.

4 Staircase judged too soon after a code change
-----------------------------------------------

The first staircase placed its code changes from a guessed ck delay of 103 ps
at code 0, while the mixer put ck 65 ps after I. The edges then fell 28 ps
after each change, before the DAC had settled, and every threshold read 16
codes high. The schedule now assumes 70 ps, and a step is judged only at an
edge a quarter period or more after its code was set and before the next.

5 Simulation time
-----------------

A lane read costs about 60 to 70 CPU seconds a simulated nanosecond with a
0.5 ps step while other runs share the machine, so a 300-bit read did not end
within an hour. The reads now use a 1 ps step, which moved the slicer input by
less than 2 mV over a 3 ns comparison and saved about a third of the time.
The output grid is still 1 ps, but the internal step is now capped at 1.25 ps
and the channel ladders carry their loss in every fourth section (lane cost
note).

6 Long read at ss
-----------------

In the sign-off run of commit 221c75b the long-channel read at ss made 36
errors in 368 compared bits, while tt and ff made none and the conditioned eye
at ss measured 0.60 UI. The errors fall on both phases (22 even, 14 odd) and
come in clusters through the whole run (bits 9 to 16, 141 to 147, 265 to 274
of the compared stream), not only at its start, so an unsettled duty loop alone
does not explain them. The duty loop's filter was still 61 mV from its final
value at the first compared bit at ss. The likely causes are the DFE loop's
timing (slicer, mux and holding latch within one UI at ss) and the sampling
phase, which is placed at the pulse peak with no allowance for the slicer's
aperture. Neither is confirmed, so prbs_long stands in the pending list at ss.

7 Mixer pins tied high in every lane deck
-----------------------------------------

The deck writer zipped the mixer's pin names with the dict of pin levels that
the code decoder returns. Zipping a dict yields its keys, which are all true
strings, so every quadrant and weight pin of both mixers sat at vdd, and both
mixers ran at code 192 whatever code the bench printed. The long read at ss
failed at that accidental phase: its clock edges fell 11 ps past the eye's late
wall. The coarse trim's 70 ps guess of the ck delay had been fitted to the same
accident. The deck writer now takes a list of levels in pin order and refuses a
dict, a list of the wrong length or a level other than 0 and 1, and a test
reads a generated read deck and write deck back and finds exactly the pin
levels of known codes of both mixers (``tests/test_lane_measure.py``). The
cause of section 6 is this one.

8 Aggressors correlated with the victim
---------------------------------------

The neighbours carried PRBS7 from other start states, which is the victim's own
sequence shifted, so the crosstalk repeated at fixed lags of the victim's
pattern. They now carry PRBS15 from their own named seeds, and a test checks
that no shift of the victim's sequence reproduces them.

9 Cal check one code over the trim
----------------------------------

The first lane run with trained codes (tt, seed lane) printed three cal check
misses: oh on both channels and ol on the long one. Each read 1 at trim - 1 as
it should, and at trim + 1 read 1, 1, 0 on three consecutive cycles (ol 1, 0,
0). Training loads the last code that reads 1, so the null lies between trim
and trim + 1, and here the characterised null of oh was -14.16 against a trim
of -15, 0.16 of a code (0.2 mV) under trim + 1. A level that close to the
threshold reads by turns, as the slicer's decision after a near-tie moves the
next threshold by up to 2.5 mV (slicer note, section 4). The check now sets
trim - 1 and trim + 2 and passes a null up to one code from the interval that
training found, either way, which is the test of the lane's own offsets that
the review asked for. The test cases take nulls half a code inside and outside
that tolerance on each side.

The next run (tt, smooth bench sources) missed ol on the long read, which read
1, 1, 0 at trim + 2, 1.3 codes over its characterised null. A rerun of the cal
prefix with the DAC outputs probed showed why: the DAC's differential output
settles with a time constant of about 100 ps (1.0 mV of a 3.8 mV step 40 ps
after the change, 3.3 mV after 183 ps, 3.65 mV after 326 ps), and the first two
edges judged came 40 ps and 183 ps after the change. Each checked code is now
held four cycles and judged from two periods after the change, and the cal
settles two cycles at the trims first, so the prefix still ends 0.2 ns before
sync falls. The settled read put ol's null about one code over its
characterised value, inside the tolerance.

10 Duty loop started from the whole mixer
-----------------------------------------

The same run started the duty loop's five filter nodes from their means over
the last chop period of a mixer run at the read's code, and still found ctrl
27 mV from its end value at the first compared bit (long read; 12 mV on pin_n).
The mixer run itself showed why: from the operating point, with the clocks
static, the first cycles of ck carry a duty far from their settled one, and
pin_p and pin_n step 30 mV apart within 0.1 ns in both the mixer run and the
read. The filter then needs about 10 ns to recover. The mixer start run now
ends on a chop boundary, which is also a clock boundary, writes every node of
the mixer there, and the read starts the whole mixer (112 nodes at tt,
divider and filter included) from that state by .ic, with its clocks at the
same phase at t = 0.

11 Cal check at ss
------------------

The lane at ss (``signoff sim signoff/dq.toml lane --corner ss`` at commit
a24c2d3, schematic, seed lane) read both channels with 0 errors in 272
compared bits but printed three cal check misses: eh on both reads and el on
the long read still read 1 at trim + 2. The characterised nulls were -18.76
(eh) and -37.28 (el), and training loaded -20 and -38. For el that is the
last code under the null, and for eh one code lower, within the logic's
tolerance of two codes for a trim. The checks at -18 and -36 lie 0.76 and 1.28
codes over the characterised nulls, so the lane's own nulls at ss sit at
least that far above the characterisation's, whose trim deck drives the
slicers from the bench's clock buffers rather than through the mixer and
clk_buf, and whose slicer outputs see one latch instead of the dfe_mux and
deser. The difference between the two decks was not taken apart, and the
misses stand as an open item (``lane_cal_check`` in ``signoff/pending``).

12 Slicer outputs not saved
---------------------------

The CI run of commit cdab0a4 stopped every lane corner after its reads with
``KeyError: 'v(xrx.even_hi)'``: the cal check reads the four slicer outputs,
but the read decks saved only the preamp, clock, deser and duty-loop probes.
The slicer outputs are now among the saved probes, and the next lane runs at
tt, ss and ff read their cal prefixes.
