Lane simulation cost
====================

1 Where the time went
---------------------

A lane read is one ngspice run of the receive slice (873 BSIM-CMG devices),
the channel with its neighbours and the bench sources, 400 bits long at one
thread. Its cost was taken apart with 3 ns of the real long read deck at tt,
with the codes of the lane run at commit a136924 (receive code 183, trims -18,
-33, -15 and 1, tap code 42) and the duty loop started from the same bench's
mixer sweep. CPU seconds come from ``/usr/bin/time`` around each ngspice run,
and time points and Newton iterations from ngspice's ``rusage``. Every figure
in this note is from the schematic. The machine carried a load of about 7 on 8
cores, and the same deck run twice differed by up to 20 % in CPU time, so the
counts are the firmer figures. The table below lists the first decks.

=================================================== ======= ======= ========== ========
Deck, 3 ns, tt                                      CPU s   Points  Iterations Unknowns
=================================================== ======= ======= ========== ========
Long read as committed (``tran 1p``)                215     4,461   13,143     9,448
Channel replaced by 1 mohm (driver on the pad)      155     4,461   13,249     2,314
Channel alone, PRBS on three conductors, 60 ohm end 16      3,200   6,398      7,149
Long read, internal step up to 2 ps                 155     3,032   9,321      9,448
Long read, internal step up to 5 ps                 126     2,541   8,493      9,448
Long read, Gear integration                         199     4,464   13,186     9,448
=================================================== ======= ======= ========== ========

The devices took most of the time. They cost about 12 ms of CPU time a Newton
iteration (the deserializer alone holds 366 of them) and every time point took
three iterations. The channel added about a quarter. The operating point took
1,262 iterations, about 1 % of a 400-bit read, and the 1.8 ns before sync about
6 %.

2 Breakpoints femtoseconds apart
--------------------------------

More than a fifth of the time points were steps below 0.05 ps (376 of 1,676
in the last 1.1 ns). The clock sources had a period of 142.857 ps, while the
data PWL was written on the exact 71.4286 ps UI, so a data corner and the clock corner it was meant to meet drifted apart by
0.14 fs a period. After every breakpoint ngspice cuts the step to a tenth of
the gap to the next one and then only doubles it, which cost about 15 steps at
each such pair. Neither ``.options minbreak`` nor ``delmin`` changed the count
in ngspice 45. The clock period is now written exactly (``{1/7g}``) and the PWL
times are written to full double precision, so the two corners reach ngspice as
the same time and merge. The same 3 ns took 3,539 points and 10,999 iterations,
and the slicer input (sp - sn) moved by 0.16 mV at most.

A corner that lands a few hundredths of a femtosecond from a breakpoint is
worse than slow. The pulse deck wrote its corners with seven digits, 0.03 fs
from the now exact clock corners, and the long pulse run stopped at 381 ps with
"timestep too small" (a step of 1.6e-24 s). Its corners are now written exactly
too, and a test checks that every corner of the read and pulse decks either
meets a clock corner within 1e-21 s or stays at least 1 fs from all of them.

3 Channel
---------

Fewer whole sections made the ladder cheaper but wrong. Halving the long
board stripline to 96 sections moved the pulse at the controller by up to 35 mV
at 0.7 V (Python cascade of the element values), because a coarser ladder adds
delay at high frequency. The loss does not need that resolution, so it is now
lumped into every fourth section and the three between carry only L, C and their
coupling (``rlgc_group`` in ``channel/rlgc_section.sp``). The channel check
gave the figures below, ladder in ngspice at a 1 ps step against the
telegrapher model, before and after.

========================================= ============= ============= ============= =============
Figure                                    Long, before  Long, after   Short, before Short, after
========================================= ============= ============= ============= =============
Insertion loss at 7 GHz                   9.058 dB      9.045 dB      3.089 dB      3.067 dB
Worst \|S21\| difference to 21 GHz          0.039         0.039         0.042         0.044
Worst pulse difference (of model peak)    0.047         0.048         0.031         0.029
Pulse peak                                0.350 V       0.350 V       0.514 V       0.513 V
FEXT at 7 GHz, one aggressor              -34.1 dB      -34.1 dB      -29.9 dB      -29.9 dB
Unknowns with ends (channel alone)        7,149         2,775
========================================= ============= ============= ============= =============

The two ladders' transient pulses differ by 1.4 mV a volt (long) and 1.6 mV a
volt (short). The channel alone now costs 4.0 s to 5.5 s for the 3 ns of
section 1 (15.6 s to 16.0 s before, two runs each), and the long read holds
5,074 unknowns. Over a whole 400-bit long read at a 1 ps step the new channel
and exact breakpoints together moved the slicer input by at most 3.15 mV
(0.75 mV rms, 2.75 mV at the clock edges) against the committed read.

