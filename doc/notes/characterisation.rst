Characterisation
================

Every figure in this note is from the schematic. The runs of sections 1 to 9
used a stand-in 64-tap VREF divider in a throwaway copy of the tree, because
the divider with code pins that the characterisation is written for was not
in it yet. Section 10 comes from model bench runs on the divider of
``blocks/vref_div.sp``, named there.

1 Time of the lane's own steps
------------------------------

Run as the lane runs them, the receive mixer sweep took 383 CPU seconds at tt
and one trim staircase in the receive slice 136 CPU seconds, so the two alone
exceeded the 6 CPU minutes a corner. The changes below brought the whole
characterisation to 4.4, 5.0 and 5.0 CPU minutes at tt, ss and ff, measured
with the machine loaded to about 8.5. CPU seconds of the same deck rose by up
to half with that load, so the margin is smaller than it looks.

- The sweep holds most codes for one cycle. With the binary interpolator no
  edge of codes 0 to 71 moved by more than 0.05 ps against two cycles at tt,
  but at ss the first edge after a carry through five or six weight bits came
  0.3 ps to 3.4 ps early and made the table fall at six codes, so those codes
  and the quadrant changes kept a second cycle. With the sine-law units every
  code that switches three units or more (each segment carry and the w5
  change) and every quadrant change keeps a second cycle, 55 codes in all.
  One cycle at those codes was not measured again.
- The sweep runs with a 3 ps step. Against a 1 ps step it shifts the table by
  0.26 ps on average, which the check in the receive slice takes out, and
  leaves 0.06 ps rms.
- The trims run in a smaller deck of the preamp in cal, the reference, the four
  DACs and slicers with the lane's mismatch, and the slicer clock buffers
  driven by the bench's clocks. A coarse staircase of 16 codes brackets each
  null, and the decision times of its two levels either side place the null
  within 1.9 codes at tt and ss, so the fine staircase needs only 9 codes. A 2 ps step moved
  no trim by more than 0.15 code against 1 ps.
- Decks made of operating points go straight to gmin stepping, because the
  plain Newton attempt failed on every point and tripled their time (47 s to
  16 s for the VREF table). The preamp's DC sweep is left as it was, being
  three times slower with it.

2 Slicer decisions carry the one before
---------------------------------------

Driven at its input from a 50 ohm source, the eh slicer read 1 and 0 in turn
over four levels of a plain staircase at tt, about 6 mV wide: a decision of 1
moved the next balance up by several millivolts. Every measured cycle of the
aperture and balance decks now follows a reset cycle 30 mV below the balance,
so its previous decision is always 0. The trim staircases, driven by the
preamp, show no such mixing at tt or ss, and two mixed levels of the ol path
at ff. The design review's staircase that read 1 and then 0 at ss may come
from the same effect, which is not shown here. The model carries no term for
it.

3 Balance behind a 50 ohm source
--------------------------------

The aperture deck drives the slicer input through 50 ohm so that its 2 ps
pulse stays narrow. The slicer's balance there, predicted from the trims and
the preamp's cal offset, was 8 mV off at tt and 20 mV off at ss, since the
preamp's 760 ohm load lets the slicer's kickback move its own input. A reset
staircase of 4 mV steps now finds the balance first, and a balance beyond its
levels is taken from the decision times of the side it reaches.

4 Large phase steps in the receive slice
----------------------------------------

The first check of the phase table inside the receive slice stepped the mixer
by 80 codes, and the slice put out an extra ck edge after each step. The check
now moves 16 codes at a time, as the logic does, and stays inside one quadrant,
because at ss the second edge after a quadrant change was still 1.5 ps from its
final place.

5 Duty loop slower than a run
-----------------------------

The even-odd spacing at the end of the sweep drifted from 73.6 ps to 72.2 ps
over 6 ns of one held code at tt, an approach with a time constant of about
13 ns, and an exponential fitted to it put the limit at 70.3 ps at tt and
64.8 ps at ss, 8.5 ps below the last value. Neither a settled run nor that
extrapolation fits in the time of a characterisation. The spacing is taken
instead at the slicer clock pins of the receive slice, started from the
sweep's filter as the lane starts, over the cycles whose code holds into the
next one. It is a figure of the loop's first nanosecond, not of its settled
state, and it varies by 3 ps to 7 ps over those cycles.

6 Slicer clocks of the receive slice
------------------------------------

