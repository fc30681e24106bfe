Byte logic
==========

1 Design
--------

The byte logic in ``rtl/`` serves eight data bits on the 875 MHz word clock,
16 bits a word clock per bit and direction. It is split into eight bit slices
and one controller, so that only what differs from bit to bit is repeated.

Each bit slice (``dq_slice``) holds the last 2:1 stage of both directions with
a word delay line for levelization and position, the receive and transmit
timing words with their own 16-code stepper (``word_slew``), the four
threshold trims with their trim search, the residue and the VREF code with its
sweep (``vref_sweep``), the threshold DAC sums (``dac_sum``), a PRBS7/PRBS15
generator, a self-synchronising checker and the read-phase wall detector
(``bit_walls``) with its centring. The controller (``dq_ctrl``) holds the
byte's registers (``dq_regs``), the ZQ search, the training sequencer
(``train_seq``) and the word alignment (``word_align``). It sequences the
steps and reads the results, and each slice does the arithmetic on its own
state.

The timing word is levelization[13:11], position[10:8] and phase[7:0], one
unsigned delay in steps of 1/256 of the 7 GHz period. Every change reaches the
mixer in steps of at most 16 codes with carry, one step on each slew strobe
of the controller, which leaves the SETTLE count of word clocks after every
strobe, whether the host or the sequencer set the target. The only exception
is the read-phase search, which steps its target and mixer code together by
one code. Only phase[7:0] goes to the mixer, through the slice's
``phase_decode``, which registers the mixer's 26 lines one word clock after
the timing word (section 2). Position and levelization count whole fast
cycles and word clocks, and the 2:1 stages realise them.

Reset is synchronous, so the word clock must run while ``rst_n`` is low (eight
word clocks are enough). Only registers that a port or a register read can see
are reset. The delay lines, rings and checker history hold no reset, and a
filled flag of each slice keeps the received word at zero until its line has
filled after the last sync. The mixer line flops hold no reset either, because
they take the lines of the timing words' reset code one word clock later. Every
output to the analog slice is registered. Each is known after reset except the
serializer word (``tx_d``), a plain register on ``tx_ck_div``, which is known
from the first fall of that clock.

2 Ports
-------

The table below lists the ports of ``dq_byte``. Vectors hold bit 0 of the byte
in their low field.

============== ========= =========================================================
Port           Width     Use
============== ========= =========================================================
clk, rst_n     1, 1      word clock (rising edge aligned to I), synchronous reset
reg_addr       8         host register address
reg_wdata      16        host write data, taken with reg_write
reg_read       1         read strobe; reg_rdata holds the word two edges later
rx_ck_div      8         each bit's 1.75 GHz deser clock
rx_q           8 x 8     each bit's deser word, q0 the oldest
tx_ck_div      8         each bit's transmit 1.75 GHz clock
tx_d           8 x 8     serializer word, launched on the rising edge of tx_ck_div
rx_data        8 x 16    received word, bit 0 the oldest
tx_data        8 x 16    core transmit word, used when the generator is off
rx_mix         8 x 26    receive mixer lines from ``phase_decode``
tx_mix         8 x 26    transmit mixer lines from ``phase_decode``
vref           8 x 6     VREF code (reset 27, 0.70 VDDQ)
dac_eh .. ol   4 x 8 x 8 threshold DAC codes, two's complement
sel_force, sel 8, 8      DFE select forcing for calibration
cal            8         preamp input to VREF
dfe_en         8         DFE enable; with it low the lo slicers are off
term_en        8         receive termination enable
sync           8         deser divider hold; the divider restarts when it falls
zq_code        6         replica and driver leg code (reset 32)
zq_swap        1         comparator input swap
zq_strobe      1         comparator clock; zq_q is taken three clocks later
zq_q           1         comparator output
train_busy     1         training or realignment running
train_done     1         last training finished
pattern15      1         the pattern asked of the DRAM, PRBS15 when high
============== ========= =========================================================