4 Time step
-----------

``tran 1p`` also capped the internal step at 1 ps. With the breakpoints merged
and the lighter channel, a larger cap saves points, but it costs accuracy. The
table below compares 3 ns of the long read at several caps with the same read
at 1 ps and with a reference at 0.25 ps (largest difference in sp - sn after
0.5 ns, and the difference at the rising edges of ck and ckb).

=========== ======= ========== ==================== ====================
Largest     Points  Iterations Against 1 ps         Against 0.25 ps
step                           (at edges)           (at edges)
=========== ======= ========== ==================== ====================
1 ps        3,539   11,003     0                    2.3 mV (1.5 mV)
1.25 ps     2,948   9,434      1.3 mV (0.8 mV)      3.6 mV (2.3 mV)
1.5 ps      2,463   8,105      2.9 mV (1.9 mV)      5.1 mV (3.3 mV)
2 ps        2,038   6,959      5.9 mV (3.9 mV)      8.0 mV (5.4 mV)
3 ps        1,678   6,369      11.4 mV (6.8 mV)     13.5 mV (8.2 mV)
5 ps        1,552   6,264      12.9 mV (8.2 mV)     14.6 mV (9.6 mV)
=========== ======= ========== ==================== ====================

The error comes from the channel. Trapezoidal integration delays a tone of
angular frequency w by about (wh)²/12 of the line's delay at step h, and the
long channel is 1.2 ns long. With the channel replaced by 1 mohm, 2 ps moved
sp - sn by 1.95 mV and 3 ps by 3.5 mV against 0.25 ps, where the full read moved
by 8.0 mV and 13.5 mV. Above 2 ps the step is also rejected more often (176
rejections at 3 ps, 255 at 5 ps). Gear integration at 3 ps moved sp - sn by
22.9 mV and a truncation tolerance of 14 at 3 ps by 15.3 mV, so neither helps.
The channel's transient pulse against the FFT of the ladder's own S21 grew
from 2.1 mV a volt at 1 ps to 3.2 mV a volt at 1.25 ps and 7.5 mV a volt at
2 ps (long).

The decks now cap the step at 1.25 ps and keep the output grid at 1 ps. Over a
whole 400-bit long read with the new channel, 1.25 ps moved sp - sn by at most
1.66 mV against 1 ps (0.47 mV rms, 1.0 mV at the clock edges) and took 14 %
fewer iterations (92,623 against 107,640).

5 Solver options and output
---------------------------

Each option in the shared transient block was measured on 3 ns of the long
read with the changes above. KLU took 118 s against 148 s for the default
solver, of which factoring and solving took 9.5 s against 29.9 s. ``noopiter``
and ``rshunt=1e12`` stay for the operating point (lane note, section 1), which
costs about 1 % of a read. A relative tolerance of 2e-3 or 5e-3 cut the
iterations by only 1.4 % and 2.9 %, and ``bypass=1`` changed nothing because
the OSDI devices are evaluated at every iteration, so neither was taken.

Every node was kept in memory. For 3 ns of the old long read that was 579 MB,
and a whole read grows with its length. The decks now ``save`` only their
probes, and a whole read at the new settings peaked at 46 MB.

6 Results
---------

The two reads below were run with the new decks and the codes of the lane run
at commit a136924, so they can be compared point by point with that run's reads.

=============================== ============= ============= =========== =================
Read, 400 bits, tt              CPU s         CPU s a bit   Points      Iterations
=============================== ============= ============= =========== =================
Long, 1.25 ps                   979           2.45          28,583      92,623
Short, 1.25 ps                  880           2.20          28,583      92,204
Long, 1 ps                      1,314         3.29          34,301      107,640
=============================== ============= ============= =========== =================

Against the committed reads, the new long read moved sp - sn by at most
4.56 mV (1.0 mV rms, 3.4 mV at the clock edges, 3.0 mV at the 99th percentile)
and the short read by at most 2.73 mV (0.65 mV rms, 1.4 mV at the clock edges).

The whole lane bench was run once at tt before and after the change
(``DQ_JOBS=2 signoff sim signoff/dq.toml lane --corner tt``), with the figures
below. The CPU time of each read was read from ``/proc`` once a second while it
ran, so it may be short by up to a second.

