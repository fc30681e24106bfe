Byte logic through the OpenROAD flow
====================================

1 Design
--------

The byte logic (``dq_byte``) goes through the stock ORFS flow of the asap7
platform. The bit slice (``dq_slice``) is hardened once as a block and placed
eight times, as ``lane[0].bit_logic`` to ``lane[7].bit_logic``, and the
controller (``dq_ctrl``, instance ``control``) lies between the two rows of
slices, either hardened as a second block or flat in the byte. With a
hardened controller the byte itself holds only the nine blocks and the
buffers that the resizer adds on its nets. This is the stock flow's
``BLOCKS`` mechanism, with the blocks' configurations in
``flow/dq_slice/config.mk`` and ``flow/dq_ctrl/config.mk``.
``flow/run_flow.sh`` builds each block to its abstract and its abstract once
more at the synthesis corner, the blocks side by side, then the byte to
detailed routing. Each run starts from the RTL in a work folder of its own.

``DQ_CONTROLLER`` chooses how the byte holds its controller. Its default is
set in ``flow/controller.mk``, and a value in the environment takes
precedence. ``flow/config.mk`` includes that file, and ``run_flow.sh`` and
the flow bench read ``BLOCKS`` and ``DQ_CONTROLLER`` back from
``flow/config.mk`` through make, so that the flow and the bench agree. The
table below gives the two values.

========= ================= ====================================== ======================
Value     BLOCKS            Byte's sources                         Levels
========= ================= ====================================== ======================
hardened  dq_slice dq_ctrl  ``rtl/dq_byte.sv``                     slice, controller, byte
flat      dq_slice          every file of ``rtl/`` but the slice's slice, byte
========= ================= ====================================== ======================

ORFS blackboxes every cell of the blocks' Liberty for slang
(``--blackboxed-module``), so slang takes each block from its abstract. A
block's own top must stay out of the byte's sources, because read from
source and blackboxed its instances would carry localparams that the
abstract lacks. In the flat synthesis of the RTL of d528656
(``runs/flow/trial_flowbench.txt``) slang elaborated ``dq_ctrl`` and its six
submodules from source, took the slice from its Liberty, and left the
slice's own submodules, which it read, unelaborated. The byte's SDC as
committed counts the controller's ports from the controller block's clk pin
and tree (section 4), so a flat byte stops where OpenROAD first reads the
SDC, after synthesis.

The table below lists the levels. With a flat controller the controller's
level falls away.

========== ============================ ================================ ===========
Level      Configuration                Constraints                      Die (um)
========== ============================ ================================ ===========
slice      ``flow/dq_slice/config.mk``  ``flow/dq_slice/constraint.sdc`` 48.1 x 48.1
controller ``flow/dq_ctrl/config.mk``   ``flow/dq_ctrl/constraint.sdc``  196 x 45
byte       ``flow/config.mk``           ``flow/constraint.sdc``          220 x 166
========== ============================ ================================ ===========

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
``latency_clk_control_...``             the same for the controller, whose tree and pin are given only
                                        when it is hardened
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

The nets are counted in the routed byte and traced through its buffers and
inverters. With a hardened controller they run between the slice pins and
the controller block's pins. With a flat one they run between the slice
pins and the byte's own logic cells, which are then the controller's, and
logic that synthesis duplicated counts once for each copy. Nets from the
byte's pins, tie cells and the clock trees are not counted. On the flat
byte's synthesised netlist of the RTL of d528656 every slice drove 152 nets
to the controller and took 4 selects, and 107 nets were broadcast
(``runs/flow/trial_flowbench.txt``).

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
section 4), and every crossing is bounded by what the ring or the divider
guarantees between the two clocks' source pins. The bounds are path delay
exceptions on propagated clocks, so the latency of both trees counts, and no
crossing carries a false path. The table below lists them.

================== ===================================== ======================================= ========== ==========
Crossing           Launch                                Capture                                 Check      Bound (ps)
================== ===================================== ======================================= ========== ==========
receive read       rx_gear ``ring`` (fall of rx_ck_div)  rx_gear ``last``, ``line[0]`` (rise of  max delay  857.1
                                                         clk)
