Byte logic
==========

1 VREF sweep never left its first code
--------------------------------------

In the first bench run of the normal long-channel case every bit ended with
its VREF flag set and VREF at its reset code. The sweep stepped the code down
after the first passing window but stayed in its first mode, so the first
failing window further down was read as a fail at the starting code. The step
down now enters the downward mode. Both normal cases then trained with every
flag clear.

2 Transmit pair a word clock early on a change of launch edge
-------------------------------------------------------------

A transmit sweep from code 0 to 2500 corrupted one pair on three bits, each as
its delay passed code 1792, where the launch moves from the falling to the
rising word-clock edge. The pair set up for the falling edge was already on its
way when the edge choice changed, so the serializer saw it one word clock
early. The edge choice is now registered with the pair it was set up for, and
the sweep is continuous on all eight bits.

3 Bench queue read before it was written
----------------------------------------

With the ck_div edges played from a queue in the bench top, the checkers saw
every pair twice once training had run for a while. The bench wrote the
queue's count and its slots in one step, and the player woke on the count and
read a slot still holding a load from eight places before, which was already
due. The player now reads its slot 1 fs after waking.

4 Simulation time in Icarus
---------------------------

The first full case took 38 s for 5,700 word clocks. Most of it was Icarus
working through the bit loops of the PRBS checker and generator, which it
evaluates a bit at a time. The generator now takes each new bit as a fixed XOR
of the history, with masks worked out at elaboration, and the checker uses
vector XORs and ``$countones``. A word clock of the byte costs about 1 ms of
Icarus time, eight times less.

5 Cases started off the clock grid
----------------------------------

The transmit case passed alone and failed after any other case. cocotb ends a
case's clock with the case, and the next clock started at whatever time the
previous case ended, while the front end places I and the word clock on a fixed
grid. Each case now starts its clock on a whole period.

6 Swapped ZQ comparator read the wrong way round
------------------------------------------------

On the characterised parameters the swapped ZQ search ended on code 0 and
flagged the end code (status 0x46). zq_comp inverts q with swap high, and
``zq_search`` inverts it back, but the model's comparator gave the same q for
both settings, so the swapped search kept no trial bit. The model now inverts
q with swap high. Both searches then end on either side of the replica's
crossing (28 and 35 with the characterised comparator offset of 18 mV), and
every normal case loads code 32 with both ZQ flags clear.

7 Deser loads played early after 2.1 us
---------------------------------------

On the short channel bits 2, 3 and 4 took a single failing window at delay 71,
in the middle of the eye, for the first wall, and bit 2 was flagged as a narrow
eye (flags 0x802). The load player converted its 64-bit time stamps with
``$itor``, which takes a 32-bit integer, so every stamp between 2^31 and 2^32 fs
(2.1 to 4.3 us, and again each 4.3 us) came out negative and the load played at
once. ck_div then followed the bench's wake-ups instead of the front end, and
the pair capture slipped where it crossed over. The player now converts the
stamp with a real cast, and a short Icarus test plays a load at 3 us.

8 Loads from before a sync fall
-------------------------------

After the read phase the short channel trained with bits 0 and 6 a whole word
ahead of the other six, which alignment left out (flag 0x400). The harness asks
the front end for loads only while sync is low. After a fall it was handed the
loads that the front end had computed for the time sync was high, and the
player played them at once, so a sync flipped the pair parity whenever an odd
number of them was stale.
The logic's estimate of the pair update was then half a word clock off, and an
alignment move carried the update across the capture edge, which slips a word.
The harness now drops every load up to the sync fall, as the held divider
makes none.

The model bench trains the byte through the same harness. With this fix and
the one before, its worst trained margin on the short channel at tt rose from
0.15 UI, with bits 2 to 4 centred on the false wall, to 0.71 UI (model
estimate at 2.0 mV rms noise and 0.5 ps rms jitter, ``runs/logic/model_params_tt.txt``).

9 Front end started at time zero in every case
----------------------------------------------

The first run on the characterised parameters took 582 CPU seconds, with two
cases raised. A profile of the noisy-wall case alone gave 104 s in Python, of
which 63 s went to the front end's ``next_word`` in 4.9 million calls. Each case builds its
own front end, which places the first I edge at time zero, while the
simulation had run on through the cases before it. The first sync therefore
made the front end compute every word from zero to the present. Time handed
to the front end now counts from the start of the case, which is on the word
clock's grid, and the best codes of a parameter set, channel, seeds and faults
are computed once for all front ends. The case then took 60 s in Python, and
the whole bench took 145 CPU seconds in the run of ``runs/logic/tt.txt``.

