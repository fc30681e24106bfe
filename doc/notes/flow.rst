Byte logic through the OpenROAD flow
====================================

1 Design
--------

The byte logic (``dq_byte``) goes through the stock ORFS flow of the asap7
platform in two levels. The bit slice (``dq_slice``) is hardened once as a
block and placed eight times, as ``lane[0].bit_logic`` to
``lane[7].bit_logic``, and the controller (``dq_ctrl``, instance
``control``) is hardened as a second, compact block between the two rows of
slices. The byte itself holds only the nine blocks and the buffers that the
resizer adds on its nets. This is the stock flow's ``BLOCKS`` mechanism.
``flow/run_flow.sh`` builds both blocks to their abstracts side by side, each
abstract once more at the synthesis corner, then the byte to detailed
routing. Every run starts from the RTL in a work folder of its own.

The blocks meet through 22 nets from each slice (its 16-bit read word and six
status nets) and 37 broadcast nets and a select a slice from the controller
(logic description, section 3). Every one of them leaves a register on the
driving side and meets a register on the receiving side before any logic,
but for the broadcast read address, which meets only the read word's pick.

The table below lists the levels.

========== ============================ ================================ ===========
Level      Configuration                Constraints                      Die (um)
========== ============================ ================================ ===========
slice      ``flow/dq_slice/config.mk``  ``flow/dq_slice/constraint.sdc`` 55 x 55
controller ``flow/dq_ctrl/config.mk``   ``flow/dq_ctrl/constraint.sdc``  110 x 30
byte       ``flow/config.mk``           ``flow/constraint.sdc``          250 x 170
========== ============================ ================================ ===========

``DQ_CONTROLLER`` in ``flow/controller.mk`` (default ``hardened``, a value in
the environment takes precedence) can instead put the controller flat into
the byte, which then reads every file of ``rtl/`` but the slice's and has two
levels. ``run_flow.sh`` and the flow bench read ``BLOCKS`` and
``DQ_CONTROLLER`` back from ``flow/config.mk`` through make, so that the flow
and the bench agree. The flat byte served the trial of section 8.

The flow bench (``benches/flow_bench.py``, ``make flow``) runs the script and
then times each routed level in OpenROAD's OpenSTA, with one corner loaded in
each OpenROAD run. Parasitics are extracted by OpenRCX with the platform's
rule file, one rule set for both corners. The committed SDC of each level is
read after extraction with the tree marked as built, and every path is timed
with a 0.95 early and 1.05 late derate on cells and nets. The byte is timed
with the blocks' slow and fast abstracts. The bench prints its figures only
when every report section was read and every line understood, and no run
passed its time-out. The table below lists them, with LEVEL one of
``slice``, ``control`` and ``top``.

======================================= ===================================================================
Figure                                  Meaning
======================================= ===================================================================
``setup_slack_ns``, ``hold_slack_ns``   worst over both corners, every level and the byte crossings (the
                                        run that gave it is named in a note)
``route_violations``                    detailed router's count after its last pass, summed over the levels
``setup_slack_LEVEL_CORNER_ns``         worst setup slack of one level at one corner, and ``hold_slack_``
                                        likewise
``crossing_L_to_C_read_byte_CORNER_ns`` worst max path (setup, recovery) of one byte crossing, launched
                                        on L and captured on C, and one figure for each check
``crossing_L_to_C_overwrite_byte_...``  worst min path (hold, removal) of the same crossing
``latency_CLOCK_slice_pins_...``        byte's tree to the slice pins, earliest and latest over the slices
``latency_CLOCK_slice_tree_...``        slice's own tree from its pin to its registers
``latency_CLOCK_slice_registers_...``   the two together
``latency_clk_control_...``             the same for the controller
``nets_slice_BIT_to_control``           nets from one slice to the controller
``nets_slice_BIT_select``               controller nets into that slice alone
``nets_to_control_max``                 the largest ``nets_slice_BIT_to_control``
``nets_select_max``                     the largest ``nets_slice_BIT_select``
``nets_broadcast``                      controller nets into more than one slice
``cells_LEVEL``, ``cells_byte``         cells after the floorplan, and the byte's total with eight slices
``area_LEVEL_um2``                      cell area of the routed level, with ``utilisation_LEVEL_pct``
``global_route_LEVEL_um``               global router's total wire length
``flow_cpu_LEVEL_STAGE_seconds``        CPU seconds of each stage from its logs, with
                                        ``flow_cpu_LEVEL_seconds`` their sum
