guelder-dq data slice
=====================

1 Description
-------------

guelder-dq is one data bit of the controller side of a GDDR-style DRAM
interface in ASAP7 at 0.7 V. It receives and sends single-ended
pseudo-open-drain NRZ at 14 Gb/s on half-rate 7 GHz clocks. The receive path
is a 60 ohm termination to VDDQ, a preamp against a per-bit VREF, four
StrongARM slicers with threshold DACs in a loop-unrolled one-tap DFE, and a
1:8 deserializer. The transmit path is an 8:1 serializer and a 40 ohm
pull-down driver whose legs are set by a ZQ search against an external
240 ohm resistor. Each bit has its own receive and transmit phase mixer
(phase multiplexer, 256-code sine-law interpolator and CML-to-CMOS converter
with duty-cycle correction) on quadrature 7 GHz clocks, so the DRAM needs no
phase adjustment of its own.

The SystemVerilog of ``rtl/`` serves one byte on the 875 MHz, 16-bit word
clock. It holds the last 2:1 stage of each direction, PRBS7 and PRBS15
generators and checkers, the registers and a training sequencer that runs the
ZQ search, the slicer trims, the read phase, VREF and word alignment. A
bit-by-bit Python model of the byte, built from transistor simulations of the
blocks at each corner, closes the training loops and estimates the timing
margin at 1e-12.

The analog slice is a pre-layout design of hand-written ngspice subcircuits on
the kit's predictive FinFET models, with junction areas and estimated wire
loads (0.15 fF a local net and 1 fF a clock net). Every figure in this
datasheet says whether it comes from the schematic, from the model or from
the placed logic. No figure comes from an extracted layout. The channels are
the project's own RLGC models, and no compliance with a standard is claimed.

2 Operating conditions
----------------------

The sign-off corners are listed below. The passive factor scales the IP's own
resistors and capacitors. The channel, the DRAM model and the external ZQ
resistor stay nominal at every corner.

====== ========= ======== ============ ======== ==============
Corner Process   VDD, V   VDDQ, V      Temp, C  Passive factor
====== ========= ======== ============ ======== ==============
tt     typical   0.700    0.700        25       1.00
ss     slow      0.665    0.665        100      1.15
ff     fast      0.735    0.735        0        0.85
====== ========= ======== ============ ======== ==============

The two channels are a package trace, ball and coupled board stripline with
250 fF of pad and ESD capacitance at each end. The long channel loses 9.0 dB
and the short one 3.1 dB at 7 GHz, and both neighbours carry PRBS15 as
aggressors (``doc/channel_loss.png``, ``doc/notes/channel.rst``). The DFE runs
on the long channel and is powered down on the short one.

.. figure:: channel_loss.png

   Insertion loss and far-end crosstalk of both channels, model and ladder
   (``doc/plots/channel_loss.py``).

3 Pins and registers
--------------------

3.1 Analog slice
~~~~~~~~~~~~~~~~

The table below lists the pins of the receive and transmit slices
(``blocks/top/rx_slice.sp``, ``blocks/top/tx_slice.sp``). Codes arrive as
full-swing levels from registers of the byte logic. The mixer pins take each
bit's ``rx_mix`` or ``tx_mix`` lines from ``phase_decode``, bit 25 on quad1
and the other pins in the order below (``doc/logic.rst``, section 2).

==================================== ========= ===============================================
Pin                                  Direction Use
==================================== ========= ===============================================
pad                                  inout     data pad with its ESD load
i, ib, q, qb                         in        quadrature 7 GHz clocks
quad1..0, t1..t7, coarse, fine, w5   in        mixer code decoded to thermometer units by
                                               phase_decode, each pin with its complement
                                               (interp note 7)