10 Phase check held to the noise-free centre
--------------------------------------------

Bits 5 and 7 of the long channel trained 5 codes early of the model's best
phase in every long-channel case. The best phase was the middle, in time, of
the shifts at which both slicers decide every bit right without noise, mapped
to the nearest code. The logic can only find the codes at which its checker
window fails. With the characterised 2.0 mV rms of noise a wall that the
input crosses slowly moves in by several codes while a steep one hardly
moves, and the mixer's INL of -4.8 to +3.8 codes moves the middle of two codes
away from the middle in time. Together they put the window middle up to 5.5
codes from the noise-free centre (bit 6, long channel). The check was wrong
for these reasons. Its reference is now the middle of the first passing and
the first failing code at which the model's 127-bit window passes half the
time, from the model's bathtub with its noise and jitter, found through the
mixer table. On the long channel these walls agree within one code with walls
placed by 16 windows a code on the front end. The eye-window case moves each
eye by a time meant to centre it on a target code, which the INL turns into a
few codes more or less, so its expected delays are now the moved eyes' own
centres nearest the targets (bit 0 at 253 for the target 256). The tolerance
of 4 codes is unchanged.

11 VREF range-end flag on the short channel
-------------------------------------------

On the short channel five bits ended with the VREF range-end flag (0x20) and
failed the check that every flag is clear. The model's eye at the centre
passes every VREF code from 0 to 63, so the sweep reaches both ends while
passing, as expected when the eye is taller than the VREF range.
The flag is no longer counted among the flags that must be clear. A separate
check now requires it exactly when the model's noise-free passing VREF codes
reach a limit of the sweep.

12 No best phase for bit 6 of the short channel
-----------------------------------------------

The normal short-channel case raised, because the model gave no best phase for
bit 6. The model finds the opening by scanning at delay 0 and rounds each
slicer's instant to its nearest data bit on its own. With rx_spacing 2.3 ps
short of a UI, an even instant just past half a UI from its bit sends the odd
slicer to the same bit, and the two openings lie a UI apart. The model's
odd slicer now always samples the bit after the even one (``Byte.rows`` in
``model/byte.py``), and the front end takes its best codes from the model as
it stands.

13 First bit slice at 6,068 cells
---------------------------------

The first split of the byte into bit slices and a controller synthesised to
6,068 cells a slice and 11,560 for the controller after the floorplan
(``make rtl``, flow/cells.mk), against budgets of 2,500 and 5,000. Each slice
still held a search engine of its own (walls, centring arithmetic, VREF sweep
and trim search registers, about 1,500 cells), both delay lines used binary
taps and shifts, and every flip-flop with reset cost a tie cell and an
inverter besides itself, because the only asap7 flip-flop with reset has an
inverted output and both a set and a reset pin. The centring and the VREF
sweep moved into the engine, which reads each slice's walls through its read
port a bit at a time. The trim search holds its trial code in the trim
registers, the delay lines shift by the position before the line and take a
one-hot tap, the slew unit, the adder and the alignment read their operands by
one-hot AND-OR, and reset became synchronous on the registers that a port or
a register read can see. The slice fell to 3,921 cells and the controller to
8,632 (commit b59aca3), with every logic bench case still met.

14 Cell budgets not met
-----------------------

The byte comes to 54,957 cells after the floorplan, eight slices of 6,277 and
the controller of 4,741, against 25,000 (2,500 a slice, 5,000 for the
controller, ``runs/rtl/cells.txt``, RTL of commit ade7d1b). The controller
meets its budget and the slice does not. The table below lists the recorded
attempts.

======= ============ ============ ============ ===================================================
Attempt Slice        Controller   Byte         Change
======= ============ ============ ============ ===================================================
1       6,068        11,560       60,104       first split into slices and a controller
2       3,921        8,632        40,000       engine work moved out of the slices, one-hot taps
                                               and picks, reset only where a port can see it
                                               (commit b59aca3)
3       3,549        8,762        37,154       gears on 256-code units, tap and position without
                                               reset, popcounts as adder trees, read port decoded
                                               once, generator history in its word register
                                               (commit a3867ec); the controller grew by its new
                                               registers at the slice edge (flow note, section 8);
                                               the slice was taken back out (below)
4       4,355        8,762        43,602       rings of eight entries at both crossings and a plain
                                               serializer register on the slice of cc3d9dd (commit
                                               7dd4631, note 17)
5       6,105        4,736        53,576       narrow byte (note 21): each slice steps its own
                                               timing words, sums its own DAC codes, walks its own
                                               VREF walls and centres its own read phase, with the
                                               rings of attempt 4 (commit b16952f)
