Phase mux
=========

1 Shaped edges centred too low
------------------------------

The first cut shaped each selected phase with a driver and an RC to vss, so the
interpolator inputs were centred at half the supply (0.31 V to 0.51 V at tt).
With the whole current on one pair its tail sat at 80 mV, the unit sources left
saturation and the code 63 to 64 boundary step was 3.9 ps at tt (schematic,
two cycles a code). The shaped node now also has a pull-up to vdd (3 kohm from
the driver, 6 kohm to vdd, 8.5 fF), which centres it near 0.52 V with 0.27 V of
single-ended swing at tt and keeps the loaded tail above 0.2 V at ss. The
10-90% rise at the interpolator input is then 44 ps at ff, 48 ps at tt and
51 ps at ss (schematic, code 0).

2 AC-coupled level shift
------------------------

Before the pull-up, the shaped edge was AC coupled (40 fF) onto a 0.49 V
divider. The coupling capacitors start the run with the charge of the static
operating point and the quadrant change flips the driver in mid-cycle, so the
interpolator input mean moved for several nanoseconds after start and for about
0.4 ns after each quadrant change. The DC-coupled pull-up has no such state.