Each bit's 26 mixer lines carry the phase code decoded for the mixer's pins,
and bit 25 - k of the field drives the mixer's k-th code pin. The table below
gives each line's level for a weight w below 32, where w is phase[5:0] with
every bit inverted when phase[6] is high, and segment s is w[4:2]. From w = 32
on, w5 is high and every other unit line takes the complement of its level at
63 - w. Every line leaves a flop on clk, so a code step reaches the mixer
without a glitch, and ``benches/mixer_lines.txt`` lists the lines of every
code.

===== ================ ===========================================================
Bits  Mixer pins       Level below w = 32
===== ================ ===========================================================
25:24 quad1, quad0     phase[7:6]
23:17 t1 .. t7         tk high from segment k on (s >= k)
16:15 coarse0, coarse1 w[0], w[1] in segments 0 to 5, both high after them
14:13 fine0, fine1     both low before segment 6, w[0], w[1] in segments 6 and 7
12    w5               low
11:0  t1n .. w5n       complements of bits 23:12
===== ================ ===========================================================

3 Slices and controller
-----------------------

The controller meets every slice through the nets listed below, which are the
only ones between the blocks. A command is valid for one word clock and is
taken by the slices whose select is high. Each slice registers its read word
for the broadcast address on every clock, and the controller picks the word of
one slice.

=================== ============ ==========================================================
Net                 Width        Use
=================== ============ ==========================================================
command             4            one command a word clock (``rtl/dq_bus.sv``)
address             4            slice register written or read, or the VREF sweep step
operand             16           write data and command arguments
selects             1 a slice    the slices that take the command
slew                1            every timing word off its target takes one step
levels              12           sync, cal, sel_force, sel, pattern15, check_aligned,
                                 hold_history, tally, error_clear, dfe_enable,
                                 term_enable, tx_prbs
read_data           16 a slice   the slice's register at the broadcast address
status              6 a slice    win_pass, searching, pending, eye_ok, vref_walking,
                                 vref_down
=================== ============ ==========================================================

That is 22 nets from each slice and 37 broadcast nets and a select a slice
from the controller (``make rtl`` counts them in the elaborated byte). The
commands are listed below.

============ =============================================================================
Command      Taken by the selected slices
============ =============================================================================
WRITE        register at the address gets the operand, including the slice's copies of
             the tap and load offsets and a mask that clears flags
WINDOW       the checker starts a window
TALLY_CLEAR  the trim tallies start again
PHASE_START  the wall search starts from the receive target
JUDGE        the window result moves the wall search, operand[0] once the search limit
             is reached
STEP         every searching bit moves target and mixer one code later
ABORT        a time-out: a trim search goes back to its reset code, a wall search or a
             VREF sweep stops and puts back its start code, each with the abort flag
TRIM_START   the trim search of the hi (operand[0] high) or lo pair starts at its top
             trial bit
TRIM_DECIDE  the trial bit is kept where more than four times the operand's tallied
             words were ones, and the next trial bit follows
TRIM_END     the searched pair goes to two's complement, or 0 with the trim flag at an
             end code
CENTRE       the receive target becomes fail-to-pass plus half the eye with carry, or
             the start code comes back with the flag that says why
VREF         one step of the VREF sweep, named by the address: begin, judge, write the
             next codes, residue
MOVE         the receive target moves one UI (128 codes) later, or the move flag is set
             where that would pass the last code
============ =============================================================================

4 Registers
-----------

The host port reaches every register. Global registers are listed first, then
the registers of each bit, at 0x20 + 0x10 x bit. Writes other than CTRL are
ignored while training runs, and a bit's registers read back only while it is
idle, because the engine uses the slices' read port during training.
``reg_rdata`` takes the word on the second rising edge after the one that
samples ``reg_read``, because the address is registered before it reaches the
slices.

======= ============ ========= ==================================================
Address Name         Reset     Fields
======= ============ ========= ==================================================
0x00    CTRL         0x1f00    [0] start training, [1] resync and realign,
                               [2] clear error counts (pulses); [12:8] steps
                               enabled: ZQ, trims, phase, VREF, alignment
0x01    STATUS       (read)    [0] busy, [1] done, [2] PRBS15, [5:3] alignment
                               target, [6] ZQ end code, [7] ZQ comparator
                               stuck, [12:8] steps timed out
