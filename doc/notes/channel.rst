Channel
=======

1 Design
--------

Each channel top joins the DRAM end to the controller end through a coupled
board stripline, one solder ball per conductor and a coupled package trace. The
victim runs between two aggressors. The stripline and the package are ladders
of ``rlgc_group``, four sections of which the last is an ``rlgc_section`` and the
other three are lossless ``lc_section``. Each section carries for each conductor
a series inductance and a shunt capacitance, plus mutual inductance (K elements)
and mutual capacitance to the neighbours. The ``rlgc_section`` adds the series
DC resistance, three R-L skin branches and two R-C dielectric branches of all
four sections. The ball is a pi section of 60 fF, 300 pH and 60 fF.

Every channel value is written once in ``channel/*.param``. The decks read them
through ``channel/channel.inc`` and the telegrapher model in
``model/channel.py`` reads the same files through the strict reader. The files
carry the stamp ``corner: none`` because channel, DRAM model and ZQ resistor
stay nominal at every corner.

The ladder sections are listed in the table below. Z0 and delay are those of the
victim alone (Cg plus both mutual capacitances).

======================== ========= ========= ========= ========= =========
Part                     Length    Sections  Z0        Delay     Lm/L
======================== ========= ========= ========= ========= =========
Board stripline, long    160 mm    192       47.6 ohm  1075 ps   0.05
Board stripline, short   34 mm     48        47.6 ohm  228 ps    0.05
Package trace            12 mm     24        46.2 ohm  99 ps     0.079
======================== ========= ========= ========= ========= =========

The stripline has Rdc = 13.3 ohm/m, Rs = 2.4 mohm/(m sqrt(Hz)) and a loss
tangent of 0.025. The package trace has 45 ohm/m, 5 mohm/(m sqrt(Hz)) and
0.012. The skin and dielectric branches follow a least-squares fit from 0.7 GHz
to 21 GHz, weighted at 7 GHz, whose constants are in ``branches.param``.

The insertion loss of a channel is the drop of \|V(ctrl)/V(data)\| at 7 GHz from
its DC value, where V(data) is the open-circuit voltage of a DRAM driver (40 ohm
and 250 fF) and the controller end carries 250 fF and 60 ohm to VDDQ. The long
channel must show 9 dB and the short one 3 dB, each within 0.3 dB, on both the
ladder and the model.

2 Bench parts
-------------

The bench parts are ngspice subcircuits in ``channel/``, and all of them come in
with ``.include channel/channel.inc`` after the corner header. Their ports are
listed in the table below.

==================== ============================================ ===========================================
Subcircuit           Ports                                        Contents
==================== ============================================ ===========================================
``long``             dram ctrl agg1_dram agg1_ctrl agg2_dram      long channel, no pads
                     agg2_ctrl vss
``short``            as ``long``                                  short channel, no pads
``dram_driver``      data pad vss                                 40 ohm from data to pad, 250 fF pad
``aggressor_driver`` data pad vss                                 as ``dram_driver``
``aggressor_rx``     pad vddq vss                                 60 ohm to vddq, 250 fF pad
``dram_rx``          pad vddq vss                                 60 ohm to vddq, 250 fF pad
``quad_clock``       i q ib qb vss                                7 GHz, 20 ps edges, 100 ohm, vss to vdd
``word_clock``       wck vss                                      875 MHz, 20 ps edges, 100 ohm, vss to vdd
``zq_resistor``      zq vddq                                      240 ohm, never scaled
==================== ============================================ ===========================================

The bench drives the ``data`` node of a driver with a PWL source between vss and
vddq from ``benches/stimulus.py``. Each aggressor takes a PRBS from its own
named seed, and ``aggressor_pwl`` makes it PRBS15 so that it stays out of step
with a PRBS7 victim. ``dram_rx`` has no sampler
device, so the write bench reads V(pad) at its sampling instants. The victim's
pads are left out of the tops because the DRAM pad is inside ``dram_driver`` and
the controller pad is the IP block ``pad_esd``. A write uses the same top from
the other side, with ``tx_driver`` on ctrl, ``dram_rx`` on dram and the
aggressor drivers and terminations swapped between the ends.

I crosses mid-rail rising at 50 ps and Q 35.714 ps later. Q and Qb start part
way through their cycle, so all four phases are correct from t = 0. The word
clock rises with I at 50 ps.

3 Results
---------

The figures below come from one run of ``benches/channel_check.py`` with the
loss lumped into every fourth section. The ladder figures are ngspice runs of
the ladders with the bench parts, and the model figures come from
``model/channel.py``. The ladder with loss in every section gave the figures in
brackets.

======================================== =================== ===================
Figure                                   Long                Short
======================================== =================== ===================
Insertion loss at 7 GHz, ladder          9.045 dB (9.058)    3.067 dB (3.089)
Insertion loss at 7 GHz, model           8.98 dB             2.99 dB
Worst \|S21\| difference to 21 GHz       0.039 (0.039)       0.044 (0.042)
Worst pulse difference                   0.048 (0.047)       0.029 (0.031)
Pulse peak, ladder                       0.350 V (0.350)     0.513 V (0.514)
FEXT at 7 GHz, one aggressor, ladder     -34.1 dB (-34.1)    -29.9 dB (-29.9)
NEXT at 7 GHz, one aggressor, model      -35.5 dB            -31.1 dB
======================================== =================== ===================

The S21 difference is taken on magnitude, through and FEXT alike, as a fraction
of \|S21\| at DC. The pulse is 1 V for 71.43 ps with 20 ps edges at the driver's
data node, and its difference is a fraction of the model's peak. The limits in
the check are 0.05 for S21 and 0.06 for the pulse. The ladder's loss was the
same at tt, ss and ff to the printed digits (9.04472 dB and 3.06693 dB), which
shows that the corner parameters do not reach the channel. Two runs of the whole
check with KLU and loss in every section took 34 s and 42 s of CPU time (28 s
and 36 s of wall time) with two ngspice processes at once. With the lumped loss
one run took 12.8 s of CPU time with one process at a time.

The cursors of the model's pulse response are listed in the table below, per
volt at the data node and sampled at the peak and whole UIs from it. They come
from ``model/channel.py`` with the pulse of the check.

======================================== =========== ===========
Cursor                                   Long        Short
======================================== =========== ===========
h(-1)                                    0.047       0.016
h(0)                                     0.348       0.516
h(1)                                     0.074       0.029
h(2) + h(3) + h(4)                       0.046       0.016
FEXT pulse peak, one aggressor           0.015       0.028
======================================== =========== ===========

The long ladder held about 7,000 unknowns when every section carried its own
loss. With the default solver (Sparse 1.3) its transient cost 11 ms of CPU time
a step at a 1 ps step (39.6 s for 3.5 ns), which added about 0.8 CPU second a
bit to a 14 Gb/s lane run. KLU (``.options klu``) took 3.8 s against 6.0 s for
a 0.5 ns run, so the check's decks use it. With the loss lumped into every fourth
section the long channel with its ends holds 2,775 unknowns, and 3 ns of it with
PRBS on all three conductors cost 4.0 s to 5.5 s of CPU time against 15.6 s
to 16.0 s before (ngspice, 1 ps step, tt, two runs each). A transient started with ``uic`` begins with the ladder
discharged. The long channel's V(ctrl) was then 6 mV from its DC value at 3 ns
and 0.4 mV at 4 ns (ngspice, data held low, one run at tt).

``doc/channel_loss.png`` shows both channels and their FEXT from the model and
the ladder, and is generated by ``doc/plots/channel_loss.py``.

4 Design notes
--------------

**Coarse package sections.** With 12 package sections of 1 mm, the short
ladder's \|S21\| differed from the model by up to 0.11 of its DC value and its
loss near 7 GHz by 0.39 dB. A 1 mm section cuts off near 40 GHz and shifts the
phase well below that. With 24 sections the figures fell to 0.048 and 0.05 dB.
The stripline was sectioned the same way, 192 sections for the long channel
(0.83 mm) and 48 for the short one (0.71 mm). These figures come from a Python
cascade of the ladder's own element values, which matched the ngspice ladder's
loss at 7 GHz to 0.01 dB.

**Lumped loss.** Halving the number of sections moved the long channel's pulse
by up to 35 mV at 0.7 V (96 board sections) and the short one's by 43 mV (24
board sections), because a coarser ladder adds delay at high frequency (Python cascade
of the element values). The loss needs no such resolution, so it is lumped into
every fourth section and the three sections between carry only L and C. The
ladder then keeps its sections and loses 61 % of its unknowns, and its loss and
pulse move by the amounts in the results table.

**Dielectric fit.** An unweighted fit of the two R-C branches left up to 16 % of
ripple on the conductance and gave the long ladder about 0.3 dB less loss than
the model near 7 GHz (same cascade). The fit is now weighted five times around
7 GHz, which leaves 0.3 % there and 19 % at the band edges.

**Crosstalk.** The first coupling (board Lm/L of 0.08 against Cm/C of 0.06,
package Lm/L of 0.12) gave -20 dB of FEXT per aggressor at 7 GHz in the model.
The board now has 0.05 and 0.048 and the package 0.079 and 0.053.

**ngspice 45.** ``pi`` is undefined in a ``.param`` inside a subcircuit, so the
section writes 2 pi out as a number. ``ac lin 2`` returns a single point, so the
corner decks use ``ac lin 3`` and read the third. On an instance line, an
expression that names a parameter set earlier on the same line sees the new
value. The first lossy section was called with ``len={len/4} loss_len={len}``
and took the loss of one section instead of four (2.6 dB for the long channel),
so it now takes a multiplier, ``lumps=4``.

**Model pulse.** The inverse FFT overflowed because cosh of the lossy line
overflows in the terahertz range. The model response is cut at 100 GHz, which
leaves out 6e-5 of the pulse's energy.