6       6,277        4,741        54,957       registers at both edges of every net between the
                                               blocks, for the flow (flow note, section 9; commit
                                               ade7d1b)
======= ============ ============ ============ ===================================================

Attempt 3 kept the slice's behaviour. An Icarus testbench drove the old and
the new slice with the same pseudo-random inputs for 400,000 word clocks (two
seeds, 121 resets, 377 syncs, both ck_div phases) and compared every port 16
times a clock. With windows, tallies and trims held off for the first 64
clocks and the error count cleared once at clock 48, no sample differed.
Without that hold, 16 samples of the read port differed before the first error
clear, because the old checker's ``$countones`` counts unknown bits as zero,
so it showed a defined error count where the adder tree shows an unknown one.
Both are the same unknown value in hardware. The logic bench then met every
case on the merged byte (``runs/logic/a7c3a06.txt``), but its simulation ran
about 1.4 to 1.7 times slower in Icarus (the adder trees alone cost 25 % on the
normal short-channel case), and in the CI run of 03eac1e the run with the
planted logic fault passed its time-out of 30 minutes, so the fault check
failed. The slice of attempt 3 was therefore taken back out (commit cc3d9dd),
and it stays in the history as commit a3867ec for a later attempt that keeps the
simulation's speed.

In attempt 3 the slice's flip-flops (897) were close to what its ports and
crossings need: the delay lines of nine and eleven 16-bit words, the 2:1 registers on
both clock edges and the capture registers of a plain crossing. The rest is
logic of about 2,650 cells, of which the gears take 1,457 and the checker 740.
Moving the trims and the read multiplexer to the controller would save about
3,000 cells over the byte by estimate, and reading every slice through its
16-bit read port would shrink the controller's picks, but neither reaches the
budgets alone, which stand unmet in this revision.

15 Player delay refused by Verilator
------------------------------------

The first Verilator build of the bench top stopped on a ZERODLY warning at
the player's ``#(wait_ps)``, and Verilator stops a build on any warning. The
player waits only for a positive time, but Verilator cannot prove the delay
non-zero, and a wait below 0.5 fs does round to #0 at the bench's 1 fs
precision. The build now passes ``--sched-zero-delay``, so that such a #0 is
scheduled as the standard requires. ``--no-sched-zero-delay`` would schedule
it as Verilator did before version 5.046, and was not taken.

16 Whole byte public to cocotb
------------------------------

cocotb's Verilator build passes ``--public-flat-rw``, which keeps every signal
of the byte visible to VPI and stops Verilator from optimising them away. The
bench relied on it, as the training trace read the engine's state inside the
byte. On the normal short-channel case the Verilator model's own code took
2.5 CPU seconds with every signal public and 0.8 s with only the top's ports
public, and the build 33 against 25 CPU seconds
(``runs/logic/verilator_profile_3728e64.txt``). The trace now reads a top
port, ``phase_step``, set in the probe block of ``benches/logic_top.sv``, the
build drops ``--public-flat-rw``, and ``benches/logic_top.vlt`` makes the
top's ports alone public.

17 Rings at the word-clock crossings
------------------------------------

The rings of the 2:1 stages (logic description, section 4) made the receive
gear 1,012 cells after synthesis against 722, and the transmit gear 1,145
against 930 (``make rtl`` on the RTL of 7dd4631, ``runs/rtl/cells_7dd4631.txt``,
against ``runs/rtl/cells.txt``). The slice came to 4,355 cells after the
floorplan against 3,947, with 927 flip-flops against 924. The flip-flop count
hardly moved, because each ring takes the place of the capture registers on
both clock edges. The growth is logic: every ring entry takes a write enable,
each ring is read through a four- or eight-way pick, and the receive line
carries the parity of its read lag. The transmit gear is the same RTL in
commits 37d9023 and 7dd4631 and came to 1,014 and 1,145 cells, so a module's
count in this flow moves by about a tenth when other modules change.

An Icarus testbench of the two gears alone (``tests/gear_tb.sv``, run by
``make test``) checks every received word and serializer byte against its
label, and every entry's age at its read and gap to its rewrite, over 48 syncs
with the start spread at both ends and between, a smooth mixer nonlinearity of
5 codes and moves later of up to 2,200 codes in steps of 16 and 1 codes. On
the RTL of 7dd4631 it found no failure, with the least age 1,549.8 codes and
the least gap 3,301.3 codes. It fails on a start spread of 200 codes, a pick
blind to a lag change and a serializer byte out of place.

