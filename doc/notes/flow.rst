Byte logic through the OpenROAD flow
====================================

1 Design
--------

The byte logic (``dq_byte``) goes through the stock ORFS flow of the asap7
platform in two levels. The bit slice (``dq_slice``) is hardened once as a
block and placed eight times, as ``lane[0].bit_logic`` to
``lane[7].bit_logic``, and the controller (``dq_ctrl``, instance
``control``) is hardened as a second block and placed between the two rows of
slices. The byte itself holds only the nine blocks and the buffers that the
resizer adds on its nets. This is the stock flow's ``BLOCKS`` mechanism, with
the blocks' configurations in ``flow/dq_slice/config.mk`` and
``flow/dq_ctrl/config.mk``. ``flow/run_flow.sh`` makes five calls of the
stock Makefile: each block to its abstract and its abstract once more at the
synthesis corner, the two blocks side by side, then the byte to detailed
routing. Each run starts from the RTL in a work folder of its own.

The flow bench (``benches/flow_bench.py``, ``make flow``) runs the script and
then times the three routed designs in OpenROAD's OpenSTA, with one corner
loaded in each OpenROAD run. Parasitics are extracted by OpenRCX with the platform's rule
file, one rule set for both corners. The committed SDC of each level is read
after extraction with the tree marked as built, and every path is timed with
a 0.95 early and 1.05 late derate on cells and nets. The byte is timed with
the blocks' slow and fast abstracts. The route violations are the detailed
router's count after its last pass, summed over the slice, the controller and
the byte.

The table below lists the three designs.

========== ============================ ================================ ===========
Level      Configuration                Constraints                      Die (um)
========== ============================ ================================ ===========
slice      ``flow/dq_slice/config.mk``  ``flow/dq_slice/constraint.sdc`` 48.1 x 48.1
controller ``flow/dq_ctrl/config.mk``   ``flow/dq_ctrl/constraint.sdc``  196 x 45
byte       ``flow/config.mk``           ``flow/constraint.sdc``          220 x 166
========== ============================ ================================ ===========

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
that the timer would assume means nothing. The timing word picks the
word-clock edge that keeps 384 codes (214.3 ps) between the two clocks' edges
at their source pins. Every crossing is a plain register-to-register path
inside the slice and carries ``set_max_delay`` of 214.3 ps on propagated
clocks, so the latency of both trees counts, with ``set_false_path -hold``.
The table below lists them.

=================== ============================================ ===================================== ========
Crossing            Launch                                       Capture                               Check
=================== ============================================ ===================================== ========
receive pair        rx_gear ``pair`` (fall of rx_ck_div)         rx_gear ``on_rise`` (rise of clk),    setup
                                                                 ``on_fall`` (fall of clk)
transmit pair       tx_gear ``ahead``, ``launch_rise`` (rise of  tx_gear ``on_rise``, ``on_fall``,     setup
                    clk), ``fall_held`` (fall of clk)            ``chosen_rise`` (fall of tx_ck_div)
gear clear release  ``gear_clear`` (rise of clk)                 clear of ``half``, ``upper``, ``d``   recovery
                                                                 (both bit clocks)
=================== ============================================ ===================================== ========

A crossing's slack is 214.3 ps plus the capture tree's latency, less the
launch tree's latency, the clock-to-output delay, the data path and the setup
or recovery time. The receive crossing therefore gains what the bit clock's
tree loses against clk's, and the transmit crossing and the gear clear lose
it. The release of the gear clear has more time than the bound, because the
deser divider starts two fast cycles (285.7 ps) after sync falls.

The slice is timed from its own pins, where clk and the bit clocks start
together. In the byte, clk reaches the slice pins through the byte's tree and
the bit clocks through a short wire from the byte's pins. The bench therefore
times the three crossings a second time on the routed slice, with the byte's
latency to the slice pins set as source latency of each slice clock, earliest
and latest over the eight slices. These are the byte crossings of section 8.

4 Ports
-------

Word-clock ports count from the mean arrival of clk at the registers of their
own level (``at_mean_arrival`` of the sign-off kit), read again once the tree
is built (``flow/post_cts.tcl``), where the timing repair after the tree runs
in place of the flow's own. The deser and serializer words count from their
own bit clock at the pin, because the analog slice sends word and clock
together. The table below gives the byte's budgets, with T the word-clock
period.

================================== ============= =========== ===========
Byte ports                         Clock         Max         Min
================================== ============= =========== ===========
host port, tx_data, zq_q inputs    clk, mean     25 % of T   0
rst_n                              clk, mean     10 % of T   0
every other output                 clk, mean     25 % of T   0
rx_q (8 per bit)                   rx_ck_div_n   25 % of T/2 0
tx_d (8 per bit)                   tx_ck_div_n   25 % of T/2 0
================================== ============= =========== ===========

The slice meets the controller on most of its ports, and the byte's own pins
on the rest. Every word-clock port of the slice has half the word clock, so
each side of the slice edge keeps about half a cycle. The table below gives
the slice's budgets.

================================== ============= =========== ===========
Slice ports                        Clock         Max         Min
================================== ============= =========== ===========
every word-clock input, rst_n      clk, mean     50 % of T   0
every word-clock output            clk, mean     50 % of T   0
rx_q[7:0]                          rx_ck_div     25 % of T/2 0
tx_d[7:0]                          tx_ck_div     25 % of T/2 0
================================== ============= =========== ===========

The controller keeps the byte's budgets on the byte's own pins (host port,
zq and training flags, rst_n) and half the word clock on every pin that meets
a slice, the other half of the same budget that the slice keeps on its side.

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
defaults, besides the floorplans above. Both levels synthesise at the slow
corner (``CORNER = WC``) and repair at the slow and the fast corner together
(``CORNERS = slow fast`` with the WC and BC NLDM lists), the byte with the
blocks' abstracts in both lists.

=============================== ======= ========== ================= =====================================================
Setting                         Slice   Controller Byte              Reason
=============================== ======= ========== ================= =====================================================
BLOCKS                                             dq_slice dq_ctrl  both are hardened once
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

The byte's synthesis takes the slice and the controller from the Liberty of
their abstracts, so it reads only ``rtl/dq_byte.sv``: read as blackboxed
modules, the blocks' instances would carry their localparams, which the
abstracts do not have. The stock abstract step writes Liberty for each
of ``CORNERS``, while the byte's synthesis reads the slice under the name of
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

The detailed router left 1,089, 102, 58, 1, 1 and 0 violations after its
passes. The slice had 4,365 cells after the floorplan and the controller
11,085, so a flat byte would route about 46,000 cells. At the trial's
0.7 CPU seconds a cell that is about nine CPU hours, against one slice and the
controller for the byte of two levels. The byte is therefore hardened in two
levels, with the slice placed eight times. Neither way closes within the
50 CPU minutes of the flow's share in the CPU budget, because the slice alone
used 50 of them.

Two stages set the cost. Pin access, which both routers run, took 290 CPU
seconds for the slice with abutting cells and 47 with one free site beside
every cell (``runs/flow/pin_access.txt``), so both levels keep that site. The
first two passes of the detailed router reroute the whole design and cost
about 11 and 13 CPU minutes in the slice with or without padding, on one
thread or two. Their cost follows the global route's wire
length, which is 25 mm in the slice and 182 mm in the byte.

8 Attempts
----------

@@ATTEMPTS@@

9 Results
---------

@@RESULTS@@

10 Open items
-------------

@@OPEN@@