In the receive slice, started from the sweep's duty loop, ck stays low for
65 ps and ckb for 59 ps at tt, and 61 ps and 50 ps at ss, against 70 ps in the
trim deck. In an earlier check at ss the odd slicers decided one way
throughout a staircase, and the even slicers decided against their trims by
more than two codes. The slicers are trimmed with the bench's clocks, and the
slice check judges a slicer only where its clock's low time lies within 5% of
a period of the trim deck's. A slicer left unjudged is a check not run: the
characterisation counts such slicers in ``char_trim_slice_checks_not_run``,
and the project row ``trim_slice_check`` of signoff/dq.toml fails wherever
the count is above 0 (it printed -1 in the slicer's own figure before, which
no row read). In the CI run of ca3a7b5 (schematic) the odd slicers were not
judged at tt, all four at ss and none at ff, where every slicer passed with
its DAC two codes either side of the trim; the row stands open until the
slicers are trimmed on the clock that the slice delivers.

7 Preamp transfer
-----------------

The preamp's DC transfer saturates unevenly, near -0.31 V and +0.23 V at tt.
The clip is fitted only over the pad's own swing, from its low level to VDDQ,
where the output reaches -0.29 V and +0.21 V at tt, and the symmetric fit
still leaves 10 mV rms at tt and 19 mV rms at ff.

8 Integrated noise
------------------

The first noise deck selected the plot noise2 for the integrated noise, which
held the spectrum once the operating points had taken the earlier plot names,
so the run stopped. The deck now reads the total from the plot that the noise
analysis leaves current.

9 VREF step with a glitch
-------------------------

The stand-in divider's one-code step dips the wrong way by about a step and
overshoots before it settles. Fitted from the last time the distance exceeded
60% of the step, the tail crossed the final value and gave 70 ps at tt. The fit
now starts after the last crossing of the final value, which gives 0.98 ns.

10 Time of the characterisation
-------------------------------

The characterisation must take 6 CPU minutes a corner or less, and the bench
prints its own as ``char_cpu_min`` and each deck's as ``char_cpu_s_NAME``. The
table below gives the decks of the model bench runs of commit 64ed8e0
(``runs/model/64ed8e0``) and of commit 6928a7d (``runs/model``), in CPU
seconds. The machine carried a load of 3 to 5 on 8 cores from other work, and
the same deck differed by up to a half between runs at one corner.

================================ ====== ====== ====== ====== ====== ======
Deck                             64ed8e0              6928a7d
-------------------------------- -------------------- --------------------
\                                tt     ss     ff     tt     ss     ff
================================ ====== ====== ====== ====== ====== ======
Receive mixer sweep              92     96     81     97     92     120
VREF table                       69     53     59     22     14     21
Receive slice check              29     39     58     35     29     53
Trim staircase, coarse           23     22     32     27     24     27
Trim staircase, fine             16     19     21     31     19     27
Preamp DC                        19     16     18     17     12     26
Aperture                         8      13     11     9      8      13
The other nine decks             33     28     35     33     31     44
Whole characterisation           300    287    316    270    230    329
================================ ====== ====== ====== ====== ====== ======

The mixer sweep takes a third, and nothing in it was changed. Two faults were
found and fixed.

- The VREF table took 53 s to 69 s in its 96 operating points, in which
  dynamic gmin stepping converged every point. With gmin stepping off
  (``gminsteps=0``) each point converges by source stepping, and the same deck
  took 14 s to 22 s at the three corners. The tables agreed within 0.4 uV and
  the output resistances within one part in a million. A run that fails is
  repeated with gmin stepping.
- A deck retried for its operating point printed the CPU time of its last
  attempt only. At tt the fine trims' first attempt fails, so about 11 s of
  the total appeared under no deck. Every attempt is now counted, which is
  why that deck reads 31 s at tt.

The whole characterisation took 4.50, 3.83 and 5.49 CPU minutes at tt, ss and
ff, and the whole model bench, with training and the margins, 5.04, 4.31 and
5.90. The CPU time of a deck depends on the load beside it, not only on the
deck. The ss mixer sweep took 74 s alone on a quiet machine, 92 s in the run
of the table and 161 s in a run beside a lane bench
(``runs/model/ss_player_fix``), whose characterisation came to 6.72 CPU
minutes with the same figures. The 6-minute limit therefore holds on a machine
that is not crowded, and not on one that is.

11 Fine trim staircase short of the balance
-------------------------------------------