receive rewrite    as the receive read                   as the receive read                     min delay  -1,821.4
transmit read      tx_gear ``ring`` (rise of clk)        tx_gear ``d`` (rise of tx_ck_div)       max delay  857.1
transmit rewrite   as the transmit read                  as the transmit read                    min delay  -1,821.4
clear release      ``gear_clear`` (rise of clk)          clear pin of rx_gear ``write_pointer``  recovery   428.6
                                                         and tx_gear ``read_pointer`` (fall of
                                                         each bit clock)
clear removal      as the clear release                  as the clear release                    removal    -3,428.6
================== ===================================== ======================================= ========== ==========

The read bound is the least age of an entry, 1,536 codes, and the rewrite
bound is minus the least time from an entry's last read to its next write,
3,264 codes, so new data may arrive up to that long before the read edge. The
gear clear's release comes three fast cycles (768 codes) or more before the
divider's first fall and three word clocks (6,144 codes) or more after its
last. The clear bounds go to the registers' asynchronous pins, found with
``all_registers -async_pins``, which take priority over the transmit ring's
clock-to-clock bounds. The byte repeats the ring bounds for every bit, and the
clear bounds only when it holds such pins, which its hardened slices do not.

A crossing's setup slack is its bound plus the capture tree's latency, less
the launch tree's latency, the clock-to-output delay, the data path and the
setup or recovery time. The receive ring therefore gains what the bit clock's
tree loses against clk's, and the transmit ring and the gear clear lose it.
The slice is timed from its own pins, where clk and the bit clocks start
together. In the byte, clk reaches the slice pins through the byte's tree and
the bit clocks through a short wire from the byte's pins. The bench therefore
times the crossings a second time on the routed slice, with the byte's
latency to the slice pins set as source latency of each slice clock, earliest
and latest over the eight slices. These are the byte crossings of section 8.
Each launch and capture pair between clk and a bit clock is timed either way
on both sides: the max paths (setup and recovery) are the read side and the
min paths (hold and removal) the overwrite side. The bench reads the pairs
that the slice's SDC bounds back from OpenSTA's ``write_sdc``. A bounded side
without a path, a side left as a false path, a crossing timed against the
clock edges and a pair with paths but no bound each fail the bench, so the
committed SDC, whose hold false paths leave the overwrite side open, fails it
(``runs/flow/trial_flowbench.txt``).

No flow run has been made with the rings. In the routed byte of attempt 4 the
transmit crossing needed 567 ps from clk's source edge at slow, which leaves
290 ps inside the new bound before the ring's entry select is added. OpenSTA
read the slice's constraints on the synthesised slice of ``make rtl`` (RTL of
7dd4631, ideal clocks, no wires, ``runs/flow/sdc_rings_7dd4631.txt``) and put
each bound on the intended paths: the ring bounds on the entries' paths into
``last``, ``line[0]`` and ``d``, and the clear bounds on the pointers'
asynchronous pins.

4 Ports
-------

Word-clock ports of a block count from the mean arrival of clk at the block's
registers (``at_mean_arrival`` of the sign-off kit), read again once the tree
is built (``flow/post_cts.tcl``), where the timing repair after the tree runs
in place of the flow's own. The byte holds no register of its own, so its
word-clock ports count from clk at the registers of the block that each port
meets: the byte's tree to that block's clk pin, which the SDC names as the
reference pin once the tree is built, then the block's own tree, which it reads
from the block's Liberty as the mean of the minimum and maximum clock tree
paths at clk (``block_tree`` in ``flow/constraint.sdc``). One value must serve
both corners, so each delay takes the block tree of the corner where its check
is tightest: the slow tree for an input's hold and an output's setup, the fast
tree for an input's setup and an output's hold. At the other corner the byte's
check is looser by the difference of the two trees (78 ps for the slice and
105 ps for the controller in attempt 4), which each block's own run covers,
because it times its ports against its own registers at both corners. The
deser and serializer words count from their own bit clock at the pin, because
the analog slice sends word and clock together. The table below gives the
byte's budgets, with T the word-clock period and the tree named by its block
and corner.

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

