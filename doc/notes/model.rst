Model
=====

1 Design
--------

The model in ``model/`` is a bit-by-bit simulation of the eight bits of a
byte on one channel. Every parameter of the receive path comes from the
characterisation file of a corner, which ``model/params.py`` reads strictly: a
missing or unknown key, a value that is not a finite number, a garbled table
or a file stamped for another corner is refused. The channel comes from the
corner-free files in ``channel/``.

The pad of bit i is the sum of pulse responses of its own data and of its
neighbours' data (bits i-1 and i+1, where they exist):

    x(t) = VDDQ (1 - H0) + VDDQ sum_k d_k p(t - t_k) + VDDQ sum_k a_k q(t - t_k)

where p is the response of the chained ABCD channel (``through()``) to one bit
from a 40 ohm DRAM driver with 20 ps edges, q the far-end crosstalk of one
neighbour (``fext()``), and H0 the channel's DC gain. The controller end of the
victim carries ``term_r`` and ``pad_c`` from the parameters, and the
neighbours' ends stay nominal. The preamp's input capacitance is not part of
``pad_c`` and is left out of the channel's load. Both responses are filtered by the preamp's
measured AC transfer, scaled to 1 at DC, and are tabulated once a channel over
a 64 ns periodic window (896 UI, 0.28 ps a point). The window is long enough
that its sum over one point a UI is the DC gain, so a long run of ones settles
at VDDQ exactly.

The slicer input is

    v = pre_clip tanh(g(VREF) (x - VREF) / pre_clip)

with g the DC gain at the VREF in use, linear between the eight measured
points. The filter is applied first and the clip after it. The clip is the
output stage's current limit, which acts on the filtered signal, and tanh
keeps every zero crossing, so the eye at the threshold hardly depends on the
order, while the linear part can then be summed as pulse responses.

A slicer path decides 1 when v plus Gaussian noise of ``noise_rms`` exceeds
``dac_lsb (code - trim)``, where trim is the code that nulls the path's
offset. The lane's bit (bit 3) takes ``trim_eh`` to ``trim_ol`` from the
parameters. The other seven bits draw their offsets from named seeds with
18 mV sigma at the slicer input, the figure of the design review's R9. With
``cal`` asserted v is 0, so a path decides by its offset, its code and noise
alone.

The slicer samples v through a Gaussian window of ``aperture_width`` at half
height, centred ``aperture`` after its clock edge. Even decisions fall at
``rx_phase[code] + m*period + aperture`` after each I rising edge and odd ones
``rx_spacing`` later, each with 0.5 ps rms random jitter from a named seed. The
measured phase table is used as it is, so the mixer's INL enters the training.
VREF moves to a new code's level with the time constant ``vref_tau``.

2 DFE, deserializer and ZQ
--------------------------

The DFE is loop-unrolled as in ``dfe_mux``. The hi path (trim plus tap) is
selected after a 1 and the lo path after a 0, the previous decision being the
other phase's. With ``dfe_en`` low the hi path decides alone and the lo
slicers, powered down, hold their last output. With ``sel_force`` high, ``sel``
picks the path for both phases: 1 the hi path and 0 the lo path.

A word holds the decisions of the four ck edges before a ck_div edge, even then
odd, the oldest in bits[0]. Sync is sampled by the first ck edge after it, and
ck_div rises on the next edge and on every fourth after that. A phase move of
up to 16 codes moves the ck edges and keeps their count. A larger move switches
the mixer output at once, so a new clock that is high where the old one was low
gives a rising edge at that instant, which the divider counts. A 128-code jump
therefore moves the word one UI the wrong way (R25).

The ZQ comparator returns 1 when ``zq_v[code] - VDDQ/2`` is above
``zq_offset``, or above ``-zq_offset`` with swap high. The front end also
carries the faults of the logic bench: a bit stuck at 0 or 1, a bit with random
data from a named seed, a bit later by a number of UI, and the ZQ pin open,
shorted or its comparator stuck.

3 Front end
-----------

``model/frontend.py`` serves the logic's cocotb bench. I rises through
mid-rail at every whole period from t = 0, with the word clock on every eighth,
and the DRAM launches bit n of its pattern at n UI on all eight bits, each
delayed by its board skew (uniform from 0 to 150 ps from a named seed). The
methods are listed in the table below.

================ ================================================================
Method           Returns or does
================ ================================================================
``apply``        register values on a bit's pins from time t on
``sync``         restarts the bit's divider after time t
``next_word``    the next ck_div edge of the bit and its 8-bit word
``set_pattern``  PRBS7 or PRBS15 on all bits from the latest time seen
``zq_decision``  comparator output at a leg code and swap
``tap_code``     the model's DFE tap of the channel, in DAC codes
``dfe_on``       True on the long channel
``best``         the model's own phase delay, VREF, trims and ZQ code of a bit
================ ================================================================

