Slicer
======

1 Output latch over its budget at ss
------------------------------------

The first cut had 10 tail fins, 2/2-fin inverters after the StrongARM outputs
and 4-fin PMOS and 3-fin NMOS output drivers. With the preamp in front and the
dfe_mux on q, one seed resolved in 46.7 ps at ss, of which 19.5 ps was the
latch, against a 12 ps budget. The inverters were skewed to 4-fin PMOS and
1-fin NMOS (only their rising edge is timed), the drivers raised to 6 fins and
the tail to 14 fins. The same case then resolved in 40.7 ps with 13.8 ps in the
latch.

The side pair was later made equal to the input pair for the threshold DAC's
range (see the threshold DAC note). With the final preamp, the slicer bench over
its 8 seeds, run through ``signoff sim`` one corner at a time, gave the figures
below (schematic, worst of seeds and polarities).

======== ============ ============== ============== =========
Corner   Resolve      Integration    Regeneration   Latch
======== ============ ============== ============== =========
ss       40.9 ps      16.4 ps        10.6 ps        13.9 ps
tt       31.0 ps      12.7 ps        7.7 ps         10.7 ps
ff       24.7 ps      9.9 ps         6.5 ps         8.3 ps
======== ============ ============== ============== =========

The latch still takes about 2 ps more than its 12 ps share at ss. The total
leaves 9 ps of the 50 ps limit.

Offset search at ss with the final blocks
-----------------------------------------

With the final clock buffer, mixer and dfe_mux in place, the slicer bench at ss
stopped in its fine offset search: for one seed a step read "q and qb not at
opposite rails" 100 ps after the clock, because the step sat within a fraction
of a millivolt of the offset and was still resolving. The search now takes such
a read by the sign of q - qb and leaves it to the bracket's ambiguous zone,
while the resolve runs still demand full rails. The next run at ss then stopped
with a staircase whose highest level read 0 after lower levels had read 1,
which points at a decision that depends on the one before it near the offset.
The cause is not found yet, so slicer_resolve stands in the pending list.