The slice meets the controller on most of its ports, and the byte's own pins
on the rest. Every signal between the slice and the controller, and every word
from the core, leaves a register and meets its logic on the receiving side, so
the driving side keeps a quarter of the word clock and the receiving side three
quarters. The slice's outputs that reach only the byte's pins keep the byte's
budget. The table below gives the slice's budgets.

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

The controller keeps the byte's budgets on the byte's own pins (host port,
zq and training flags, rst_n) and the same split as the slice on every pin
that meets a slice: 25 % of T on its inputs and 75 % on its outputs. With
half the word clock on each side, as in attempt 3, the controller's logic
behind its slice inputs (the phase slew's compare and step, the engine's
arithmetic on the read word, the VREF search) missed setup by about 310 ps at
slow after the tree; with the split, and the engine's read word and the slew
unit's operands registered, it missed by 27 ps (section 8).

Inputs are driven by BUFx2 and outputs load 2 fF in every design.
``set_max_fanout 16`` makes the resizer build trees for the reset and the
sync registers.

5 Floorplan
-----------

The slice is square at 35 % utilisation. Its pins facing the controller lie
on the north edge and its byte pins (deser and serializer words and clocks,
core data, analog pins) on the south edge (``flow/dq_slice/io.tcl``). It
routes on M2 to M5 and keeps M6 and M7 free for the byte, whose power grid
reaches the slice's M5 power pins from M6.

The controller block is a strip of 196 by 45 um at about a seventh
utilisation. Each bit's pins (its read data, history, trims, residue, VREF
code, phase targets and delays, and its write, pass and slew strobes, 156
pins) lie within a quarter of a long edge, the south edge for bits 0 to 3 and
the north edge for bits 4 to 7, and the pins that every slice shares are
split between the two long edges. The byte's own pins lie on the short edges
(``flow/dq_ctrl/io.tcl``). It routes on M2 to M5, like the slice.

The byte places bits 0 to 3 upright near the south edge of its core and bits
4 to 7 mirrored near the north edge, and the controller centred between the
two rows, 3 um from each (``flow/macros.tcl``). Every slice thus turns its
controller pins to the controller's edge and its byte pins to the nearest die
edge. Each bit's pins sit on the die edge beside its slice, and the
controller's on the west and east ends of the band. Twenty rows between each
slice and the core edge hold the buffers that the resizer puts on the byte's
pins. The byte routes on M2 to M7, over the blocks on M6 and M7.

6 Flow settings
---------------

The table below lists the ORFS settings that differ from the platform's
defaults, besides the floorplans above. The two blocks take theirs from
``flow/block.mk``, which each block's configuration includes. Both levels synthesise at the slow
corner (``CORNER = WC``) and repair at the slow and the fast corner together
(``CORNERS = slow fast`` with the WC and BC NLDM lists), the byte with the
blocks' abstracts in both lists.

=============================== ======= ========== ================= =====================================================
Setting                         Slice   Controller Byte              Reason
=============================== ======= ========== ================= =====================================================
BLOCKS                                             dq_slice dq_ctrl  both are hardened once, or the slice alone (section 1)
MAX_ROUTING_LAYER               M5      M5         M7                M6 and M7 over the blocks belong to the byte
DONT_BUFFER_PORTS               0       0          1                 the byte's pins meet the blocks' own port buffers
CELL_PAD_IN_SITES_*_PLACEMENT   1       1          1                 pin access of both routers, section 7
ADDER_MAP_FILE                  empty   empty      empty             adders as generic logic, not ripple chains of FAx1
REMOVE_ABC_BUFFERS              1       1          1                 the floorplan repair only meets the unbuffered reset net
SKIP_CTS_REPAIR_TIMING          1       1          1                 repair runs in post_cts.tcl, after the port budgets move
HOLD_SLACK_MARGIN               10 ps   10 ps      10 ps             margin for the extracted parasitics of the bench
GPL_TIMING_DRIVEN               0       0          0                 run time
GPL_ROUTABILITY_DRIVEN          0       0          0                 run time
SKIP_LAST_GASP                  1       1          1                 run time
SKIP_REPORT_METRICS             1       1          1                 the metrics cost half of each early stage
TNS_END_PERCENT                 5       5          5                 run time, the worst path is always repaired
=============================== ======= ========== ================= =====================================================

