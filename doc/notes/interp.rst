Interpolator
============

1 Unit currents that followed the tail voltage
----------------------------------------------

In the first cut each unit was a source under a full-swing steering switch, so
its drain voltage was the tail voltage. The starved tail sits near 0.47 V and
the loaded one near 0.19 V, so a unit gave more current on one side than on the
other. The phase law bent by 11.8 degrees and the output common mode moved with
the code. Every unit now has a cascode with a static gate at vcas.

2 Switched cascode gates
------------------------

The next version used the cascodes themselves as steering switches, with gates
switched between vcas and vss by inverters supplied from vcas. A weight change
then drew charge from vcas, whose slow recovery moved the phase by 0.05 ps to
0.2 ps a cycle for several nanoseconds, and the carry of all six bits gave a
step of 1.3 ps to 2.6 ps depending on the driver sizes. The cascode gates are
now static and the steering switches above them take the full-swing weight
pins, so no bias node is switched.

3 Fixed cascode bias at ss
--------------------------

With vcas from a fixed divider (0.4 V at tt) the unit sources kept only 47 mV
of drain voltage at ss, the tail current fell and the ss sweep lost
monotonicity near the end of each quadrant. vcas is now taken one resistor drop
(Rdrop, 1.5 kohm) above vbias, which leaves 78 mV at ss.

4 Weight of the starved pair at a quadrant boundary
---------------------------------------------------

At a boundary the re-selected pair carries only the half unit. Its tail cannot
follow the dip at each input crossing, and the charge it then takes back from
the outputs arrives as a pulse that acts like about twice the DC weight. With a
stack of two fins for the half unit (0.64 of a unit at DC) the boundary step
was 1.1 ps at tt. With a stack of four the largest step of the full receive
sweep, at a boundary, is 0.87 ps at tt (schematic, mixer bench).

5 Swing
-------

With 500 ohm loads and 10 kohm in the reference the differential swing at the
worst code was 0.29 V at tt and 0.20 V at ss. The reference resistor is now
5 kohm and the loads 650 ohm.

6 INL at ff with binary units
-----------------------------

The mixer bench gives an INL of 3.2 degrees at tt, 3.5 at ss and 9.1 at ff
(schematic, receive mixer), so the 8-degree stretch row is missed at ff. The
steps are largest just after each input phase and smallest before the next,
and the bend grows as the shaped edges get faster (44 ps at ff against 51 ps at
ss). The weights are binary, which is a linear law. At ss the bend runs the
other way, with the largest steps at the start and end of each quadrant, so a
law that straightens ff bends ss. Notes 7 to 11 cover the sine-law units that
replace the binary ones.

7 Sine-law units
----------------

The slice logic's phase_decode decodes the weight to units, and the units are
sized to a law fitted to measured phase tables. Below w = 32, thermometer units
t1 to t7 count segments of four weights (tk is on tail b when w >> 2 >= k), and
the two low bits steer one of two binary sets, coarse in segments 0 to 5 and
fine in segments 6 and 7. A set sits on tail a before its first segment and on
tail b after its last. From w = 32 the w5 unit moves to tail b and every other
unit takes the complement of its level at 63 - w. The law is symmetric about
the middle of the quadrant, so the units of the lower half serve the upper half
in mirror order, and twelve switched units cover the 64 weights.

Every unit is a source under its own cascode with the switches above it, as in
the binary build, and each line comes with its complement from phase_decode, so
the interpolator has no inverters. A step of the average size is 8 fins, which
leaves whole fins to round the law to. The reference is 60 fins, which sets
about 7.8 uA on 8 unit fins at tt, near the 7.6 uA of one fin of the binary
build.
The switches carry one fin for each 8 fins of source (at least one), so the
tails see 63 switch fins as before.

The unit table below is written by benches/interp_units.py, which also writes
blocks/interp.sp. Its last column gives the lower half, and above w = 32 every
unit but w5 takes the complement of its level at 63 - w.

