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
routed database in OpenROAD's OpenSTA, one corner loaded a session. Parasitics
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
released by a synchroniser flop on clk beside the block, and the registers on
the falling edge of clk leave its recovery check half a period. Inputs are
driven by BUFx2 and outputs load 2 fF. ``set_max_fanout 16`` makes the
resizer build trees for the reset and the merged sync register, which it
otherwise drives through one chain of buffers.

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

Synthesis merges equal registers. The sync and gear-clear registers of all
eight bits take the same input, so one register drives every sync output and
every gear clear.

6 Results
---------

The figures below come from the one run of the bench on commit 8ccb1bc,
recorded in ``runs/flow/run1.txt``. The run was stopped in the repair after
global routing, which had made no progress over 1,590 iterations, so no
routed design and no route violation count exist yet. The slacks are from
the bench's own timing session on the design after clock tree synthesis, with
placement parasitics in place of extraction (nothing is routed to extract)
and the 5 % derate. The table below lists them.

================================== ============ ============
Figure (after the tree, placement)  slow         fast
================================== ============ ============
Setup slack (ns)                   -0.552       -0.016
Hold slack (ns)                    0.040        0.010
Cells                              85,638
Cell area (um2)                    11,153
Utilisation (%)                    55
================================== ============ ============

Synthesis gave 74,320 cells (10,301 flip-flops). The floorplan removed its
6,252 buffers and added 10,301 tie cells for the set pins of the reset
flip-flops, and placement added 919 port buffers and 4,114 buffers of the
resizer. The flow's repair after the tree left -0.549 ns at 5,317 endpoints,
and the repair after global routing held at -0.556 ns. The table below gives
the worst path of each group at the slow corner.

============== ========== =========================================================
Path group     Slack (ns) Worst path
============== ========== =========================================================
clk            -0.552     ``sequencer.pattern15`` to a checker's ``err_count``
path delay     -0.390     merged sync register to a tx_gear clear (285.7 ps bound)
asynchronous   -0.340     rst_n recovery at a register on the falling edge of clk
============== ========== =========================================================

The data paths of the bit clocks had 111 ps or more. After synthesis, with
no wires, the path through the tx_gear offset arithmetic to ``ahead`` was
already 1.43 ns against 1.11 ns required.

The finished stages cost 2,871 CPU seconds, 2,354 of them in clock tree
synthesis and its repair, against the 12 CPU minutes planned. Synthesis took
about 210 s.

7 Open items
------------

Setup is not met at the slow corner, and the flow has not reached detailed
routing. The three paths above need changes to the RTL rather than to the
flow. The quasi-static offset arithmetic of the gears can be registered one
word clock ahead, the sync register can be kept apart for each bit, and the
reset can reach the registers on the falling edge of clk through a
synchroniser of their own. None of these was made, so the flow rows stand in
the pending list with these figures.
