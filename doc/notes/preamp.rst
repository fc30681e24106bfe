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