Words are computed ahead in blocks, and a change of registers or a sync drops
the words not yet handed out. Every random draw is addressed by the ck edge
it belongs to, so the words do not depend on the blocks. Data that repeats
within 1024 bits (PRBS7, a stuck bit) is summed once for every place in the UI,
so a phase code change costs no new sums. The cost of ``next_word`` is given
in the table below, measured over 20,000 word clocks of all eight bits on the
long channel with one BLAS thread. The machine's 8 cores were shared with other
work (load 5 to 10), and the range is that of several runs.

================================================= ==========
Case                                              us a word
================================================= ==========
PRBS7, codes held                                 19 to 31
PRBS7, a new phase code every 20 words            46 to 61
PRBS15, codes held                                41 to 57
PRBS15, a new phase code every 20 words           86 to 95
================================================= ==========

PRBS15 is summed bit by bit over the head of the pulse, because a table of
every place over its 32,767 bits would take about 70 MB a lane and response.

4 Figures
---------

Every figure is a model estimate with its noise (``noise_rms``) and random
jitter (0.5 ps rms), and says so. The DFE tap is half the first post-cursor of
a full-swing one-bit pulse at the slicer input, one UI after its peak, taken
small-signal at the reset VREF (code 27) and rounded to DAC codes. The DFE is
on with that tap on the long channel and off (tap 0) on the short one.

For a bit at given codes the model scans the sampling instant over one UI each
way on a 0.07 ps grid, over one period of PRBS7 or 4096 bits of PRBS15, and
gives for the even and the odd slicer apart:

* the eye width at the threshold and at the decision height, 20 mV plus half a
  DAC step (R6), with the thresholds that the codes and the trims give;
* the eye centre from the trained instant;
* the bathtub, the mean over the pattern of the Gaussian noise error of each
  bit spread by Gaussian jitter, and its walls at 1e-12;
* the margin, twice the smaller distance from the trained instant to a wall,
  the worse of the two slicers, in UI. A training error counts against it, and
  a trained instant outside the walls gives 0.

``best`` takes the middle of the instants at which both slicers decide every
bit right with the trained trims and tap, then the middle of the passing VREF
codes there, then the middle again at that VREF. The phase is a full 14-bit
delay, with every bit's even slicer taking the same data bit at the smallest
delays that are all 0 or more. The ZQ code is the one whose replica reads
nearest VDDQ/2.

``model/agreement.py`` gives the eye width on exactly the lane's conditions:
the victim's and the neighbours' bit sequences, the data start, the sampling
instants and the threshold of each (plus or minus the tap in volts at the
slicer input on the long channel, 0 on the short one). It builds the model's
slicer input with noise and jitter off and no aperture window, and measures it
with ``eye_width`` of ``benches/measure.py``. ``model/report.py`` (``make
model PARAMS=file CORNER=tt``) prints the figures of a corner, and
``doc/plots/bathtub.py`` (``make bathtub``) draws the bathtubs.

5 Accuracy
----------

The sums follow the whole 64 ns window within 0.03 mV at the slicer input for
any instant, and the scans over the sampling instant within 0.1 mV, against a
direct sum over every bit of the window. Jitter moves the table place exactly.
The figures in sections 1 to 9 come from the hand-made test parameters of
``tests/cases``, which were measured on nothing. No characterisation file from
transistors was available when the model was written, so the agreement with
the transistor lane (the 20% row) was not run. The trained margin on
transistor characterisation is given in section 10.

6 Tail of the long channel
--------------------------

A first look at the long channel's pulse showed that it decays slowly after
its main cursor. The sum of its samples one UI apart beyond 40 UI is still 2.9%
of the DC gain, and beyond 1000 UI 0.75%, so a pulse cut at 40 UI would have
left a run of ones about 12 mV short of VDDQ at the pad. The pulse is therefore
a 64 ns periodic response, whose samples one UI apart sum to the DC gain. The
part beyond 64 ns folds back onto the window as a nearly flat 0.75%, which acts
as the mean of the last 64 ns of data, and the far tail enters as a sum at
whole UI over the data.

7 Eye of the wrong bit
----------------------

The first scans took the bit an instant decides as the one whose pulse peak
lies nearest. For a flat-topped pulse the peak is the first point of the top,
25 ps before the middle of the bit, and the scan of one UI each way then cut
some bits' eyes, so their centres came out up to 10 ps off the board skew. The
bit is now found from the middle of the main lobe at half height.

8 Tail at shifted instants
--------------------------

The scans first took the tail of the pulse at the unshifted instant, which left
0.27 mV of error one UI away. Reading the tail of the shifted instant from the
next bit's sums fixed the values but summed some bits twice, because the head
of the next bit covers other bits. The tail is now summed with kernels shifted
by whole UI for the same bits as the head.

