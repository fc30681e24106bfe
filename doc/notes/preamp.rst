Preamp
======

1 Bias held off in normal operation
-----------------------------------

In the first cut the transistor that grounds the tail mirror in power-down was
driven by the inverted ``pd``, so it was on whenever the preamp was enabled.
The tails carried almost no current, both outputs sat near 0.69 V and the gain
was 0.32 at typical. The gate was moved to ``pd``.

2 Gain short at the slow corner
-------------------------------

With about 150 uA a side, 20-fin inputs and 300 ohm of degeneration, the DC
gain in the AC run was 1.40 at typical and 1.18 at ss, under the 1.5 target.
The tail current was raised to about 560 uA and the pair to 32 fins, and the
degeneration was lowered to 150 ohm in all. The split tails of the first cut
were replaced at the same time by one tail with the degeneration resistor split
in two halves, because a tail pair adds its own mismatch to the input pair's.

3 Peak gain above 2.0 at ff
---------------------------

The load was first set to 840 ohm from an AC run with 8 fF on each output. With
the four slicer inputs in place of the 8 fF, the same run peaked at 2.12 at ff.
The slicer inputs load the outputs less than 8 fF, so less of the peaking is
filtered. The load was lowered to 760 ohm. Gains after the change are listed
below (schematic, AC run with four slicers in precharge and 1 fF of wire on each
output).

======== ========= ========== ==============
Corner   DC gain   Peak gain  -3 dB bandwidth
======== ========= ========== ==============
tt       1.62      1.83       51 GHz
ss       1.36      1.51       40 GHz
ff       1.75      1.99       64 GHz
======== ========= ========== ==============

The gain of this pair moves by about 30% from ss to ff, so a peak of 2.0 or less
at ff leaves the DC gain at ss under the 1.5 target. The DC gain at ss stays at
1.36 and is not met.

4 Gain lost over the VREF range
-------------------------------

The single-stage preamp of sections 1 to 3 was swept against vref with the
input a few millivolts either side (schematic, ideal vref, no load). Its gain
was about 1.54 at 0.55 VDDQ, 1.62 at 0.70 VDDQ and 1.17 at 0.90 VDDQ at typical, and
1.72 and 1.00 at the two ends at ff. The top of the range was the worse end.
There the gates reach 0.63 V while the drains sit at 0.45 V, so the pair runs
in triode. Over the range the supply current also rose from 435 uA to 677 uA,
because the 20 nm tail gains current through DIBL as its drain rises, so gm
moved with vref as well.

Runs with an ideal tail current showed that no single pair with its drains at
the slicers' 0.49 V holds 10%. The pairs tried (slvt and lvt, 32 to 96 fins)
still varied by 10 to 34% over the range, most of it at 0.90 VDDQ.
The preamp was rebuilt as two stages. The first stage has its drains about
0.11 V below vdd, so its pair stays saturated at 0.90 VDDQ, and a
common-mode loop sets its tail gate, so the current holds while the tail slides
into triode at 0.55 VDDQ. The second stage sees a fixed input common mode and
sets the output common mode for the slicers.

5 Gain spread over corners
--------------------------

In the first two-stage version the first-stage drop came from a resistor
divider. Its pair runs near weak inversion, so gm times the load follows the
drop over the thermal voltage, and the gain ran from 2.0 at ss to 3.3 at ff. The drop was made the difference of two
PMOS gate voltages at a density ratio of 16, which is PTAT. The first version
of that reference fitted a fixed 40 mV on top of its PTAT part, because the
copying PMOS and the wide PMOS ran at other drain voltages than the diode and
their DIBL shifted them. Stacking the diode and the copy and giving the wide
PMOS a diode load brought the first-stage gain to 1.80, 1.89 and 1.98 at ss, tt
and ff (DC run, ideal vref).

6 Second stage out of headroom at ss
------------------------------------

The second stage first had one tail and 750 ohm of degeneration on each side,
which drop 0.15 V at DC. At ss the tail node sat at 0.095 V, its common-mode
loop ran out of range and the output common mode stood at 0.479 V against
thresh_dac's 0.461 V. Two tails with the degeneration between the sources carry
no DC current through it, and the tail nodes rose to 0.23 V at ss.

7 Common-mode loops latched by the pad swing
--------------------------------------------

The first common-mode loops sensed with a pair of gates on the two outputs. In
the pad-step run the low pad turned one sense gate almost off and the other
hard on, and in weak inversion their sum read as a high common mode. Both loops
drove their tail gates to the rail, the first stage carried nearly twice its
current, and the output swung from -0.36 V to +0.27 V at ss. The outputs are
now averaged by two 40 kohm resistors before a single sense gate, which costs
2.5% of each stage's gain.

8 Output common mode off thresh_dac's
-------------------------------------

With 10-fin second-stage tails the loop drove their gates to 0.52 to 0.55 V
while its mirror diode sat at 0.39 V. The drain mismatch in the loop amplifier
left the output common mode 13 mV above thresh_dac's at ss. With 14-fin tails
the gate voltage comes near the diode's and the output common mode is 0.468,
0.487 and 0.509 V against thresh_dac's 0.461, 0.489 and 0.505 V at ss, tt and
ff (DC operating point). A 10 mV step on a tail then moves the input-referred
offset by 3.8 to 5.8 mV, against 10 mV for the input pair and 5.1 to 5.6 mV for
the second-stage pair.

9 Current in power-down
-----------------------

With pd high the first version still drew 78 uA at typical. Only the tails of
the two loop amplifiers were switched off, so current ran from their PMOS loads
through both input gates, which sit high in pd, into the stage tail gates and
held the tails partly on. The loop amplifiers now take their supply through a
PMOS switch, and the preamp draws 12 nA at typical and 0.12 uA at ss in pd (DC
operating point).

10 Results
----------

The table below lists the figures of the ``preamp`` bench, run through
``signoff sim`` one corner at a time (schematic, no mismatch). Gain is the DC
slope at balance with vref from vref_div, over codes 0, 7, ... 63 and 27. The
AC and pad-step figures are taken at the reset code with four slicers in
precharge and their thresh_dacs as load. Power counts the preamp and the VREF
string.

==================================== ========= ========= =========
Figure                               ss        tt        ff
==================================== ========= ========= =========
Gain at code 0 (0.55 VDDQ)           1.621     1.737     1.826
Gain at code 27 (0.70 VDDQ)          1.639     1.741     1.831
Gain at code 63 (0.90 VDDQ)          1.579     1.712     1.807
Largest deviation from code 27       3.70%     1.68%     1.32%
Peak gain (AC)                       1.752     1.838     1.888
-3 dB bandwidth                      17.0 GHz  20.7 GHz  24.4 GHz
Pad step, output swing               0.428 V   0.373 V   0.355 V
Pad step, 10 to 90% time             19.2 ps   13.9 ps   11.7 ps
Largest vref kick in the pad step    2.13 mV   2.49 mV   2.88 mV
Preamp and VREF string power         0.454 mW  0.548 mW  0.705 mW
==================================== ========= ========= =========

The slicer bench at tt, which drives the slicers from this preamp, resolved in
31.04 ps with a preamp gain of 1.737, against 30.62 ps and 1.617 with the
single-stage preamp in the same bench. It was not run at ss or ff with this
preamp.
