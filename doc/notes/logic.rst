Byte logic
==========

1 VREF sweep never left its first code
--------------------------------------

In the first bench run of the normal long-channel case every bit ended with
its VREF flag set and VREF at its reset code. The sweep stepped the code down
after the first passing window but stayed in its first mode, so the first
failing window further down was read as a fail at the starting code. The step
down now enters the downward mode. Both normal cases then trained with every
flag clear.

2 Transmit pair a word clock early on a change of launch edge
-------------------------------------------------------------

A transmit sweep from code 0 to 2500 corrupted one pair on three bits, each as
its delay passed code 1792, where the launch moves from the falling to the
rising word-clock edge. The pair set up for the falling edge was already on its
way when the edge choice changed, so the serializer saw it one word clock
early. The edge choice is now registered with the pair it was set up for, and
the sweep is continuous on all eight bits.

3 Bench queue read before it was written
----------------------------------------

With the ck_div edges played from a queue in the bench top, the checkers saw
every pair twice once training had run for a while. The bench wrote the
queue's count and its slots in one step, and the player woke on the count and
read a slot still holding a load from eight places before, which was already
due. The player now reads its slot 1 fs after waking.

4 Simulation time in Icarus
---------------------------

The first full case took 38 s for 5,700 word clocks. Most of it was Icarus
working through the bit loops of the PRBS checker and generator, which it
evaluates a bit at a time. The generator now takes each new bit as a fixed XOR
of the history, with masks worked out at elaboration, and the checker uses
vector XORs and ``$countones``. A word clock of the byte costs about 1 ms of
Icarus time, eight times less.

5 Cases started off the clock grid
----------------------------------

The transmit case passed alone and failed after any other case. cocotb ends a
case's clock with the case, and the next clock started at whatever time the
previous case ended, while the front end places I and the word clock on a fixed
grid. Each case now starts its clock on a whole period.