9 Speed of the front end
------------------------

The first front end took 110 us a word with codes held and 470 us a word in a
phase sweep. Most of it was Python work a ck edge and numpy calls on a few
values. Edges are now made on the clock's grid in one step between register
changes, the decisions of a block are taken in one pass, the DFE chain is
resolved without a loop where the registers hold still, short patterns are
tabulated at every place in the UI, and a block is as long as the last run
between register changes. The matrix products were also several times slower
with the default BLAS threads on the shared cores, so the model's package and
the Makefile set one thread.

10 Trained margin at the three corners
--------------------------------------

The model bench characterises the blocks at the corner, builds the model from
those figures, trains the byte logic on it under cocotb on each channel and
takes the margin of every bit at the trained codes. The table below gives the
runs of commit 6928a7d (``runs/model/tt``, ``ss`` and ``ff``). The margins and
eyes are model estimates with the corner's noise at the slicer input (2.0, 2.3
and 1.7 mV rms at tt, ss and ff), 0.5 ps rms random jitter and the measured
mixer table. The eye widths and centre errors are those of bit 3, the lane's
bit, and a centre error is the eye centre less the trained instant.

================================== ============ ============ ============
Figure                             tt           ss           ff
================================== ============ ============ ============
margin_ui (limit 0.2 UI)           0.151        0.440        0.639
Long channel, margin, worst bit    0.672, b6    0.440, b4    0.639, b5
Short channel, margin, worst bit   0.151, b2    0.467, b4    0.769, b1
Long eye even, odd (UI)            0.901, 0.901 0.889, 0.887 0.903, 0.903
Long centre error even, odd (ps)   -0.7, 1.7    2.3, 11.3    -0.7, 0.3
Short eye even, odd (UI)           0.967, 0.966 0.886, 0.885 0.963, 0.963
Short centre error even, odd (ps)  -25.2, -22.9 2.1, 11.1    -1.8, -0.7
DFE tap, long channel (codes)      31           33           31
Characterisation (CPU min)         4.50         3.83         5.49
Whole bench (CPU min)              5.04         4.31         5.90
================================== ============ ============ ============

The row was met at ss and ff and missed at tt in these runs, where the
training of the short channel went wrong (section 11, since fixed). At ss the
even and odd slicers sit 9 ps closer
than one UI (``rx_spacing`` 62.4 ps), so the trained point can centre only the
overlap of their eyes. The mixer's table also bends by about 4 ps either way
over 128 codes there, and the logic halves its walls in codes, which put the
trained point 6 ps early on bit 4 against the middle of the overlap in time.
Both are part of the figure by its definition. The bathtubs of the worst bit
of each channel at ss, from ``runs/model/ss``, are drawn in
``doc/bathtub_long.png`` and ``doc/bathtub_short.png`` (``make bathtub``).

11 Short-channel training off centre at tt
------------------------------------------

At tt the short channel's bits 2, 3 and 4 trained 23 ps to 25 ps off their
eye centres, which set the margin to 0.151 UI. During the read-phase sweep
every bit of the byte failed one checker window at code 71, while the model
passed those bits at every code from 0 to 96. Bits 2, 3 and 4, whose real
walls lay beyond that code, took code 72 as their fail-to-pass wall and their
real wall (97 to 101) as the pass-to-fail wall. Bit 2 was flagged with an eye
under 26 codes and kept its start code, and bits 3 and 4 loaded code 86.

The words the front end handed out were clean PRBS7 at that time, but the
deser clock of the cocotb bench was not. ``benches/load_player.sv`` converts
the queued load time with ``$itor``, which Icarus takes as a 32-bit signed
integer. From 2^31 fs (2.147 us) on, the converted time wraps and lies in the
past, so each load is played the moment it is queued instead of at its time.
The change of timing at 2.147 us garbled the pairs of every bit's words for
about ten word clocks, and after it the deser clock no longer follows the
phase code at all.
The short channel trains fewer trims than the long one, so its sweep reached
code 71 at that instant. On the long channel the disturbance fell between
two checker windows of the read phase.

The fix is a cast, ``real'(times[64*slot +: 64])`` in place of ``$itor`` in
the player. With it the same bench gave 0.672 UI at tt
(``runs/model/tt_player_fix``), and every bit of both channels trained within
5 ps of its centre. With the deser clock placed correctly, the alignment step
then left bits 0 and 6 out on both channels at tt and bits 1 and 5 at ss
(``runs/model/ss_player_fix``, FLAGS bit 10), which the margin does not see.

The player now carries the cast, and it drops the loads queued while sync was
high, which had flipped the pair parity and left those bits out (logic note).
The model bench at tt on the merged tree (commit 7554c2f, ``signoff sim
signoff/dq.toml model --corner tt``) gave a trained margin of 0.670 UI with no
bit left out of alignment, so the row is met at tt as well.