vr5..vr0, vref_en                    in        VREF code (0.55 to 0.90 VDDQ in 64 steps)
eh, el, oh, ol (8 bits each)         in        threshold DAC codes, two's complement
cal, sel_force, sel                  in        preamp input to VREF, slicer selection for trims
dfe_en, pd_lo                        in        DFE enable, lo slicers powered down
term_en_n                            in        receive termination enable, active low
sync                                 in        deserializer or serializer divider hold
q7..q0, ck_div                       out       received word and its 1.75 GHz clock
d7..d0, ck_div                       in, out   transmit word and its 1.75 GHz clock
leg5..leg0, oe                       in        driver leg code from the ZQ search, output enable
vdd, vddq, vddq_ref, vss             supply    core, I/O, VREF reference and ground
==================================== ========= ===============================================

3.2 Byte logic
~~~~~~~~~~~~~~

``doc/logic.rst`` gives every port and register field of ``dq_byte``. The
registers that a host writes before training are summarised below.

======= ============ ========= ==================================================
Address Name         Reset     Use
======= ============ ========= ==================================================
0x00    CTRL         0x1f00    start training, resync, clear counts, steps enabled
0x02    DFE          0         tap code, DFE enable, termination enable
0x03    ZQ           32        ZQ leg code
0x05    SETTLE       0x0404    words after each phase step and ZQ decision
0x06    VREF_CTRL    0x0608    VREF dwell and DAC codes a VREF code
0x09    RX_LOAD      1807      receive pair update after sync at code 0,
                               counted for a divider start on the second ck
                               edge after sync, while the deser starts on
                               the third, one fast cycle (256 codes) later,
                               and without the ck_div buffer
0x0a    TX_LOAD      783       transmit pair load after sync at code 0
0x0b-f  TIMEOUTS     see notes time-out of each training step
0x20+   per bit      see notes timing words, VREF, trims, flags, errors, walls
======= ============ ========= ==================================================

The timing word of each bit is levelization[13:11], position[10:8] and
phase[7:0], one unsigned delay in steps of 0.558 ps (1/256 of the 7 GHz
period). Only phase[7:0] reaches the mixer, in steps of at most 16 codes with a
settling wait after each.

4 Characteristics
-----------------

.. include:: results.rst

The figures of the PRBS rows count errors over the bits compared in one
transient, so a clean read proves no low error rate. The trained margin is a
model estimate at each corner's characterised noise at the slicer input, 0.5 ps
rms random jitter and the measured mixer table. The energy row excludes the
termination current. The slicer rows come from a bench clock low for about 71
ps at ss, longer than the slice's own clocks leave (``trim_slice_check``). The
mixer rows and INL come from sweeps without mismatch.

5 Training and timing margin
----------------------------

Training runs the steps of ``doc/logic.rst`` section 5 on the model of each
channel. The codes that the logic found for the lane's bit drive the
transistor lane, which then reads 304 bits of PRBS7 on each channel. The
table below gives the codes that the logic trained for the lane's bit and
the eyes that the lane measured at the slicer input, from the sign-off run of
commit bb46c00 (schematic lane, codes trained on the model).

====== ========== ========== ========== ========== ======= ======= ========= ==========
Corner Phase code VREF code  Phase code VREF code  DFE tap ZQ code Long eye  Short eye
       long       long       short      short                      (UI)      (UI)
====== ========== ========== ========== ========== ======= ======= ========= ==========
tt     153        27         171        31         31      32      0.795     0.860
ss     243        25         255        31         33      38      0.783     0.816
ff     188        32         206        31         31      27      0.801     0.882
====== ========== ========== ========== ========== ======= ======= ========= ==========

The bathtubs of a model bench run at ss are ``doc/bathtub_long.png`` and
``doc/bathtub_short.png``, and the training trace of the logic bench is
``doc/logic_trace_long.png``. The long-channel eye at the slicer input from
the transistor lane at tt is ``doc/lane_eye_long.png``.

.. figure:: lane_eye_long.png

   Long-channel eye at the slicer input, transistor lane at tt with the
   trained codes (schematic, sign-off run of commit 2706014).

.. figure:: bathtub_long.png

   Bathtub of the worst bit on the long channel at ss (model estimate,
   ``make bathtub`` on the model bench run of commit 6928a7d,
   ``runs/model/ss``).

