Per-bit VREF
============

1 Reset code
------------

The design targets first gave reset code 41 for 0.70 VDDQ, which does not fit
their own range, because with 64 equal steps from 0.55 to 0.90 VDDQ code 41
sits at 0.778 VDDQ. 0.70 VDDQ is code 27 (0.55 + 27 x 0.35/63), and the block
and the bench use code 27 as the reset code.

2 Slow settling from the string's own capacitance
-------------------------------------------------

The first cut had a 9 kohm string, a 16-fin switch pair on each tap and 200 fF
of decoupling. A one-code step settled to 1/e of its size in 1.33 ns at ss
(transient of eight steps with the preamp as load), although the output
resistance of 3.34 kohm and the 276 fF at vref predict 0.76 ns. An AC run of
the output impedance put the pole near 150 MHz. The switch junctions on the 64
taps, about 2 fF each, load the string itself, and that distributed capacitance
adds to vref's at low frequency. The tap switches were cut to 10 fins and the
decoupling to 120 fF.

3 Glitch at group boundaries
----------------------------

With the groups in binary order, a step from code 7 to 8 changes both
decoders. The coarse switch of the new group closed while its bus still sat on
tap 15, vref overshot to 1.85 steps and took 1.6 ns at ss to come within 1/e.
Odd groups now run their taps downwards, and the fine index is code[2:0]
inverted when code3 is set. Across a group boundary the fine line then stays,
both buses already sit on their taps, and only the coarse select moves. The
boundary steps became the fastest, 0.5 to 0.6 ns at ss.

4 String current near the limit at ff
-------------------------------------

The 9 kohm string drew 96 uA at ff (DC operating point), under 4% from the
0.1 mA limit. It was raised to 9.72 kohm (54 ohm a step), which draws 89 uA at
ff and costs about 8% of settling time.

5 Results
---------

The table below lists the figures of the ``preamp`` bench, run through
``signoff sim`` one corner at a time (schematic, preamp as load, no mismatch).
Levels and currents are read at the end of a 3.2 ns dwell on each code of a
staircase. The time constant is timed again, with 7 ns on each code, for the
three slowest steps of the staircase, and the largest is listed.

==================================== ========= ========= =========
Figure                               ss        tt        ff
==================================== ========= ========= =========
VREF at code 0                       0.36591 V 0.38442 V 0.40347 V
VREF at code 27                      0.46545 V 0.48957 V 0.51397 V
VREF at code 63                      0.59791 V 0.62985 V 0.66132 V
Largest error from the ideal tap     0.59 mV   0.62 mV   0.78 mV
Largest step                         3.721 mV  3.904 mV  4.096 mV
Smallest step                        3.544 mV  3.843 mV  4.076 mV
Time constant, slowest one-code step 0.809 ns  0.609 ns  0.459 ns
Slowest step                         17 to 18  1 to 2    17 to 18
String current                       59.7 uA   72.2 uA   89.2 uA
Current with en low                  0.25 uA   0.03 uA   0.02 uA
==================================== ========= ========= =========

The steps at ss are less even than at the other corners because the off
switches leak at 100 °C. The decoupling is split 0.7 to vddq and 0.3 to vss,
the ratio of the reset tap, so at code 27 vref follows VDDQ ripple at every
frequency. At the range ends the split is off by up to 0.2 of the ripple above
about 200 MHz. No ripple run was made.
