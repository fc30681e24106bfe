Interpolator
============

1 Unit currents that followed the tail voltage
----------------------------------------------

In the first cut each unit was a source under a full-swing steering switch, so
its drain voltage was the tail voltage. The starved tail sits near 0.47 V and
the loaded one near 0.19 V, so a unit gave more current on one side than on the
other. The phase law bent by 11.8 degrees and the output common mode moved with
the code. Every unit now has a cascode with a static gate at vcas.

2 Switched cascode gates
------------------------

The next version used the cascodes themselves as steering switches, with gates
switched between vcas and vss by inverters supplied from vcas. A weight change
then drew charge from vcas, whose slow recovery moved the phase by 0.05 ps to
0.2 ps a cycle for several nanoseconds, and the carry of all six bits gave a
step of 1.3 ps to 2.6 ps depending on the driver sizes. The cascode gates are
now static and the steering switches above them take the full-swing weight
pins, so no bias node is switched.

3 Fixed cascode bias at ss
--------------------------

With vcas from a fixed divider (0.4 V at tt) the unit sources kept only 47 mV
of drain voltage at ss, the tail current fell and the ss sweep lost
monotonicity near the end of each quadrant. vcas is now taken one resistor drop
(Rdrop, 1.5 kohm) above vbias, which leaves 78 mV at ss.

4 Weight of the starved pair at a quadrant boundary
---------------------------------------------------

At a boundary the re-selected pair carries only the half unit. Its tail cannot
follow the dip at each input crossing, and the charge it then takes back from
the outputs arrives as a pulse that acts like about twice the DC weight. With a
stack of two fins for the half unit (0.64 of a unit at DC) the boundary step
was 1.1 ps at tt. With a stack of four the largest step of the full receive
sweep, at a boundary, is 0.87 ps at tt (schematic, mixer bench).

5 Swing
-------

With 500 ohm loads and 10 kohm in the reference the differential swing at the
worst code was 0.29 V at tt and 0.20 V at ss. The reference resistor is now
5 kohm and the loads 650 ohm.

6 INL at ff, open
-----------------

The mixer bench gives an INL of 3.2 degrees at tt, 3.5 at ss and 9.1 at ff
(schematic, receive mixer), so the 8-degree stretch row is missed at ff. The
steps are largest just after each input phase and smallest before the next,
and the bend grows as the shaped edges get faster (44 ps at ff against 51 ps at
ss). The weights are binary, which is a linear law. Sine-law units were not
built.
