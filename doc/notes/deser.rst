Deserializer
============

1 Sync taken by one flop
------------------------

The first cut sampled sync with a single flop on ck and released the divide-by-4
on the next edge. Sync comes from the word-clock domain, and with the phase
code free its fall can land anywhere in the ck cycle, so near the flop's
aperture the start cycle hung on a flop that might not have resolved before
the divider's NOR gates read it in the same cycle (R8 of the design review, as
revised). No failure of this kind was simulated, because every bench placed
sync well away from a ck edge. Sync now passes two flops on
ck (Xsync0, Xsync1), so a metastable first flop has a whole cycle to resolve
before the divider sees it. The divider starts one ck cycle later than before.

2 Start rule
------------

The rule is written once in ``model/deser.py`` as ``first_load_edge``. If n0
is the first ck rising edge after sync falls, ck_div first rises after edge
n0 + 2 and every fourth edge after that loads a word. A sync fall within 10 ps
of a ck edge is reported as undecided, because the synchroniser takes either
edge there. The dfe bench takes its expected start from this function and
fails a run whose first ck_div edge follows another ck edge; its data runs
release sync half a cycle after a ck edge and its mode runs a quarter cycle
before one.