The byte's synthesis takes each block from the Liberty of its abstract
(section 1). The stock abstract step writes Liberty for each of ``CORNERS``, while the byte's synthesis reads the slice under the name of
the typical view, so the script writes the abstract a second time with no
corners, which gives the synthesis corner.

7 Trial and choice
------------------

The slice alone went through the stock flow first, to detailed routing at
35 % utilisation (RTL of 9ed5897 with the slice configuration of 4ba9fbd,
``runs/flow/trial_slice.txt``). The table below gives the CPU time of each
stage on two threads, from the stage logs.

======================== ============ ================================================
Stage                    CPU s        Note
======================== ============ ================================================
synthesis                31
floorplan                44           about 10 s a step for reading both corners
placement                69
clock tree and repair    80
global routing           337          pin access 276
detailed routing         2,380        pin access 303, passes 667, 805, 256 and 300
finish and abstract      83
total                    3,024
======================== ============ ================================================

The slice had 4,365 cells after the floorplan and the controller 11,085, so a
flat byte would route about 46,000 cells, about nine CPU hours at the trial's
0.7 CPU seconds a cell. The slice is therefore hardened once and placed eight
times. Pin access, which both routers run, took 290 CPU seconds for the slice
with abutting cells and 47 with one free site beside every cell
(``runs/flow/pin_access.txt``), so every design keeps that site.

The byte was then routed with the controller flat in its middle band, on
abstracts of the slice (``runs/flow/trial_byte.txt``, runs 4 and 5). Global
routing gave the byte 297 mm of wire against 25 mm in the slice, because
every slice sends its read data, history, trims, residue, VREF code and
timing words to the controller, 152 wires a bit, and the controller's own
wires join them. The detailed router's first pass reached 30 % after 948 CPU
seconds with 1,317 violations and was stopped. The controller is therefore
hardened as a second block, so that the byte's router sees only the nets
between the nine blocks and the byte's pins, and the two blocks are built side
by side.

The controller block was tried as a strip of 196 by 30 um and of 196 by 45 um
(``runs/flow/trial_blocks.txt``). Both gave about 137 mm of global route, and
the narrower strip used 52 % of M2 against 30 %, with 4,883 violations after
the detailed router's first pass against 3,743. The wider strip is kept. Its
detailed router took eight passes and 108 CPU minutes to reach 0 violations,
three times the slice's, so the controller sets the flow's cost.

8 Attempts
----------

The table below lists each recorded attempt at the three flow rows. None has
met them.

======= ================================= ============================================ ==============================================
Attempt Run                               Design                                       Outcome
======= ================================= ============================================ ==============================================
1       runs 1 to 3 (``runs/flow``),      flat byte, 74,500 cells after synthesis      stopped in detailed routing after 4,040 CPU s
        commits 8ccb1bc to 60aebba                                                     to global routing; setup -0.223 ns at slow
                                                                                       after the tree (placement parasitics)
2       runs 4 and 5, ``trial_byte.txt``  slice hardened, controller flat in the byte  slice routed to 0 violations (2,404 CPU s);
        (commits 4ba9fbd to 5375c0c)                                                   the byte's first router pass stopped at 30 %
                                                                                       with 1,317 violations after 948 CPU s
3       ``trial_blocks.txt`` (RTL of      slice and controller hardened, thin byte     slice 0 violations (2,323 CPU s), controller
        76aa304)                                                                       0 violations (7,204 CPU s), setup of the
                                                                                       controller -0.487 ns at slow after its tree;
                                                                                       byte stopped in its clock-tree stage on hold
                                                                                       repair (RSZ-0060), -578 ps at its ports
4       ``trial_byte_routed.txt``         byte port budgets that count each block's    byte routed to 0 violations (7,949 CPU s,
        (blocks of attempt 3, byte of     own tree                                     7,628 in its detailed router); hold met;
        commit 3735175)                                                                setup -0.390 ns at slow in the byte, byte
                                                                                       crossings -0.353 ns (transmit) and -0.255 ns
                                                                                       (gear clear) at slow; about 293 CPU minutes