``flow_cpu_seconds``, ``cpu_seconds``   CPU of the flow's processes, and of everything the bench ran
======================================= ===================================================================

The nets are counted in the routed byte between the slice pins and the
controller block's pins, traced through the byte's buffers and inverters.
Nets from the byte's pins and tie cells are not counted.

2 Clocks
--------

The table below lists the clocks. All times in the SDC files are in ps and
loads in fF.

================ ================ ============ ======================================
Clock (byte)     Clock (slice)    Period (ps)  Source
================ ================ ============ ======================================
clk              clk              1142.857     word clock, 875 MHz
rx_ck_div_0 .. 7 rx_ck_div        571.43       deser clock of each bit, 1.75 GHz
tx_ck_div_0 .. 7 tx_ck_div        571.43       serializer clock of each bit, 1.75 GHz
================ ================ ============ ======================================

Each bit clock comes from its own mixer and divider, so the bit clocks form
one asynchronous group each. clk stays out of the groups, because a clock
group would remove the bounds of section 3.

3 Crossings
-----------

Training sets the phase of every bit clock against clk, so the edge relation
that the timer would assume means nothing. Each 2:1 stage crosses through a
ring of eight entries whose position the timing word sets (logic description,
section 5), and every crossing is bounded by what the ring or the divider
guarantees. The bounds are path delay exceptions on propagated clocks, and no
crossing carries a false path. The table below lists them.

================== ===================================== ======================================= ========== ==========
Crossing           Launch                                Capture                                 Check      Bound (ps)
================== ===================================== ======================================= ========== ==========
receive read       rx_gear ``ring`` (fall of rx_ck_div)  rx_gear ``last``, ``line[0]`` (rise of  max delay  857.1
                                                         clk)
receive rewrite    as the receive read                   as the receive read                     min delay  -1,821.4
transmit read      tx_gear ``ring`` (rise of clk)        tx_gear ``d`` (rise of tx_ck_div)       max delay  857.1
transmit rewrite   as the transmit read                  as the transmit read                    min delay  -1,821.4
clear release      ``gear_clear`` (rise of clk)          clear pin of rx_gear ``write_pointer``  recovery   378.6,
                                                         and tx_gear ``read_pointer`` (fall of              latency
                                                         each bit clock)                                    left out
clear removal      as the clear release                  as the clear release                    removal    -3,428.6
================== ===================================== ======================================= ========== ==========

The read bound is the least age of an entry, 1,536 codes, and the rewrite
bound is minus the least time from an entry's last read to its next write,
3,264 codes, both between the two clocks' source pins, so both trees count
against them. The gear clear is released with sync, three fast cycles (768
codes, 428.6 ps) or more before the divider's first fall. Sync leaves the
slice from a register on the same clk edge, so the byte's and the slice's clk
trees delay the divider's start as much as the release, and the release is
bounded on the clear's own path with the clock latency of both sides left
out, keeping 50 ps of the 428.6 for the skew between the two registers. The
removal comes three word clocks (6,144 codes) or more after the divider's
last fall. The clear bounds go through the registers' asynchronous pins,
found with ``all_registers -async_pins``, to the bit clocks, which gives them
priority over the transmit ring's bounds on the same pair of clocks.