.. list-table::
   :header-rows: 1

   * - Unit
     - Source and cascode fins
     - Switch fins
     - On tail b
   * - t1, t2, t3, t4, t5, t6, t7
     - 37, 36, 34, 32, 32, 8, 26
     - 5, 4, 4, 4, 4, 1, 3
     - w < 32 and w >> 2 >= k, or w >= 32 and (63 - w) >> 2 < k
   * - coarse0, coarse1
     - 8, 17
     - 1, 2
     - low bits in segments 0 to 5, 11 from segment 6
   * - fine0, fine1
     - 6, 13
     - 1, 2
     - low bits in segments 6 and 7, 00 before
   * - w5
     - 255
     - 32
     - w >= 32
   * - half unit, each tail
     - 2
     - none
     - always, one on each tail

t6 is small because the coarse set stays on tail b when the fine set takes over
at segment 6. The b share against u = (w + 0.5)/64 is u plus four sine terms,
sin(2 pi k u) for k = 1 to 4, with weights 0.02483, -0.00300, 0.00213 and
-0.00162. The terms were fitted so that the worst of the tt, ss and ff INL is
least, reading each measured quadrant as phase against b share at the new
shares, and the sets and their segments were then chosen with the fins rounded.
The tables were quick receive sweeps of the build of note 9, and the fit
predicted 6.56 degrees where the mirrored build then measured 6.62 (note 10).
The law asks for steps of 9.1 fins at the ends and 5.8 fins in the middle
(1.6 to 1). The full sine law asks for 2 to 1, which straightens ff further but
bends ss, whose steps were already largest at the ends (note 6).

8 Thirty-one thermometer units
------------------------------

The first structure had 31 thermometer units for the five upper weight bits and
one binary unit for w0. It was costed before it was fitted. On a 4 ns mixer
deck at tt, single thread, it took 17.2 s of CPU with a source, a cascode and
two switches a unit, and 16.0 s with one shared cascode a side, against 12.1 s
for the binary build (+42% and +32%). A shared cascode also carries anything
from half a unit to the whole tail, so the unit sources' drain voltage moves
with the code and the cascode settles slowly when its side is nearly empty.
This structure was not built further.

A four-bit thermometer with binary w1 and w0 leaves too little margin on the
step row. The three low-bit steps are fixed while the law's step changes by
about 1.8 to 1 over the quadrant, so the segment carry takes three times the
mismatch. Read on the binary build's tables (note 7 method), the largest step
came to 1.47 ps at ss with 8 fins a step and 1.74 ps with 4 fins, against
1.09 ps with two low-bit sets.

9 Two low-bit sets over sixteen segments
----------------------------------------

