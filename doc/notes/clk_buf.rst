Clock buffer
============

1 Slow edge at the clock pins
-----------------------------

The first cut (4 fins, then 12 fins) drove the receive load of about 88 fins of
gate and 2 fF of route with a 10-90% rise of 20.1 ps at tt and 28.0 ps at ss
(schematic, full phase sweeps). The stages were raised to 6 and 20 fins, which
gives 14.4 ps at tt.
