Byte logic through the OpenROAD flow
====================================

1 Design
--------

The byte logic (``dq_byte``) is taken from its SystemVerilog to a detailed
route by the stock ORFS flow of the asap7 platform, driven by
``flow/run_flow.sh``. ORFS reads the sources with its slang front end
(``SYNTH_HDL_FRONTEND = slang``), so no converted netlist is kept.
Synthesis maps to the slow Liberty (``CORNER = WC``), and every repair after
it sees the slow and the fast corner together (``CORNERS = slow fast``). The
core is sized for 50 % utilisation at an aspect ratio of 1, on RVT cells
only. Every work file lands in ``build/flow``, and each run starts from the
RTL. The flow stops after detailed routing, because fill, the GDS merge and
the flow's own reports add nothing that the bench reads.

The flow bench (``benches/flow_bench.py``) runs the script, then times the
routed database in OpenROAD's OpenSTA, one corner loaded an OpenROAD run. Parasitics
are extracted by OpenRCX with the platform's rule file, one rule set for both
corners. The committed SDC is read after extraction with the tree marked as
built, then every path is timed with a 0.95 early and 1.05 late derate on
cells and nets. The route violations are the detailed router's count after
its last pass.

2 Clocks
--------

The table below lists the clocks of ``flow/constraint.sdc``. All times in the
SDC are in ps and loads in fF.

=================== ============ ========================================
Clock               Period (ps)  Source
=================== ============ ========================================
clk                 1142.857     word clock, 875 MHz
rx_ck_div_0 .. 7    571.43       deser clock of each bit, 1.75 GHz
tx_ck_div_0 .. 7    571.43       serializer clock of each bit, 1.75 GHz
=================== ============ ========================================

The sixteen bit clocks form one asynchronous group each, since each comes
from its own mixer and divider. clk is kept out of the groups, because a
clock group would remove the bound on the crossings below.

3 Crossings
-----------

Training sets the phase of every bit clock against clk, so the edge relation
the timer would assume means nothing. The 2:1 stage of each direction is
captured into, or launched from, the clk domain on the word-clock edge that
the timing word selects, which lies at least a quarter word clock from the
pair update on either side. A crossing therefore meets setup when its data
path is shorter than a quarter word clock, and meets hold at any delay. Both
directions carry ``set_max_delay -ignore_clock_latency`` of 285.7 ps with
``set_false_path -hold``. The same bound covers the release of the gear
clear, a copy of sync that resets the ck_div registers. The deser divider
first rises at least two fast cycles after sync falls, and the gear registers
act on its falling edge, so the release has more than the bound.

Every bit has its own sync and gear-clear registers, so each gear clear spans
one bit and not the byte. Synthesis merges registers with equal inputs, and
the eight bits' copies would otherwise become one register. The registers
therefore carry the ``keep`` attribute.

4 Ports
-------

Word-clock ports count from the mean arrival of clk at the registers
(``at_mean_arrival`` of the sign-off kit), because the core logic around the
byte sits on the same tree. The flow reads the SDC again once the tree is
built (``post_cts.tcl``) and repairs timing there, in place of the flow's own
repair after clock tree synthesis. The deser and serializer words count from
their own bit clock at the port, because the analog slice sends word and
clock together. The table below gives the budgets.

================================== ============= =========== ===========
Ports                              Clock         Max         Min
================================== ============= =========== ===========
host port, tx_data, zq_q inputs    clk, mean     25 % of T   0
rst_n                              clk, mean     10 % of T   0
every other output                 clk, mean     25 % of T   0
rx_q (8 per bit)                   rx_ck_div_n   25 % of T/2 0
tx_d (8 per bit)                   tx_ck_div_n   25 % of T/2 0
================================== ============= =========== ===========