The next build had fifteen thermometer units over all 64 weights and two
low-bit sets, each used in the segments whose step it suits. A quick receive
sweep (the mixer bench's rx_sweep deck alone, schematic) gave the figures below
against 3.32, 3.78 and 9.28 degrees for the binary build.

.. list-table::
   :header-rows: 1

   * - Corner
     - INL (deg)
     - Largest step (ps)
     - Smallest step (ps)
   * - tt
     - 3.93
     - 1.19
     - 0.15
   * - ss
     - 7.06
     - 1.25
     - 0.10
   * - ff
     - 6.11
     - 1.21
     - 0.23

The smallest steps sat at the segment carries next to the middle of the
quadrant, where the fine set was larger than the law's step. The 4 ns deck
took 13.6 s to 16.6 s of CPU against 11.6 s to 13.1 s for the binary build on
the same loaded machine, about +17%. Mirroring the lower half (note 7) halves
the thermometer and set units and keeps the carries within the law, so this
build was dropped.

10 Half units
-------------

With the mirrored units and a half unit of one 3-fin source under a 3-fin
cascode (0.375 of a unit at DC), the quick sweep gave INL of 3.67, 6.53 and
6.62 degrees at tt, ss and ff and no step under 0.28 ps, but the boundary steps
at tt were 0.76 ps (codes 63 to 64) and 1.19 ps (255 to 0) against 0.57 ps and
1.00 ps for the binary build. A stack of four 11-fin devices with the same DC
weight gave 0.74 ps and 1.17 ps, and one 2-fin source under a 2-fin cascode
(a quarter of a unit) gave 0.61 ps and 1.03 ps with INL of 3.50 degrees at tt
(schematic, quick sweeps). The DC weight sets the boundary step here, not the
stack, so the half unit is the 2-fin pair.

11 Results
----------

The table below sets the mixer bench figures of this build (runs/mixer, tt, ss
and ff) beside those of the binary build in the sign-off run of commit 1d6d6be.
All come from the schematic. Both mixers are monotonic with no step above
1.5 ps at every corner, and the INL stretch rows are met with 6.74 degrees at
ff as the worst.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt binary
     - tt sine law
     - ss binary
     - ss sine law
     - ff binary
     - ff sine law
   * - rx INL (deg)
     - 3.32
     - 3.50
     - 3.78
     - 6.41
     - 9.28
     - 6.74
   * - tx INL (deg)
     - 3.32
     - 3.52
     - 3.77
     - 6.40
     - 9.30
     - 6.71
   * - rx largest step (ps)
     - 1.005
     - 1.031
     - 1.011
     - 1.090
     - 1.135
     - 1.115
   * - tx largest step (ps)
     - 1.013
     - 1.041
     - 1.001
     - 1.090
     - 1.122
     - 1.097
   * - rx, tx monotonic
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - swing at the worst code (V)
     - 0.482
     - 0.501
     - 0.306
     - 0.326
     - 0.610
     - 0.621
   * - rx supply (mA)
     - 1.006
     - 1.060
     - 0.787
     - 0.867
     - 1.293
     - 1.329
   * - worst duty over 8 seeds (%)
     - 48.15
     - 48.00
     - 54.21
     - 53.28
     - 48.59
     - 48.56
   * - duty spread (%)
     - 1.80
     - 2.04
     - 6.12
     - 5.64
     - 1.43
     - 1.51
   * - duty ripple (%)
     - 0.49
     - 0.48
     - 1.23
     - 0.57
     - 0.45
     - 0.43
   * - smallest boundary step, 30 mV pair offset (ps)
     - 0.22
     - 0.17
     - -7.26
     - -3.49
     - 0.24
     - 0.32
   * - largest boundary step, 30 mV pair offset (ps)
     - 1.20
     - 1.33
     - 1.40
     - 1.28
     - 1.30
     - 1.38

The INL now splits between ss and ff, whose bends run opposite ways (note 7),
so a law that helps one hurts the other. The swing rose by 11 mV to 20 mV and
the supply by 3% to 10%, because the 60-fin reference sets a little more unit
current than the binary build's mirror, most at ss. The reversals at the
boundaries with 30 mV on one pair at ss (c2c_dcc note 8) remain at -1.7 ps to
-3.5 ps, against -5.5 ps to -7.3 ps before, and the largest boundary step with
an offset rose by 0.1 ps at tt and ff.

A refit on this build's own tables predicts a worst INL of 6.58 degrees,
within the fit's error of the 6.74 measured, so the table was left as built.

12 Cost
-------

The interpolator has 57 devices against 53 for the binary build, and the mixer
has 26 unit pins against 8. The cost was measured on a 4 ns mixer deck at tt,
single thread, written by the mixer deck writer for codes 0, 1, 63, 64 and 65
and stopped at 4 ns, once on this build and once on commit 48c573e.

.. list-table::
   :header-rows: 1

   * - Build
     - CPU time, four runs (s)
     - Instructions under callgrind
   * - binary units
     - 15.0, 11.4, 11.2, 11.1
     - 75.33e9
   * - sine-law units
     - 11.8, 11.2, 10.9, 11.8
     - 75.68e9

The machine carried other runs, so the times scatter by more than the
difference. The instruction count, which does not depend on the load, grew by
0.5%. The whole mixer bench took 16.8, 17.0 and 19.0 CPU minutes at tt, ss and
ff with two jobs (8.4, 8.7 and 9.7 minutes of wall time).

The characterisation sweep of the model bench holds more codes twice (note
13), so its run at tt is 46.0 ns long against 40.3 ns. Single thread on the
same machine it took 64.8 s of CPU against 60.7 s for the binary build's deck
(+7%).

13 Characterisation sweep
-------------------------

The characterisation sweep holds a code one cycle and gives a second cycle to
codes that switch three units or more (every segment carry and w5) and to
quadrant changes, 55 codes in all against 15 for the binary build. A segment
carry switches about four units' worth of current on and three off, close to a
three-bit carry of the binary build (a four-bit carry moved the first edge by
0.2 ps at ss). On the build of note 9 at ss, one cycle against two moved edges
by 0.1 ps to 0.4 ps at every code and by 0.6 ps at the first carry. The
differences fall along the run, so part of them is the duty loop still settling
from its start. The second cycle was kept for carries, and whether every code
needs two cycles at ss was not measured.
