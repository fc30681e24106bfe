DFE mux
=======

1 Storage node loaded by the outputs
------------------------------------

The first cut placed a select TG mux in front of a separate TG latch, and the
latch's storage inverter drove the output inverter, the keeper and the other
phase's select gate. The inverter took 12 ps to follow the latch node at tt,
so the keeper restored the old value when the clock fell. In the dfe bench at
tt the capture failed with the slicer output placed 55 ps after ck (16 of 72
bits wrong). The storage inverter was cut to one fin that feeds only the
keeper, and the outputs were given their own inverter pair.

2 Select path slower than the loop
----------------------------------

The second cut selected through NAND, AOI22 and inverter stages sized at one
fin, which took 42 ps at ss from the held odd decision to the even select. The
even latch then switched slicers after the new even decision had arrived, and
the ss run failed with the slicer output at 60 ps. The mode logic was moved off
the loop path into static signals (``follow``, ``force_hi``, ``force_lo``), and
each TG enable became one complex gate of the phase clock, ``follow`` and the
held decision, so the select reaches the TGs in two gate delays. The mux TGs
now also form the latch. In the ss runs of the dfe bench the capture is
error-free with the slicer output at 70 ps and fails at 75 ps.