0x02    DFE          0         [7:0] tap (two's complement), [8] DFE enable,
                               [9] termination enable
0x03    ZQ           32        [5:0] ZQ code
0x04    ZQ_RESULT    (read)    [5:0] straight search, [13:8] swapped search
0x05    SETTLE       0x0404    [7:0] words after each phase step, [15:8] words
                               before each ZQ decision
0x06    VREF_CTRL    0x0608    [7:0] dwell a VREF code in words (five VREF time
                               constants), [15:8] DAC codes a VREF code
0x07    VREF_LIMITS  0x3f00    [5:0] lowest, [13:8] highest VREF code swept
0x08    TRIM_WORDS   8         words counted a trim step (8 decisions a word
                               and slicer)
0x09    RX_LOAD      1807      pair update after sync at code 0, in codes,
                               counted for a divider start on the second ck
                               edge after sync, while the deser starts on the
                               third, one fast cycle (256 codes) later, and
                               without the ck_div buffer
0x0a    TX_LOAD      783       pair load after sync at code 0, in codes
0x0b-f  TIMEOUTS     1, 16,    [7:0] time-out of ZQ, trims, phase, VREF and
                     64, 16,   alignment, in units of 256 word clocks (about
                     16        twice the longest normal step)
0x10    TX_SOURCE    1         [0] transmit from the generator
+0x0    RX_DELAY     0         receive timing word (target of the slew)
+0x1    TX_DELAY     0         transmit timing word
+0x2    VREF         27        VREF code
+0x3-6  TRIM         0         trims eh, el, oh, ol
+0x7    RESIDUE      0         DAC codes added to every slicer from VREF centring
+0x8    FLAGS        (read)    [0] no pass, [1] eye under 26 codes, [2] eye over
                               128 codes, [3] no fail edge, [4] VREF fail,
                               [5] VREF range end, [6] alignment move overflow,
                               [7] step timed out, [8] trim at an end code,
                               [9] DAC sum saturated, [10] left out of
                               alignment, [11] transmit slew idle, [15:12]
                               clipped eh, el, oh, ol
+0x9    ERRORS       (read)    checker bit errors since the last clear
+0xa-b  WALLS        (read)    fail-to-pass and pass-to-fail delays found
+0xc    VREF_RANGE   (read)    [5:0] lowest and [13:8] highest passing VREF
+0xd    SEARCH       (read)    [8:0] codes the read-phase search stepped,
                               [10:9] its outcome: wall, too wide, no pass,
                               no fail edge
+0xe    LAG          (read)    alignment lag behind the target, in UI
======= ============ ========= ==================================================

5 Crossings
-----------

Each 2:1 stage crosses between its bit clock and the word clock through a ring
of eight 8-bit entries, written on one clock and read on the other. Two entries
make a pair, and pair k after the last sync holds entries 2k and 2k + 1 (modulo
eight), the older word in the low byte. The timing word sets the position that
the word clock reads or writes, so that every entry is written at least 1,536
codes before it is read and written again at least 3,264 codes after its last
read, counted between the two clocks' source pins, on receive when RX_LOAD
holds the slice's pair update time. The position allows a pair's update or load
to lie up to 160 codes either side of the logic's estimate: 128 for the
divider's start spread, which the timing word cannot see, 16 for a phase step
still reaching the mixer and 16 for the mixer's nonlinearity.

The estimate E is the load offset (RX_LOAD or TX_LOAD) plus the phase of the
timing word at sync and the change of the timing word since, in codes after
the word-clock edge on which sync falls. The load offsets count from the
source edge of the word clock, so in the chip they must include the delay of
sync from that edge to the deser's synchroniser, which the logic bench takes as
zero.

On receive, ck_div writes each deser word into the ring on its falling edge,
from entry 0 after sync, and E is the time of pair 0's second word. The gear
clear, a copy of sync, holds the write pointer while the divider is still. On
rising edge n after sync the word clock reads pair n - A, where

    A = ceil((E + 1696) / 2048),

into the register that feeds the checker and, together with that register,
into the position shift of the delay line. On transmit the word clock writes
pair k on rising edge k + B, where

    B = floor((E - 1184) / 2048),

and ``tx_d`` takes one entry on each rise of ``tx_ck_div``, starting from
entry 7 on the first rise after the clear, while the read pointer moves on the
falls between. Pair k therefore goes to ``tx_d`` on rises 2k + 2 and 2k + 3,
the low byte first, and tx_ser loads each byte on the next rise, a whole
bit-clock period later. E is then the fall half a bit-clock period before the
rise on which ``tx_d`` takes pair 0's low byte, where the pair was taken whole
before the rings, so both load offsets keep their meaning and reset values.

The table below gives the figures that the rings and the divider guarantee at
the source pins. They are the bounds of the timing constraints (flow notes,
section 3).

============================================= ====== ========
Figure                                        Codes  ps
============================================= ====== ========
Age of an entry when it is read, least [#]_   1,536  857.1
Last read of an entry to its rewrite, least   3,264  1,821.4
Error of the estimate allowed for             160    89.3
Gear clear release to the first fall, least   768    428.6
Last fall to the gear clear release, least    6,144  3,428.6
============================================= ====== ========

.. [#] On receive, when RX_LOAD holds the slice's pair update time. With the
   reset value the receive pair update lies later than the estimate by more
   than the 160 codes allowed, and receive entries are read younger than
   1,536 codes.

The divider's first rise comes on the third ck edge after sync falls and its
first fall two fast cycles later, hence three fast cycles at least from the
release. Sync stays high for four word clocks and the divider stops within one.

Read pairs are shifted by the position held at sync and enter a delay line of
nine words, and a one-hot tap picks the word whose pair number the
levelization asks for. The received word on word clock k after sync starts at
deser bit 16(k - 11 + lev) + 2 pos, counting from the first deser word after
sync, with lev and pos of the timing word held at sync. The tap follows A, so
a word keeps its content while the phase moves later, and moving a bit later
after sync moves its data later by the same delay. When A grows by one the
ring's pair is read twice, and each line word carries the parity of its A, so
the tap steps past the word formed across the repeated read. A bit moved
earlier after sync loses a pair when A falls, so the engine moves bits only
later after sync. The line covers every levelization while A is 2 or 3, which
holds for the reset RX_LOAD, every phase at sync and 2,386 codes (18.6 UI) of
moves after sync.

The transmit stage mirrors the receive stage with a line of eleven words. Pair
k after sync starts at source bit 16(k - 3 - lev) - 2 pos, counting from bit 0
of the word taken on the edge on which sync falls. Tap and write position
come from the same B, so a pair written again after B grows holds the same
words and the stream stays continuous. The line covers every levelization
while B is -1, 0 or 1, which holds for the reset TX_LOAD and 4,241 codes
(33.1 UI) of moves after sync.

Both stages register their ring position and tap from the timing word one word
clock after it changes, inside the 16 codes allowed for a step. The rings and
``tx_d`` hold no reset, except that the transmit ring is written with zeros
while ``rst_n`` is low. ``tx_d`` picks its entry from a copy of the read
pointer taken on the rise before, so that the pick has a whole bit-clock
period. After a sync the serializer therefore sends the byte left in
``tx_d`` and one byte picked by the pointer's copy from before the sync
ahead of pair 0, and its first loads after power-up are unknown. The generator and checker of a bit follow pattern15, and
the checker its choice of the aligned word, one word clock later, inside the
flush wait after a pattern change.

6 Training
----------

The sequencer runs the enabled steps in order, one command a word clock to
every slice that takes part. Each step has its own time-out and flag, and a
step that times out aborts the bits, which get back the codes they started
from. Every checker window of every bit starts on the same word clock, so the
sequencer times the windows and every slice judges its own window at once.

1. ZQ. Two six-step searches of the leg code, straight and swapped, each
   keeping a trial bit when the replica reads above 240 ohm. The rounded mean
   is loaded. An end code in either search, or a comparator that never moved,
   keeps code 32 and sets its flag.
2. Trims. With cal and sel_force high, the even and odd slicer of one select
   are searched together in every bit by an offset-binary search for the code
   below which more than half the decisions are 1. The searched trim registers
   hold the trial code during the search. The hi pair comes first, the lo pair
   only with the DFE on. An end code keeps 0 and sets the trim flag. Each
   slice then adds the tap the host wrote with its sign (trim + tap on eh and
   oh, trim - tap on el and ol) and the residue, a slicer a word clock, and a
   sum beyond -128 or 127 is clipped and flagged.
3. Read phase, on PRBS7. From its start code every bit steps one code a
   window, together, until a window fails, then until one passes
   (fail-to-pass) and on. The pass-to-fail wall is the first code of the first
   group of six codes with four fails after at least 16 passing codes; a group
   that comes sooner discards the first pass. A bit that has its walls, or
   gives up, stops stepping. When no bit steps any more, every slice loads its
   centre on one command, fail-to-pass plus half the distance with carry. No pass, an eye under 26 or over 128 codes or
   no fail edge sets a flag and puts back the start code, and that bit sits out
   the later steps.
4. Sync, held four word clocks, then 48 word clocks for the data to flow.
5. VREF. Every bit sweeps down from its code, dwelling the set count on each
   code, until a window fails. When no bit sweeps down any more, every bit
   jumps back above its start and sweeps up until a window fails. The middle
   of the passing range is loaded, and an odd sum leaves half a VREF code to
   the threshold DAC as the residue. A limit reached while passing counts as
   the wall and sets the range-end flag.
6. Alignment, on PRBS15. After one window on every bit, the last 32 checked
   bits of all bits are held still in their checkers, and the controller
   reads them through the slices' read words, half a history a word clock
   (144 reads a round). For each candidate target, the lag of every other bit
   behind it is found where 24 bits agree, up to 8 UI. The target with the
   largest group wins, and every bit of the group that lags moves one UI (128
   codes) later on one command, through the slew. Holding, lags and moves
   repeat until every lag is zero, twelve rounds at most. A bit outside the group is flagged and left where it is.

7 Verification
--------------

``benches/logic_bench.py`` runs the reset test and the cocotb cases, and prints
``reset_unknowns`` and ``failures``. The reset test holds reset for 8 word
clocks and checks every output of ``dq_byte``, found by Yosys, for X or Z on
400 word clocks after release. It runs in Icarus, because Verilator simulates
two states and cannot show an unknown output. The cocotb cases run the byte on
Verilator with a front end of the model's interface; the real model is the
default, and the bench fails when it cannot import the class it is given. Its
parameters are ``tests/cases/params_tt.param``, written by ``make
model-params`` from the transistor characterisation of the blocks at tt
(schematic). A case that Verilator cannot serve is listed in ``ICARUS_CASES``
of the bench and runs in Icarus after the others; the list is empty, and
``--icarus`` runs every case in Icarus for a comparison.

The bench reaches signals inside ``dq_byte`` only in the probe block at the
end of ``benches/logic_top.sv``, which brings out the checker windows
(``window_done``, ``window_pass``) and the engine's read-phase step
(``phase_step``) for the training trace. A renamed instance or signal in
``rtl/`` is repointed there, and cocotb sees only the top's ports
(``benches/logic_top.vlt``).

The byte is built once in every bench run, in a fresh folder inside the
bench's own work folder (``SIGNOFF_DIR`` under signoff), with Verilator 5.046
and the settings below. A build that fails, or a missing simulator, stops the
bench without figures.

========================== ==========================================================
Setting                    Reason
========================== ==========================================================
``--timing``               the players wait on their queues and on real delays
``--timescale 1ps/1fs``    the bench's timescale, as in Icarus
``--sched-zero-delay``     a player's wait below 0.5 fs is a #0 (logic note 15)
top ports public           cocotb's default of every signal public slows the model
                           (logic note 16)
no tracing                 the bench refuses a build with ``--trace``
``make -j 2``              two compile jobs at most, beside the other benches
``VM_PARALLEL_BUILDS=0``   the model's C++ compiled as one file, with Verilator's
                           default ``-Os``
========================== ==========================================================

Each trained code is held to the front end's own best code within the steps
below. The best phase is the middle of the first passing and the first
failing delay code at which the model's 127-bit checker window passes half
the time, at its noise and jitter and the best VREF, because those are the
walls a checker can find. The best VREF is the middle of the VREF codes at
which the model decides every bit right without noise at the eye centre.

=========== ======== ==============================================================
Code        Steps    Reason
=========== ======== ==============================================================
Phase       4        a window passes or fails by chance over about 3 codes at each
                     wall, and halving the width rounds by one
VREF        2        each wall within a code, the middle rounds by half a code
Trims       2        the search ends below the 50% point, placed within a quarter
                     code by 64 decisions a step
ZQ          1        each search within a code, the swap cancels the offset
=========== ======== ==============================================================

Every lane flag must be clear after training except the VREF range-end flag,
which must be set exactly when the model's passing VREF codes reach a limit of
the sweep. Every bit must then be error-free over 16 windows and carry the same
word as every other trained bit on 32 word clocks.

The cases and their checks are listed below, with the result of the logic
bench on the narrow byte (``runs/logic/3893e8d.txt``). Every figure of the run
comes from the model on the schematic characterisation at tt, with 2.0 mV rms
noise at the slicer input and 0.5 ps rms random jitter. The reset test gave
``reset_unknowns = 0``.

======================================================== ====== ======
Case                                                     Checks Failed
======================================================== ====== ======
normal long channel, DFE on                              77     0
normal short channel, DFE off                            61     0
skews 0, 1 UI + 20 ps, 2 UI and 150 ps                   77     0
eye windows centred at codes 0, 2, 127, 128 and 254      82     0
position-7 carry into levelization                       85     0
bit stuck at 0, bit stuck at 1, bit with non-PRBS data   59     0
ZQ resistor open, whole training                         79     0
ZQ pin shorted to VDDQ                                   4      0
ZQ comparator stuck high                                 4      0
ZQ comparator stuck low                                  4      0
trim plus tap beyond the DAC range                       43     0
one bit 16 UI late                                       69     0
normal short channel before a resync                     61     0
sync reissued after a phase change                       35     0
VREF sweep ends at the range limit                       42     0
noisy walls, 13 seeds                                    1      0
transmit stream continuous over a delay sweep            24     0
======================================================== ====== ======

On the short channel the model passes every VREF code from 0 to 63 at the eye
centre, so every bit ends with the range-end flag and VREF code 31, as
expected for an eye taller than the VREF range. The pass-to-fail wall is the
first code of a failing group, which can begin with a passing code, so that
wall tends to come early.

The noisy-wall case compares 208 walls found by the logic with walls placed
by 24 windows a code on the same front end. Its rate of walls missed by more
than four codes is a listed figure that gates nothing: 0 in this run (208
walls, the worst 4 codes off), a model estimate at the noise and jitter above.

The table below gives the bench's CPU seconds in that run and in the run with
the planted fault below, each beside OpenROAD flow runs on a machine of 8
cores. The cases are bound by the model front end in Python, not by the
simulator (logic note 16 and ``runs/logic/verilator_profile_3728e64.txt``).

========================= ======== ==============
Part                      Bench    Planted fault
========================= ======== ==============
reset test (Icarus)       4        5
build and C++ compile     49       62
cases (Verilator)         233      689
whole bench               288      758
========================= ======== ==============

The patch ``tests/faults/logic_slew_carry.patch`` drops the carry from the
slices' 16-code slew steps (``rtl/word_slew.sv``). It applies with ``patch
-p1`` to a clean copy, and the bench on the patched copy gave ``failures =
46`` (``runs/logic/fault_slew_carry_3893e8d.txt``). The earlier runs of the
bench, in Icarus and on the byte before the narrow one, are listed in the
design notes of the byte logic.

The plot below shows each bit's read-phase windows in the normal long-channel
case of the logic bench on commit b59aca3 (``runs/logic/tt.txt``), from
``doc/plots/logic_trace.py``; the narrow byte trains through the same steps.

.. image:: logic_trace_long.png