With the smooth bench clocks, the lane's characterisation at ss stopped with
"the highest level still reads 1" for oh. The coarse staircase bracketed the
balance between -24.4 mV (1, decided in 42.8 ps) and -3.3 mV (0, 35.2 ps),
and the estimate from those decision times with the 5 ps guess of tau put it
at -20.6 mV, while the fine staircase, nine codes round that estimate, still
read 1 at its top (-16.6 mV, unresolved). The slicers' tau at ss is 7 to 8 ps,
and the estimate does not hold to the 1.8 codes that the window assumed. The
fine staircase now runs over the whole coarse bracket, one code beyond it on
each side (about 19 codes), and the estimate only picks the code of the
aperture run.

The planted preamp fault then stopped the model bench at ss in the sign-off
run of commit 7554c2f with "a coarse staircase decision did not resolve": one
coarse level of eh (-24 mV) lay close enough to the balance that the slicer
did not decide within half a period. Such a level can come up with a clean
circuit and another seed as well. An unresolved coarse level is now taken as
the balance, the fine staircase runs between the resolved levels either side
of it, and the bench still refuses two unresolved levels, one at an end of
the range, or neighbours that do not bracket it. With that the faulty copy
ran to the end at ss and printed a trained margin of 0.

12 Where the CPU goes
---------------------

Nearly all of the characterisation's CPU time is spent evaluating the
BSIM-CMG devices, at the steps that set its figures. Run alone at tt, the
coarse trim spent 29.2 s of its 32.0 s of transient loading the matrix and
the slice check 37.4 s of 41.2 s, and the slice check's operating point of
the whole slice took another 14 s (ngspice's own accounting). The receive
mixer sweep takes a third of the whole, with 14,336 of its 16,697 time points
at the 3 ps cap. None of these decks can be made cheaper without moving a
figure, so only work that gave nothing was taken out.

- The fine trims' first attempt at tt fails its operating point with the
  1 Tohm shunt in every stage that ngspice has: dynamic gmin stepping (11 s),
  true gmin stepping (8 s), source stepping (11 s) and the transient start
  (9 s). The 100 Gohm variant then converges by dynamic gmin stepping. In the
  model bench runs at tt, ss and ff every other first attempt converged by
  dynamic gmin stepping, so the first attempt of a shunted deck now stops
  after gmin stepping (``srcsteps=0`` and ``optran 0 1 0 0 0 0``), and the
  failure costs about 20 s. A variant that repeats an earlier one, as the
  third does in a deck with no duty-loop ``.ic``, is not run again.
- The VREF table ran an op before the tf at each even code, and the tf solves
  the same operating point again. The even codes after the first are now read
  across the probe source from the tf's own operating point. The table and
  the output resistances kept every printed digit at tt, ss and ff, and the
  deck took 22 s against 37 s at tt, run alone.
- Transients keep only the vectors they write (``.save``). The waves are the
  same, and the saving lay within the spread of repeated runs.

Source stepping in the preamp's DC deck would have saved about 25 s, but it
left the gains up to 0.12% from those of dynamic gmin stepping, which did not
move at a relative tolerance of 1e-4, so it was not taken.

The table below gives the decks of two model bench runs at tt that were
started together on the same machine, one at commit 1a2d532 and one at commit
30b2dde (``DQ_JOBS=1 signoff sim signoff/dq.toml model --corner tt``,
schematic), in CPU seconds. The machine carried 5 to 7 other runs on its 8
cores. Every one of the 745 figures other than CPU times was the same in both
runs.

================================ ======== ========
Deck                             1a2d532  30b2dde
================================ ======== ========
Receive mixer sweep              159.4    159.3
Trim staircase, fine             104.0    71.5
Receive slice check              59.5     48.8
Preamp DC                        37.4     41.4
VREF table                       36.9     25.4
Trim staircase, coarse           34.1     34.0
Aperture                         17.9     16.2
The other nine decks             61.7     58.6
Whole characterisation           512.0    456.2
Training, both channels          78.9     77.0
Whole model bench (CPU min)      9.95     8.98
================================ ======== ========

The CPU budget allows the characterisation 5 CPU minutes a corner, which is not met
on a loaded machine. At commit 1a2d532 the characterisation took 7.44 CPU
minutes at ss and 8.30 at ff (same command at each corner), and the same code
at tt took 7.44 CPU minutes at commit 14249d7 and 8.68 at commit 1a2d532 in
two runs with ``DQ_JOBS=3``, so the load beside the runs moves the figure by
more than the changes above. CI keeps one ngspice run a bench
(``.ci/run``) to hold the processes near the cores that signoff already
fills.