.. figure:: logic_trace_long.png

   Read-phase windows of each bit during training on the long channel
   (logic bench on the model of the schematic characterisation at tt,
   the logic bench on commit b59aca3, ``runs/logic/tt.txt``).

6 Margin spread
---------------

The board is varied on the model over four factors: board stripline impedance
(15%), package trace impedance (20%), the controller's 60 ohm termination
(15%) and the DRAM driver's 40 ohm (10%). An L27 orthogonal array takes each
factor at three levels, and a Monte Carlo of 1,000 boards draws them from
normal distributions with the range at 3 sigma (seed ``spread/monte-carlo``).
Each board is trained again, by the model's own centring of its scan, because
the logic's training under cocotb costs 28 CPU seconds a board. A regression
on the 27 array runs (linear and quadratic main effects) is evaluated at the
Monte Carlo boards, after Section IV and Table 1 of the paper "System
Co-Design and Co-Analysis Approach to Implementing the XDR Memory System of
the Cell Broadband Engine Processor". The table below gives the trained
margin of the worse channel and worst bit (model estimates at each corner's
characterised noise and 0.5 ps rms random jitter, ``make spread`` at commits
8b619a3 and 4d54166, ``runs/spread/``).

====== ==== ======= ========= ====== ======== ====== ======== ====== ========
Corner Wire MC mean Reg. mean MC std Reg. std MC min Reg. min MC max Reg. max
====== ==== ======= ========= ====== ======== ====== ======== ====== ========
tt     1    0.7321  0.7335    0.0061 0.0041   0.7034 0.7117   0.7531 0.7424
tt     2    0.6756  0.6764    0.0063 0.0039   0.6536 0.6525   0.6969 0.6852
ss     1    0.6523  0.6499    0.0088 0.0069   0.5974 0.6189   0.6716 0.6648
ff     1    0.7499  0.7482    0.0082 0.0063   0.7135 0.7180   0.7748 0.7699
ff     2    0.7487  0.7510    0.0088 0.0068   0.7094 0.7160   0.7725 0.7708
====== ==== ======= ========= ====== ======== ====== ======== ====== ========

The means agree within 0.4%. The regression gives 21% to 38% less deviation
of the margin than the Monte Carlo, because the margin moves in steps of a
phase code and the worst bit changes from board to board, which a fit of main
effects can't follow. The eye height at the trained instant (noise-free, each
DFE branch apart) is 228 to 232 mV on average with a deviation of 5.3 to
5.8 mV, and there the regression's deviation agrees within 8%. At ss with
doubled wire loads the characterisation stops in the mixer's converter, so
that case has no spread. ``doc/margin_scan.png`` plots the mean margin and
eye height of the nine array runs at each level of each factor, and
``doc/notes/spread.rst`` gives every table.

.. figure:: margin_scan.png

   Mean trained margin and eye height of the nine L27 runs at each level of
   each factor (model estimates, ``runs/spread``, model training).

The margins of this section belong to the model's training. On 20 boards
trained both ways, the logic's training gave 0.04 to 0.20 UI less margin
than the model's centring, the most at ss, so the product's trained margin is
the one of section 4.

7 Logic implementation
----------------------

The byte logic is eight bit slices and a controller. Each slice steps its own
timing words, forms its own threshold DAC sums, walks its own VREF walls and
centres its own read phase on commands from the controller, which sequences the
training, searches the ZQ code and aligns the words. The blocks meet through 22
nets from each slice and 37 broadcast nets and a select a slice
(``doc/logic.rst``, section 3). Each 2:1 stage crosses between its bit clock
and the word clock through a ring of eight 8-bit entries that the timing word
places, so that every entry is 857.1 ps old when it is read, when RX_LOAD holds
the slice's pair update time. With the reset value the receive pair update lies
later than the estimate by more than the 160 codes allowed, and receive entries
are read younger than 1,536 codes.