The slice is timed from its own pins, where clk and the bit clocks start
together. In the byte, clk reaches the slice pins through the byte's tree and
the bit clocks through a short wire from the byte's pins. The bench therefore
times the crossings a second time on the routed slice, with the byte's
latency to the slice pins set as source latency of each slice clock, earliest
and latest over the eight slices. Each launch and capture pair between clk
and a bit clock is timed on both sides, the max paths (setup and recovery) as
the read side and the min paths (hold and removal) as the overwrite side. The
bench reads the pairs that the slice's SDC bounds back from OpenSTA's
``write_sdc``, and a bounded side without a path, a side left as a false
path, a crossing timed against the clock edges and a pair with paths but no
bound each fail it.

4 Ports
-------

Word-clock ports of a block count from the mean arrival of clk at the block's
registers (``at_mean_arrival`` of the sign-off kit), read again once the tree
is built (``flow/post_cts.tcl``), where the timing repair after the tree runs
in place of the flow's own. The byte holds no register of its own, so its
word-clock ports count from clk at the registers of the block that each port
meets: the byte's tree to that block's clk pin, which the SDC names as the
reference pin once the tree is built, then the block's own tree, which it
reads from the block's Liberty as the mean of the minimum and maximum clock
tree paths at clk (``block_tree`` in ``flow/constraint.sdc``). One value must
serve both corners, so each delay takes the block tree of the corner where
its check is tightest: the slow tree for an input's hold and an output's
setup, the fast tree for an input's setup and an output's hold. The deser and
serializer words count from their own bit clock at the pin, because the
analog slice sends word and clock together. The deser word changes on the
rise of its ck_div and is taken on the fall. The serializer word leaves on a
rise and tx_ser loads it on the next rise, a whole period later. A quarter of
the bit-clock period is the analog side's allowance in both. The table below
gives the byte's budgets, with T the word-clock period and the tree named by
its block and corner.

================================== ================== ======================= ==========
Byte ports                         Clock              Max                     Min
================================== ================== ======================= ==========
host port inputs, zq_q             clk at control     25 % of T + ctrl fast   ctrl slow
host and training outputs, zq      clk at control     25 % of T + ctrl slow   ctrl fast
rst_n                              clk at control     10 % of T + slice fast  ctrl slow
tx_data (16 per bit)               clk at its slice   25 % of T + slice fast  slice slow
every other output of a bit        clk at its slice   25 % of T + slice slow  slice fast
rx_q (8 per bit)                   rx_ck_div_n        25 % of T/2             0
tx_d (8 per bit)                   tx_ck_div_n        25 % of T/2             0
================================== ================== ======================= ==========

Every signal between the slice and the controller, and every word from the
core, leaves a register and meets a register or its logic on the receiving
side, so the driving side keeps a quarter of the word clock and the
receiving side three quarters. The slice's outputs that reach only the byte's
pins keep the byte's budget. The table below gives the slice's budgets. The
controller keeps the byte's budgets on the byte's own pins (host port, zq and
training flags, rst_n) and the same split as the slice on every pin that
meets a slice.

================================== ============= =========== ===========
Slice ports                        Clock         Max         Min
================================== ============= =========== ===========
every word-clock input             clk, mean     25 % of T   0
rst_n                              clk, mean     25 % of T   0
outputs to the controller          clk, mean     75 % of T   0
outputs to the byte's pins only    clk, mean     25 % of T   0
rx_q[7:0]                          rx_ck_div     25 % of T/2 0
tx_d[7:0]                          tx_ck_div     25 % of T/2 0
================================== ============= =========== ===========

Inputs are driven by BUFx2 and outputs load 2 fF in every design.
``set_max_fanout 16`` makes the resizer build trees for the reset and the
sync registers.

5 Floorplan
-----------

The slice is square at 35 % utilisation. Its pins facing the controller lie
on the north edge and its byte pins on the south edge, with each bit clock
among the words it clocks at the west end (``flow/dq_slice/io.tcl``), so that
their registers and trees stay short. It routes on M2 to M5 and keeps M6 and
M7 for the byte, whose power grid reaches the slice's M5 power pins from M6.