5       ``trial_split.txt`` (RTL of       quarter and three-quarter port split         slice 0 violations (1,775 CPU s), setup
        a7c3a06)                          between the blocks, registers at the         -0.107 ns at slow on tx_d, transmit crossing
                                          controller's slice edge, smaller slice;      -0.070 ns; controller 0 violations (7,036
                                          blocks only                                  CPU s), setup -0.055 ns at slow; hold met;
                                                                                       the byte not run on these blocks
======= ================================= ============================================ ==============================================

The byte's hold repair of attempt 3 stopped because the byte's port budgets
counted from the mean clock arrival at the byte's own registers, and with both
blocks hardened the byte holds none, while the blocks' registers sit 141 to
255 ps behind their clk pins at slow. With budgets that count each block's own
tree (section 4) the byte's clock-tree stage needed 7 hold buffers, and the
byte routed to 0 violations in attempt 4.

The controller of attempt 3 failed setup because its logic behind its slice
inputs (the phase slew unit's compare and step, the engine's arithmetic on the
read word and the VREF search) had only the half word clock that the slice's
port left it, about 310 ps short at slow after the tree. Both blocks drive
those ports straight from registers, so attempt 5 gives the driving side a
quarter of the word clock and the receiving side three quarters, and the
controller registers the slew unit's operands, the host read address and the
engine's read word before use. The host address had run from the byte's port
through the controller into every slice's read port, 340 ps short at slow.

Three causes stand. First, clk reaches the slice pins through the byte's tree,
196 to 256 ps at slow, while the bit clocks come from the byte's pins within
18 ps, so the transmit crossing and the gear clear, which launch on clk and
capture on a bit clock, lose that tree against their bound of 214.3 ps (R45).
The slice's own trees cost the transmit crossing 70 ps more. Second, the
slice's serializer word (``tx_d``) has 142.9 ps from the fall of its bit clock
at the pin (R39), and its tree takes 99 ps and the register with asynchronous
clear 97 ps before the output buffer. Third, the flow costs about 293 CPU
minutes, 127 of them in the byte's detailed router over a die mostly covered
by the blocks, against its share of 50, and more wall time than CI's
120-minute cut leaves it beside the lane and the fault stage (section 10).

9 Results
---------

The table below gives the routed blocks of attempt 5
(``runs/flow/trial_split.txt``, RTL of a7c3a06) and the routed byte of
attempt 4 (``runs/flow/trial_byte_routed.txt``, on the blocks of attempt 3),
timed by the flow bench's own timing runs with OpenRCX parasitics and the 5%
derate. The slice is timed with no byte tree ahead of its pins, and the byte
crossings are the slice's crossings of attempt 3 behind the byte's trees.
These are the best figures of the flow so far. No single run holds all three
levels of one revision, and the slice of attempt 5 was later taken back out
for its simulation speed (logic note 14), so the committed slice is that of
attempt 3 with the port split.

==================================== ============ ============ ============ ============
Figure                               Slow         Fast         Run          Level
==================================== ============ ============ ============ ============
Setup slack (ns)                     -0.107       0.023        attempt 5    slice
Hold slack (ns)                      0.015        0.006        attempt 5    slice
Transmit pair from clk (ns)          -0.070       0.067        attempt 5    slice
Gear clear release (ns)              0.014        0.106        attempt 5    slice
Setup slack (ns)                     -0.055       0.145        attempt 5    controller
Hold slack (ns)                      0.041        0.018        attempt 5    controller
Setup slack (ns)                     -0.390       -0.126       attempt 4    byte
Hold slack (ns)                      0.030        0.088        attempt 4    byte
Transmit pair from clk (ns)          -0.353       -0.108       attempt 4    byte
Gear clear release (ns)              -0.255       -0.065       attempt 4    byte
clk at the slice pins (ps)           196 to 256   125 to 173   attempt 4    byte
==================================== ============ ============ ============ ============

The table below gives the cost and size of each level.

