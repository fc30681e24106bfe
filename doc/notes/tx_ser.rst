Serializer
==========

1 Shift input shorted to the slave node
---------------------------------------

The load flop named its shift input ``s``, the same name as the slave storage
node of the flop body, so the two were one net. Both chains shifted garbage and
the even chain mostly sent zeros (8 of 32 bits wrong at tt in the scratch
transient). The port was renamed ``sh``.

2 Even chain load missed at ss
------------------------------

Chain a loads on ckb, half a cycle after the counter changes on ck. Its load
was first the state-00 decode and then state 01 retimed by one flop on ckb. In
both cases the decode settled only 16 to 24 ps before the ckb edge (33 ps
clock-to-q and a 22 ps NOR at ss), so the load was missed and chain a sent
zeros (9 of 32 bits wrong at ss). Both counter bits are now retimed on ckb and
the chain loads on the last ckb edge of the retimed state 01, which leaves a
whole cycle of setup, as chain b has on ck. The scratch transient is then
error-free over 32 bits at tt, ss and ff.