The controller is a block of 110 by 30 um at about a quarter utilisation.
Each bit's pins lie within a quarter of a long edge, the south edge for bits
0 to 3 and the north edge for bits 4 to 7, the broadcast pins are split
between the two long edges, and the byte's own pins lie on the short edges
(``flow/dq_ctrl/io.tcl``). It routes on M2 to M5, like the slice.

The byte places bits 0 to 3 upright near the south edge of its core and bits
4 to 7 mirrored near the north edge, and the controller in the middle of the
band between the two rows (``flow/macros.tcl``). Every slice thus turns its
controller pins to the controller and its byte pins to the nearest die edge.
Each bit's pins sit on the die edge beside its slice, and the controller's on
the west and east ends of the band. Twenty rows between each slice and the
core edge hold the buffers that the resizer puts on the byte's pins. The byte
routes on M2 to M7, over the blocks on M6 and M7.

6 Flow settings
---------------

The table below lists the ORFS settings that differ from the platform's
defaults, besides the floorplans above. The two blocks take theirs from
``flow/block.mk``. Every level synthesises at the slow corner (``CORNER =
WC``) and repairs at the slow and the fast corner together (``CORNERS = slow
fast`` with the WC and BC NLDM lists), the byte with the blocks' abstracts in
both lists.

=============================== ======= ========== ================= =====================================================
Setting                         Slice   Controller Byte              Reason
=============================== ======= ========== ================= =====================================================
BLOCKS                                             dq_slice dq_ctrl  both are hardened once
MAX_ROUTING_LAYER               M5      M5         M7                M6 and M7 over the blocks belong to the byte
DONT_BUFFER_PORTS               0       0          1                 the byte's pins meet the blocks' own port buffers
CELL_PAD_IN_SITES_*_PLACEMENT   1       1          1                 pin access of both routers
ADDER_MAP_FILE                  empty   empty      empty             adders as generic logic, not ripple chains of FAx1
REMOVE_ABC_BUFFERS              1       1          1                 the floorplan repair only meets the unbuffered reset net
SKIP_CTS_REPAIR_TIMING          1       1          1                 repair runs in post_cts.tcl, after the port budgets move
SETUP_SLACK_MARGIN              40 ps   40 ps                        the detailed routes cost up to 46 ps against the
                                                                     repair's estimate
HOLD_SLACK_MARGIN               10 ps   10 ps      10 ps             margin for the extracted parasitics of the bench
GPL_TIMING_DRIVEN               0       0          0                 run time
GPL_ROUTABILITY_DRIVEN          0       0          0                 run time
SKIP_LAST_GASP                  1       1          1                 run time
SKIP_REPORT_METRICS             1       1          1                 the metrics cost half of each early stage
TNS_END_PERCENT                 5       5          5                 run time, the worst path is always repaired
=============================== ======= ========== ================= =====================================================

Every stage runs on two threads (``FLOW_CORES``) but the detailed router,
which takes most of the flow's time and spreads over threads: the two blocks
route side by side on half the machine's cores each, and the byte on all of
them (``FLOW_ROUTE_CORES``, by default the cores that the process may run
on). The router's result does not depend on its thread count. The slice of
run 6 routed again on 8 threads gave the same pass summaries and the same
routed database, byte for byte (``runs/flow/route_threads.txt``), and run 7,
with the router on 4 and 8 threads, gave all three routed databases of run 6
byte for byte, as did the CI run of f8ed4d4.

The byte's synthesis takes each block from the Liberty of its abstract, so
it reads only ``rtl/dq_byte.sv``: read from source and blackboxed, a block's
instances would carry localparams that the abstract lacks. The stock abstract
step writes Liberty for each of ``CORNERS``, while the byte's synthesis reads
a block under the name of the typical view, so the script writes each
abstract a second time with no corners, which gives the synthesis corner.

7 Results
---------