============================ ============ ============ ============
Figure                       Slice (5)    Ctrl (5)     Byte (4)
============================ ============ ============ ============
Detailed router violations   0            0            0
Cells after the floorplan    3,748        8,264        blocks only
CPU seconds, whole level     1,774        7,036        7,949
CPU seconds, detailed router 1,402        6,003        7,628
============================ ============ ============ ============

The cells are counted by the flow bench on the flow's own floorplan, which
synthesises with the flow's settings, so they differ from ``make rtl`` (3,549
and 8,762 cells for the same RTL). The byte would hold 8 x 3,748 + 8,264 =
38,248 cells in its blocks, against the budget of 25,000.

10 Open items
-------------

- ``flow_setup``, ``flow_hold`` and ``flow_route`` are not met in CI: the flow
  bench stands in signoff/dq.toml with a time-out of 50 minutes, which ends the
  flow before the byte is routed, so that the whole run stays inside CI's
  120-minute cut. Their reasons in signoff/pending give the trials' figures.
- The flow costs about 293 CPU minutes (attempt 4), against its share of about
  50 in the CPU budget. The byte's detailed router alone took 127.
- The byte crossings missed their bound of 214.3 ps in attempt 4, with clk at
  the slice pins 196 to 256 ps after the bit clocks at slow (section 8). The
  rings bound them at 857.1 ps (section 3), and no flow run has been made with
  them.
- The slice's serializer word missed its 142.9 ps port budget by 107 ps at
  slow in attempt 5 (R39), behind a register with an asynchronous clear on the
  slice's whole bit-clock tree. It now leaves a plain register on a tree of
  eleven sinks, not yet through the flow.
- The byte logic is over its cell budget (logic note 14, ``logic_cell_budget``
  in signoff/pending).
- The byte's SDC serves only a hardened controller, so a flat byte stops after
  its synthesis (section 1).

11 Design failures
------------------

Each failure met on the way, with its cause and fix.

- The byte's power grid stopped (PDN-0006) on the slice's M6 and M7
  obstructions (run 4): the slice routed up to M7, the platform's default, and
  the byte's grid reaches the blocks' M5 pins from M6. Fix: each block routes
  up to M5 only.
- Detailed placement of the byte failed (DPL-0036) on buffers that the
  resizer put over a slice or between a slice and the core edge, where no row
  lay (``trial_byte.txt``, trials 1 and 2). Fix: no port buffers on the byte,
  and twenty rows between each slice and the core edge.
- The controller block's first run stopped in synthesis on its own
  constraints (STA-2204): ``get_full_name`` was given a list of ports. Fix:
  the byte's port names are gathered one port at a time.
- The controller as a strip of 196 by 30 um used 52 % of M2 and left 4,883
  violations after the detailed router's first pass, 2,151 of them end-of-line
  keep-out on M2. Fix: a strip of 196 by 45 um (30 % of M2, 3,743).
- The byte's hold repair stopped at its buffer limit (RSZ-0060) against
  -578 ps at its ports: its port budgets count from the mean clock arrival at
  the byte's own registers, and with both blocks hardened it holds none, while
  the blocks' registers sit 141 to 255 ps behind their clk pins. Fix: each
  port counts from the clk pin of the block it meets plus that block's own
  tree from its Liberty (section 4). The byte then needed 7 hold buffers.
- The controller missed setup by about 310 ps at slow after its tree on 559
  endpoints, with half the word clock on each side of the slice edge. Fix: the
  quarter and three-quarter split between the blocks, with the slew unit's
  operands and the engine's read word registered (section 4).
- The host read address ran from the byte's reg_addr port through the
  controller into every slice's read port, 340 ps short at slow. Fix: the
  controller registers it, and host reads take one word clock more.
- The byte's detailed router took 127 CPU minutes over a die that the blocks
  mostly cover, close to the 141 of the two blocks' detailed routers
  together. Not mended.
- In the first CI run with the flow bench (commit 4a07491, stopped by hand)
  signoff started the bench 18 minutes in, after the benches ahead of it, so
  its 70-minute time-out would have ended about 88 minutes in, followed by the
  25-minute fault stage, at CI's 120-minute cut. Fix: a time-out of 50
  minutes, which ends the flow with the lane; the flow rows stay open.