=============================== ============== ==============
Figure                          Before         After
=============================== ============== ==============
errors_long (bits compared)     0 (376)        0 (376)
errors_short (bits compared)    0 (368)        0 (376)
eye_long_ui                     0.7042         0.7042
eye_short_ui                    0.847          0.8442
errors_write (bits compared)    7 (390)        7 (390)
rx_code_long, rx_code_short     183, 201       183, 188
tap_code                        42             41
cpu_s_per_bit, whole bench      6.50           4.77
Long read, CPU s a bit          not measured   2.77
Short read, CPU s a bit         not measured   2.65
Write, CPU s a bit              not measured   2.22
=============================== ============== ==============

The short read's phase code moved by 13 codes (7 ps) although its pulse at the
slicer input moved by 1.85 mV at most. The pulse at the slicer input is clipped flat to within
0.5 mV from 380 ps to 390 ps after the bit, and the code follows its largest
sample. The tap moved by one code because the first post-cursor at the pad fell
from 64.5 mV to 63.2 mV. The short read's operating point failed at the first
attempt and converged with the bench's second start (a 100 Gohm shunt), which
cost 45 s of the short read's time above. The whole bench took 64 CPU minutes
against 87 before.

7 Open
------

The target of 1.5 CPU seconds a read bit is not met. The reads now cost 2.2 to
2.8 CPU seconds a bit at tt on a machine loaded to about 7 of 8 cores. What
remains is the devices (about 11 ms an iteration), about 3.2 iterations a time
point, and the restart after each of the 56 clock corners a nanosecond, which
still makes about 30 % of the points at a 1.25 ps cap. A 1.5 ps cap would save
about a further 14 % of the iterations for 2.9 mV on the slicer input, and 2 ps
about 26 % for 5.9 mV, both past the 2 mV held here. Reads of 300 bits instead
of 400 would cut the CPU time of each read by a quarter. Clock and data sources
that set no breakpoints were not tried, and the lane was run at tt only.

8 Sources without breakpoints
-----------------------------

The first 6 ns of the trained long read at tt (lane run of commit cdab0a4 with
the probe fix, codes of its own training) were run in seven variants, one
ngspice thread each with the machine carrying five to nine other runs, and
compared with the same deck at a 0.25 ps step. The smooth clocks are the tanh
of a sine scaled to the rails with the slope of the 20 ps edge at mid-rail, and
the data and aggressor streams are B sources on ``pwl(time, ...)`` with the
same points. The table gives CPU seconds and the largest and rms difference in
sp - sn after 2 ns on the reference's time points (schematic).

==================================== ====== ============ ===========
Variant, 6 ns of the long read, tt   CPU s  Largest      Rms
==================================== ====== ============ ===========
As committed, 1.25 ps cap            201    3.47 mV      1.02 mV
Smooth clocks                        197    3.83 mV      1.22 mV
Data as B pwl                        257    3.63 mV      1.06 mV
Smooth clocks and data as B pwl      169    4.00 mV      1.27 mV
1.5 ps cap                           197    4.88 mV      1.44 mV
Smooth, B pwl, 1.5 ps cap            145    5.62 mV      1.76 mV
Smooth, B pwl, 2 ps cap              149    9.05 mV      2.98 mV
Reference, 0.25 ps cap               782    0            0
==================================== ====== ============ ===========

Either change alone saved nothing, because the breakpoints of the other
sources still restarted the step; together they saved 16 %, and with a
1.5 ps cap 28 %. A 2 ps cap gained nothing more and doubled the error. The
smooth clocks move ck by 0.8 ps against the linear edges, which the model
follows because the characterisation uses the same clock file. The decks now
use the smooth clocks, the B-source streams and a 1.5 ps cap, whose error
against the 0.25 ps reference is 5.6 mV at most and 1.8 mV rms on the slicer
input, where the decks before it had 3.5 mV and 1.0 mV.

The whole lane bench at tt with these decks (``DQ_JOBS=4 signoff sim
signoff/dq.toml lane --corner tt`` at commit be73891, schematic, machine
loaded to about 3 of 8 cores) read 304 bits a channel with ngspice's own
analysis time of 1.70 CPU seconds a bit for the long read and 1.48 for the
short one, against 2.78 and 2.44 in the run just before it at cdab0a4 (with a
1.25 ps cap and breakpoints, loaded to about 7). Both reads made 0 errors in
272 compared bits, and the model's eye agreed with the long read's within
0.9 %. The whole bench took 2.92 CPU seconds a read bit, including its
characterisation, training, start runs and the write.

9 Attempts on the read cost
---------------------------

The target is 1.5 CPU seconds a read bit. The attempts so far, each on the
long read at tt:

=== ====================================================== ==================
No. Change                                                 CPU s a read bit
=== ====================================================== ==================
0   first lane, 400 bits, at ss (design review, R26)      4.2
1   exact breakpoints, lumped channel loss, 1.25 ps cap,   2.45 to 2.78
    KLU, probes saved (sections 2 to 6)
2   smooth clocks, B-source streams, 1.5 ps cap            1.70
    (section 8)
=== ====================================================== ==================

On a quiet machine the short read meets the target and the long read misses it
by 13 %. In the sign-off run of commit fa9a877 (``.ci/run`` on a clean clone,
8 cores carrying a load of about 14) the reads cost 2.70 to 2.85 CPU seconds a
bit at the three corners, with the same decks, so the figure depends on the
load beside a run at least as much as on the deck. The row stays open. The
whole run took 31 minutes and 186 CPU minutes, within the project's CPU budget
of 200 minutes a run. The sign-off run of commit 1d6d6be, with the same decks,
gave 2.45 to 2.79 CPU seconds a read bit and took 30 minutes and 178 CPU
minutes. The sign-off run of commit 2706014, with the sine-law interpolator,
gave 2.36 to 2.68 CPU seconds a read bit and took 33 minutes and 188 CPU
minutes. The run of commit f999ac4, with the same decks, gave 2.78 to 3.21 CPU
seconds a read bit and took 38 minutes and 215 CPU minutes, over the budget of
200. The run of commit bb46c00, in which the lane took its characterisation from
the model bench (section 10), gave 2.33 to 2.70 CPU seconds a read bit
and took 32 minutes and 177 CPU minutes. The run of commit 0a2a06c, with the
same decks, gave 2.62 to 3.11 CPU seconds a read bit and took 38 minutes and
207 CPU minutes, over the budget of 200.

10 Characterisation in each bench
---------------------------------

The lane bench and the model bench each characterise the blocks and train the
byte at their corner, in their own run folder, with the same decks and the
same results. Every ``char_`` and ``train_`` figure of the two benches agreed
in the sign-off run of commit f999ac4, where the work cost about 4.9 CPU
minutes a corner at tt in each bench. In the sign-off runs of commits bb46c00
and 0a2a06c the lane took that work from the model bench of the same run,
which saved about 13 CPU minutes. The benches no longer pass results to one
another, because a key that missed one input would hand one bench the other's
figures without a sign. A test runs the characterisation and training with
stand-ins for ngspice and cocotb and checks that nothing outside the bench's
own folder is written, or read from the run.

11 Cost of each bench at tt
---------------------------

Each transistor bench was run once at tt with one ngspice run at a time, as CI
now runs them (``DQ_JOBS=1 signoff sim signoff/dq.toml BENCH --corner tt`` at
commit 30b2dde, the mixer at commit 1a2d532 with the same bench, schematic),
on a machine that carried 3 to 7 other runs on its 8 cores. The table below
gives the CPU and wall minutes of each ``signoff sim`` and the time-out that
``signoff/dq.toml`` sets from them.

======================================== ======= ======== =========
Bench                                    CPU min Wall min Time-out
======================================== ======= ======== =========
lane, with its write                     58.0    58.0     140
mixer                                    42.0    42.1     105
dfe                                      11.3    11.3     30
model                                    9.0     9.1      25
slicer                                   7.5     7.4      20
preamp                                   2.9     2.9      15
zq                                       1.7     1.7      15
slicer at ss, wire loads doubled         6.8     6.8      20
======================================== ======= ======== =========

With one run at a time a bench's wall time equals its CPU time, which is what
it gets on a machine of 2 cores where signoff runs two benches at a time. The
slicer with doubled wire loads is the bench of ``signoff/dq_layout.toml``, run
at its own corner. The lane read 304 bits a channel at 3.15 and 3.01 CPU
seconds a bit and gave the figures of the sign-off run of commit bb46c00: 0
errors in 272 bits on each channel, a long eye of 0.7952 UI, 1.76% between
the model's eye and the lane's, and 8 write errors in 295 bits.

This machine was slower than the one of the earlier notes. The
characterisation's mixer sweep took 168 CPU s alone at a load of about 4,
against 64.8 s for the same deck in interp note 12, and the mixer bench took
42 CPU minutes against 16.8. CPU figures are therefore compared here only
within one run or between runs started together. On 8 cores the benches of
``signoff/dq.toml`` cannot end before the longest of them, so with one ngspice
run a bench the lane at tt sets the wall time of that part of a sign-off run.