T is the word-clock period. rst_n has the smaller budget because it is
released by a synchroniser flop on clk beside the block. The registers on the
falling edge of clk (the 2:1 stages' half-cycle registers) are reset from a
register of their bit, set one word clock after rst_n rises. Their recovery
check is then timed over half a period from that register rather than from
the port through the reset tree of the whole byte. Inputs are driven by BUFx2
and outputs load 2 fF. ``set_max_fanout 16`` makes the resizer build trees for
the reset and the sync registers, which it otherwise drives through one chain
of buffers.

5 Flow settings
---------------

The table below lists the ORFS settings that differ from the platform's
defaults, besides the corners.

========================== ======= =================================================
Setting                    Value   Reason
========================== ======= =================================================
ADDER_MAP_FILE             empty   adders as generic logic, not ripple chains of FAx1
REMOVE_ABC_BUFFERS         1       the floorplan repair only meets the unbuffered reset net
SKIP_CTS_REPAIR_TIMING     1       repair runs in post_cts.tcl, after the port budgets move
HOLD_SLACK_MARGIN          10 ps   margin for the extracted parasitics of the bench
GPL_TIMING_DRIVEN          0       run time
GPL_ROUTABILITY_DRIVEN     0       run time, at 50 % utilisation
SKIP_LAST_GASP             1       run time
SKIP_REPORT_METRICS        1       the metrics cost half of each early stage
TNS_END_PERCENT            5       run time, the worst path is always repaired
========================== ======= =================================================

The RTL keeps the word-clock paths short where the flow cannot. The gears
register their edge choice and ring index from the timing word one word clock
ahead of use, the checker saturates its error count on the carry of the sum,
and every bit has its own registered copies of the pattern and checker
selects. The alignment search compares a candidate with one other bit a word
clock before it counts the result.

6 Attempts
----------

The table below lists the runs of the bench so far. Each run starts from the
RTL of the commit named, and each figure gives the stage it was timed after.

=== ======================================== ==================================================== ======================
No. Change                                   Figures                                              Run record
=== ======================================== ==================================================== ======================
1   stock settings above, RTL of 8ccb1bc     after the tree: setup -0.552 ns at slow. The repair  ``runs/flow/run1.txt``
                                             after global routing held at -0.556 ns and the run
                                             was stopped there
2   per-bit sync and gear-clear registers,   placed: setup -0.455 ns (alignment search), recovery ``runs/flow/run2.txt``
    gear offsets registered, registered      0.339 ns, path delay -0.085 ns. The repair after the
    reset of the falling-edge registers,     tree held at -0.291 ns and the run was stopped there
    local pattern select, carry-out
    saturation (13666fd)
3   local checker select, alignment          after the tree: setup -0.223 ns at slow (tx_gear     ``runs/flow/run3.txt``
    comparisons counted a word clock later   ring read) and 0.003 ns at fast, path delay -0.144
    (60aebba)                                ns, recovery 0.046 ns. The repair after global
                                             routing held at -0.217 ns and the run was stopped in
                                             detailed routing
=== ======================================== ==================================================== ======================

7 Results
---------

The figures below come from the third run of the bench, on commit 60aebba,
recorded in ``runs/flow/run3.txt``. The run was stopped by hand in the pin
access of detailed routing, so no routed design and no route violation count
exist yet. Global routing finished with no overflow, and its
repair held at -0.217 ns with global-route parasitics. The slacks are from the
bench's own timing run on the design after clock tree synthesis and its
repair, with placement parasitics of the platform's wire model in place of
extraction and the 5 % derate. The table below lists them.

================================== ============ ============
Figure (after the tree, placement)  slow         fast
================================== ============ ============
Setup slack (ns)                   -0.223       0.003
Hold slack (ns)                    0.035        0.011
Cells                              86,134
Cell area (um2)                    11,246
Utilisation (%)                    55
================================== ============ ============

The table below gives the worst path of each group at the slow corner. The
recovery check of the falling-edge registers and the gear clears, the two
crossings that failed in the first run, no longer lead their groups.

============== ========== ==============================================================
Path group     Slack (ns) Worst path
============== ========== ==============================================================
clk            -0.223     tx_gear ``count`` through the ring read and shift to ``ahead``
path delay     -0.144     tx_gear launch-edge select to ``d`` (285.7 ps bound)
tx_ck_div_n    -0.146     ``d`` to the tx_d port, behind 125 ps of bit-clock tree
asynchronous   0.046      rst_n recovery at a register on the rising edge of clk
rx_ck_div_n    0.135      rx_gear ``half`` to ``first``
============== ========== ==============================================================

The serializer words now miss their output budget, where the first run had
0.111 ns or more on every bit-clock data path. The repair after the tree
started from -0.655 ns at 2,497 endpoints and stopped at -0.223 ns at 1,822.
Clock tree synthesis and its repair took 1,279 CPU seconds, against 2,354 in
the first run. The finished stages cost 4,040 CPU seconds, 2,235 of them in
global routing and its repair.

The first run, on commit 8ccb1bc, was stopped in the repair after global
routing, which had made no progress over 1,590 iterations. After the tree, with
placement parasitics and the 5 % derate, setup was -0.552 ns at slow and
-0.016 ns at fast, and hold 0.040 ns and 0.010 ns. Its worst paths were the
checker's ``err_count`` (-0.552 ns), the merged sync register to a tx_gear clear
(-0.390 ns against the 285.7 ps bound) and the rst_n recovery at a register on
the falling edge of clk (-0.340 ns). Its finished stages cost 2,871 CPU
seconds, 2,354 of them in clock tree synthesis and its repair.

The second run, on commit 13666fd, kept one sync and one gear-clear register
for each bit and reset the falling-edge registers from a register. After
placement, with ideal clocks and no wire parasitics, recovery had 0.339 ns and
the worst crossing was the tx_gear launch-edge select at -0.085 ns. The clk
group was led by the alignment search (-0.455 ns) and by the checker's
``err_count`` (-0.324 ns), now reached from ``check_aligned``, which synthesis
shares with the pattern15 register. The repair after the tree reached
-0.291 ns at ``err_count`` and made no progress over its last 168 iterations,
so the run was stopped and both paths were changed in the RTL.

8 Open items
------------

Setup is not met at the slow corner, and no run has finished detailed routing,
so the route violations and the hold slack of a routed design are not known.
Three paths need further changes. The ring read of tx_gear can take an index
register that steps with ``count``, so the subtraction leaves the path. The
checker's error count can register the count of each word before the running
sum, which was still -0.201 ns after placement in the third run. The launch of
``d`` from tx_gear and the tx_d outputs are limited by the bit-clock tree of
each bit, which the flow builds from the port with 125 ps of delay, and need
either registers placed beside the ports or a smaller tree.
The flow bench is not listed in ``signoff/dq.toml`` yet. A run cost 4,040 CPU
seconds up to global routing, against 15 CPU minutes in the plan for the logic
bench and the flow together, and the byte has about 86,000 cells after
placement, of which 10,420 are tie cells of the reset flip-flops and about
4,100 of the flip-flops hold the receive and transmit rings of 16 pairs. Until
the flow fits the plan, it runs as ``make flow``, and the three flow rows stand
in ``signoff/pending`` with the figures above.