The table below gives the routed levels of the last flow bench runs
(``runs/flow/narrow_runs.txt``, runs 6 and 7, the same routed databases,
section 6), with OpenRCX parasitics and the 5% derate, the slice with no
byte tree ahead of its pins and the byte crossings behind the byte's trees. The gear clear release is the lesser of receive and
transmit.

========================================== ============ ============
Figure                                     Slow         Fast
========================================== ============ ============
Setup slack, slice (ns)                    0.055        0.107
Hold slack, slice (ns)                     0.027        0.010
Setup slack, controller (ns)               0.043        0.194
Hold slack, controller (ns)                0.037        0.014
Setup slack, byte (ns)                     0.046        0.111
Hold slack, byte (ns)                      0.045        0.103
Receive ring read in the byte (ns)         0.709        0.810
Receive ring rewrite in the byte (ns)      1.543        1.631
Transmit ring read in the byte (ns)        0.136        0.301
Transmit ring rewrite in the byte (ns)     2.222        2.039
Gear clear release in the byte (ns)        0.215        0.301
clk at the slice pins (ps)                 187 to 277   106 to 180
clk in the slice's own tree (ps)           166 to 211   90 to 116
rx_ck_div at the slice pins (ps)           17 to 24     8 to 11
========================================== ============ ============

Every level routed to 0 violations. The table below gives the cost and size
of each level in run 7, alone on a quiet machine of 8 cores, with the
detailed router on 4 threads in each block and 8 in the byte. Wall seconds
are the sums of the stage logs.

============================ ============ ============ ============
Figure                       Slice        Controller   Byte
============================ ============ ============ ============
Cells after the floorplan    6,138        4,521        nine blocks
Global route (mm)            41.9         38.8         37.4
CPU seconds                  3,096        2,918        5,352
Wall seconds                 1,076        1,020        869
============================ ============ ============ ============

The whole flow took 11,466 CPU seconds (191 CPU minutes) and the bench 34
minutes of wall time, the two blocks side by side. Run 6, with every stage
on two threads beside a mixer bench, a lane bench and logic bench runs, took
11,367 CPU seconds and 76 minutes. The nets between the blocks came to 22
from each slice, one select a slice and 37 broadcast nets. The byte holds 8 x 6,138 + 4,521 = 53,625 cells in its
blocks, against the budget of 25,000 (logic note 14).

8 Attempts
----------

The table below lists each recorded attempt at the three flow rows, in the
order they were made, with the run that records it.

======= ================================= ============================================ ==============================================
Attempt Run                               Design                                       Outcome
======= ================================= ============================================ ==============================================
1       runs 1 to 3                       flat byte, 74,500 cells after synthesis      stopped in detailed routing after 4,040 CPU s
2       runs 4 and 5, ``trial_byte.txt``  slice hardened, controller flat              the byte's first router pass stopped at 30 %
                                                                                       after 948 CPU s
3       ``trial_blocks.txt``              slice and controller hardened                controller -0.487 ns after its tree, the byte
                                                                                       stopped in hold repair
4       ``trial_byte_routed.txt``         byte budgets from each block's own tree      routed to 0 violations in about 293 CPU
                                                                                       minutes; setup -0.390 ns, byte crossings
                                                                                       -0.353 ns at slow
5       ``trial_split.txt``               quarter and three-quarter port split         blocks only: slice -0.107 ns on tx_d, transmit
                                                                                       crossing -0.070 ns
6       ``trial_narrow.txt``              narrow byte with rings, controller           hardened 78 CPU minutes and 29 minutes of
                                          hardened and flat side by side               wall time, flat 72 and 39; hardened kept
7       ``narrow_runs.txt``, runs 2 to 4  registers at both edges of every net         crossings met; tx_d, the read pick and a few
                                          between the blocks, compact controller       slice paths short by up to 0.37 ns
8       ``narrow_runs.txt``, run 5        tx_d launched a whole period ahead,          every level routed to 0 violations and met
                                          remaining slice paths from registers         setup and hold at slow and fast, 68 CPU
                                                                                       minutes