18 Zeros written into the transmit ring while sync is high
----------------------------------------------------------

The transmit ring as first written put zeros into every pair while sync was
high, so that the serializer would start on zeros as before. On the edge where
sync falls that write reached entry 7, which the first fall of ``tx_ck_div``
reads about 800 codes later, short of the 1,536 codes that the read bound
assumes. This was found before any run. The ring is now written with zeros only in reset, when
the divider is still, and after a sync the serializer sends two bytes from
before it ahead of pair 0.

19 Unknown serializer byte in the transmit case alone
-----------------------------------------------------

The transmit case raised when run alone on the ring RTL. The harness read the
players' serializer log as one integer and met unknown bits. ``tx_d`` holds no
reset, and tx_ser loads it on the first rise of ``tx_ck_div`` after sync,
before the first fall writes it, so after power-up that load is unknown. In
the whole bench the cases before it had already written it. The harness now
keeps such a byte as unknown, which matches no source bit and would count as
a slip if it fell inside the checked stream, and the case passed alone with its
24 checks.

20 Logic bench slower in Icarus with the rings
----------------------------------------------

With the rings of commit 37d9023 the normal short-channel case took 46 CPU
seconds against 29 for the RTL of d528656, run one after the other
(``runs/logic/speed_7dd4631.txt``). Icarus runs of the byte alone with
random deser words took 34.3 seconds against 18.9, and 33.0 with only the
receive gear of 37d9023, which placed the cost there. That gear's pick of the
read pair and its position shift were loops in always_comb blocks, which
Icarus ran again on every ring write, while the earlier shift ran only when a
capture register changed on the word clock. Both are continuous assignments
in commit 7dd4631, and the same case then took 28 CPU seconds against 24.

21 Narrow byte
--------------

In the byte of attempt 4 the controller held one slew unit, one trim-plus-tap
adder and one alignment reduction for the eight bits, so every slice sent its
targets, delays, trims, residue, history and VREF code to the controller, 146
nets a slice, and took about 110 broadcast nets back. Each slice now does the
arithmetic on its own state: its two timing words step by 16 codes or fewer
with carry on one slew strobe (``word_slew``), its four DAC sums are formed a
slicer a clock (``dac_sum``), its VREF sweep (``vref_sweep``) and its
read-phase centring run on commands, and the alignment reads each history
through the slice's 16-bit read word. ``make rtl`` counts 22 nets from each
slice to the controller and 37 broadcast nets and 8 selects back
(``runs/rtl/cells.txt``). The controller fell from 8,762 to 4,736 cells, within
its budget, and the slice grew from 4,355 to 6,105, so the byte grew from
43,602 to 53,576 cells, further over its budget of 25,000. Every logic bench
case gave the checks of ``runs/logic/e4add5a.txt`` with 0 failed.

The controller's bus to the slices was first a multiplexer between the
sequencer's and the host's registers. The first flow trial left -90 ps at slow
on the controller's outputs (``selects``, ``operand``) against their quarter of
the word clock, so the bus now leaves a register at the controller's edge.
The sequencer's commands reach the slices a clock later, and its waits for a
window, a judged search and the VREF status each take that clock more. Host
reads keep their latency, because the host's address goes straight into the
bus register.

22 Package constants in port connections in Icarus
--------------------------------------------------

The first run of the narrow byte trained no bit: every trim search ended at an
end code and every read-phase search found no pass. The slice connected its
checker's window start and tally clear as ``.win_start(taken == WINDOW)``, with
``WINDOW`` from the package ``dq_bus`` imported in the module. Icarus
evaluated the expression as unknown, or as 0 when ``taken`` equalled the
constant, so no window and no tally ever started, while Verilator's lint
passed it. The slice now decodes every command into a named net in its own
body and connects the nets.

23 Transmit stream slipped with one slew strobe for every word
--------------------------------------------------------------

With the slices' own steppers every timing word off its target steps on each
slew strobe, one settling time apart (5 word clocks with the reset SETTLE),
where the shared slew unit stepped each of sixteen words once a round (15 to
23 word clocks). On the gears of attempt 3 the transmit case then failed on
bits 5, 6 and 7, whose delays pass code 1792, where the launch moved from the
falling to the rising word-clock edge (9 to 12 bits slipped in 14,576). With
16 word clocks between strobes the same gears passed, so the faster steps
exposed their edge choice, which followed the timing word one word clock
after the picked pair. The rings of attempt 4 register the ring position and
the tap from the timing word together, and with them the case passed with one
strobe a settling time.