``flow/run_flow.sh`` takes the byte through the stock OpenROAD-flow-scripts
asap7 platform: the slice and the controller are each hardened once as
blocks, side by side, and the byte places eight slices and the controller
and routes the nets between them and its pins, with repair at the slow and
fast corners together. ``benches/flow_bench.py`` times the three routed
levels in OpenSTA with extracted parasitics and a 5% derate, and the slice's
crossings a second time behind the byte's clock trees (``make flow``,
``doc/notes/flow.rst``). The table below gives the routed levels of the last
flow bench run (``runs/flow/narrow_runs.txt``, run 7, routed logic), which
routed the same databases as run 6 and gave the same slacks.

=================================== ============ ============ ============
Figure (routed level)               Slice        Controller   Byte
=================================== ============ ============ ============
Setup slack at slow and fast (ns)   0.055, 0.107 0.043, 0.194 0.046, 0.111
Hold slack at slow and fast (ns)    0.027, 0.010 0.037, 0.014 0.045, 0.103
Detailed router violations          0            0            0
Cells after the floorplan           6,138        4,521        nine blocks
CPU seconds                         3,096        2,918        5,352
=================================== ============ ============ ============

In the byte the transmit ring read keeps 0.136 ns and the receive read 0.709
ns at slow, and every rewrite and the gear clear's removal more than 1.5 ns.
The whole flow took 191 CPU minutes and 34 minutes of wall time in that run,
alone on 8 cores, with the detailed router on half the cores in each block and
on all of them in the byte. The logic is over its cell budget, 53,625 cells
in the byte's blocks against 25,000 (``logic_cell_budget`` in
signoff/pending).

8 Special conditions
--------------------

8.1 Doubled wire loads
~~~~~~~~~~~~~~~~~~~~~~

With every estimated wire load doubled, the slicer resolves 20 mV in 43.2 ps
at ss (schematic, sign-off configuration ``signoff/dq_layout.toml``). The
model bench gives a trained margin of 0.540 UI at tt and 0.683 UI at ff,
against 0.685 and 0.659 UI at wire 1 (model estimates, ``runs/wire2/``). At ss
the receive mixer's converter holds its clock high at the start of the
characterisation sweep, so neither the model bench nor the lane ran there
(``doc/layout_estimate.rst``).

8.2 Crossed corners
~~~~~~~~~~~~~~~~~~~

Every block bench was run at four crossings of process, supply, temperature
and passives (``doc/notes/crossed.rst``, ``runs/crossed/``). 88 of 92 rows were
met. The preamp DC gain left its 1.5 to 2.0 window with the passives crossed
against the transistors (1.486 at ss, 100 C, passives 0.85, and 2.026 with a
peak of 2.253 at ff, 0 C, passives 1.15), and the model bench's slice check did
not converge at the second of these crossings.

8.3 Training centre
~~~~~~~~~~~~~~~~~~~

On 20 boards of the margin spread, the logic's phase training left 0.04 to
0.20 UI less margin than the model's centring of the same scan, the most at
ss, where the even and odd slicers sit 9 ps closer than a UI and the mixer
table bends by about 4 ps over 128 codes (``doc/notes/model.rst`` section 10).
Every corner meets the 0.2 UI row with the logic's codes.

9 Open items
------------

The items open in the sign-off run of section 4 are listed at its end, each
with its reason. A row that three recorded attempts show out of reach is
printed as unmet with its best figure.

``signoff run signoff/dq.toml --release`` was last run on a clean clone of
commit 76aa304, which has every bench of the configuration except the flow
bench, and ended SIGNOFF FAIL after 96 minutes. 31 of 34 rows passed and all
three planted faults of the configuration were caught. The release failed on
the three flow rows, which had no bench in that configuration, and no release
run has been made since. The CI run of commit f8ed4d4, whose rows section 4
gives, ended SIGNOFF OPEN with 35 of 36 rows met, the flow rows among them,
and all three planted faults caught. ``trim_slice_check`` and the other items
of signoff/pending stand open, so no release can be cut yet. The whole CI
run exceeds the plan's CPU budget of 350 minutes and its wall-time target of
80 minutes on 8 cores (``ci_cpu_budget`` in signoff/pending).