======= ================================= ============================================ ==============================================

9 Design failures
-----------------

Each failure met on the way, with its cause and fix.

- The byte's power grid stopped (PDN-0006) on the slice's M6 and M7
  obstructions: the slice routed up to M7, the platform's default, and the
  byte's grid reaches the blocks' M5 pins from M6. Fix: each block routes up
  to M5 only.
- Detailed placement of the byte failed (DPL-0036) on buffers that the
  resizer put over a slice or between a slice and the core edge, where no row
  lay. Fix: no port buffers on the byte, and twenty rows between each slice
  and the core edge.
- The byte's hold repair stopped at its buffer limit (RSZ-0060): its port
  budgets counted from the mean clock arrival at the byte's own registers, and
  with both blocks hardened it holds none. Fix: each port counts from the clk
  pin of the block it meets plus that block's own tree (section 4).
- Every slice sent 146 nets to the controller, whose detailed router then
  took 100 CPU minutes and the byte's 127 (attempt 4). Fix: the narrow byte,
  22 nets from each slice (logic note 21).
- The byte's die of 220 by 166 um did not hold the narrow byte's slices of 54
  um (macros.tcl stopped the floorplan). Fix: a die of 250 by 170 um.
- The controller's outputs to the slices were a multiplexer between the
  sequencer's and the host's registers, and the slices' inputs fed their
  logic, so a broadcast path took the controller's 594 ps arc and the slice's
  542 ps setup arc, -0.098 ns in the byte (attempt 6). Fix: the bus leaves a
  register at the controller's edge and meets one at the slice's.
- With the read word picked behind the slice's registered address, the pick
  and its wires to the north edge missed the slice's quarter of the word
  clock by 371 ps (run 2). Fix: the read word is registered from the broadcast
  address, which meets only the pick.
- The gear clear's release, bounded at 428.6 ps from clk's source edge, lost
  the byte's and the slice's clk trees, -0.075 ns (receive) and -0.132 ns
  (transmit) in the byte (attempt 6). Fix: the release is bounded on the
  clear's own path, because sync, from which the divider starts, leaves on
  the same clk edge (section 3).
- tx_d, launched on the fall of tx_ck_div, had 142.9 ps for a two-level tree
  of 64 ps, a negative-edge register of 120 ps and the port buffer, -0.080 ns
  in the slice and -0.098 ns in the byte (run 3). Fix: tx_d is launched on a
  rise, a whole period ahead of tx_ser's load, and picks its entry from a
  copy of the read pointer taken on the rise before (logic description,
  section 5).
- The controller as a strip of 196 by 24 um clustered its cells in its middle,
  90 um from its clock and host pins on the short edges, and missed setup by
  6 ps at slow (run 2). Fix: a compact block of 110 by 30 um.

- The flow bench ran out its time-out of 70 minutes in the byte's detailed
  router in CI on commit 53beec4, and in ``.ci/run`` on clean clones of that
  commit and of 1d21240 before it on a machine of 8 cores
  (``runs/ci/runs.txt``). signoff starts the bench about 20 minutes in, after
  the benches of the rows listed before the flow's. Each block's router took
  25 to 32 minutes on two threads beside eight simulations, and the byte's
  router, which needs about 40 minutes on two threads, then ran while most of
  the machine stood idle. Fix: the router runs on half the machine's cores in
  each block and on all of them in the byte (section 6). signoff sets
  ``OMP_NUM_THREADS=1`` for each bench, which ``nproc`` returns, so the
  script counts the cores with that variable unset. In CI on commit f8ed4d4
  the bench then took 52 minutes.

10 Open items
-------------

- The byte logic is over its cell budget, 53,625 cells in the flow's own
  floorplans against 25,000 (``logic_cell_budget`` in signoff/pending). The
  controller meets its own.
- The worst hold slack is 10 ps, on the slice at fast, no more than the hold
  margin of 10 ps that the repair aims for with placement parasitics.
