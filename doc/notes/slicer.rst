Slicer
======

1 Output latch over its budget at ss
------------------------------------

The first cut had 10 tail fins, 2/2-fin inverters after the StrongARM outputs
and 4-fin PMOS and 3-fin NMOS output drivers. With the preamp in front and the
dfe_mux on q, one seed resolved in 46.7 ps at ss, of which 19.5 ps was the
latch, against a 12 ps budget. The inverters were skewed to 4-fin PMOS and
1-fin NMOS (only their rising edge is timed), the drivers raised to 6 fins and
the tail to 14 fins. The same case then resolved in 40.7 ps with 13.8 ps in the
latch.

The side pair was later made equal to the input pair for the threshold DAC's
range (see the threshold DAC note). With the final preamp, the slicer bench over
its 8 seeds, run through ``signoff sim`` one corner at a time, gave the figures
below (schematic, worst of seeds and polarities).

======== ============ ============== ============== =========
Corner   Resolve      Integration    Regeneration   Latch
======== ============ ============== ============== =========
ss       40.9 ps      16.4 ps        10.6 ps        13.9 ps
tt       31.0 ps      12.7 ps        7.7 ps         10.7 ps
ff       24.7 ps      9.9 ps         6.5 ps         8.3 ps
======== ============ ============== ============== =========

The latch still takes about 2 ps more than its 12 ps share at ss. The total
leaves 9 ps of the 50 ps limit.

2 Offset search at ss with the final blocks
-------------------------------------------

With the final clock buffer, mixer and dfe_mux in place, the slicer bench at ss
stopped in its fine offset search: for one seed a step read "q and qb not at
opposite rails" 100 ps after the clock, because the step sat within a fraction
of a millivolt of the offset and was still resolving. The search then took such
a read by the sign of q - qb and left it to the bracket's ambiguous zone, while
the resolve runs still demand full rails. The next run at ss stopped with a
staircase whose highest level read 0 after lower levels had read 1 (seed flint,
levels 1.12 to 10.08 mV at the preamp input read 0, 0, 0, 0, unresolved, 0).
Two further seeds (cobalt, harbor) read 1 and then 0 at the same level, but the
first of those reads is the warm-up cycle, which starts from the operating
point with dp and dn about 50 mV higher than in steady running and is not
judged. The runs of the sections below found two causes in the slicer and one
in the search.

3 Threshold carried over from the last decision
-----------------------------------------------

At ss the precharge phase lasts about 71 ps, and the 2-fin precharge devices
bring the side that fell back to vdd only just before the next edge. At the
edge the node that fell still sat about 5.5 mV below the other on sa_p/sa_n,
and dp - dn differed by about 22 mV between a previous 0 and a previous 1 at
the same input, because the pair drain below the node that fell is also
charged through its cross-coupled device, whose gate stayed high. The two
residues pull the next decision opposite ways and largely cancel. With ideal
buffers placed between sa_p/sa_n and the output latch (a diagnostic run only),
the sa nodes carried less load and lost most of their residue, and the
threshold after a 1 moved 5.5 mV the other way (conditioning levels 20 mV
away).

The effect was measured on the bench circuit at ss by a bisection of the input
level to 0.05 mV, each level judged right after a level 4 mV below or above
the threshold at the preamp input. With conditioning levels 20 mV away the
preamp's own settling enters the result (with the clocks stopped, its output
83 ps after a 20 mV step up and after a 20 mV step down to the same level
differed by 1.2 mV), so the 4 mV runs are the ones quoted. The table below
gives the threshold after a 0 less the one after a 1, referred to the preamp
input (schematic, seed flint, gain 1.36 to the slicer input).

=========== ==================== ===================================
Slicer      Shift, bench loads   Shift, qb unloaded as in rx_slice
=========== ==================== ===================================
first cut   +1.31 mV             +0.91 mV
final       +0.28 mV             -0.09 mV
=========== ==================== ===================================

The first cut thus moved its threshold towards its last decision by 1.8 mV at
the slicer input with the bench's loads, more than a DAC step, which is a
circuit fault. A 1-fin PMOS between sa_p and sa_n and another between dp and
dn, both on while clk is low, now clear the residue, and the final slicer moves
its threshold by 0.4 mV. The equalizers conduct only near vdd, where the
residue is. They added about 1 ps to integration at ss, so the tail and the
foot were widened from 14 and 16 fins to 22, which makes the slicer about 1 ps
faster than before (flint at ss, 20 mV both ways: 37.4 ps and 38.0 ps against
38.5 ps and 38.9 ps).

4 Unresolved decision carried into the next cycle
-------------------------------------------------

The flint staircase of section 2 was reproduced by placing a level within
about 10 uV of the threshold after a 0, found by bisection. sa_p and sa_n then
sit near 0.33 V for the whole evaluation, where the output drivers pull q and
qb both low (0.13 V and 0.06 V at 100 ps). In precharge the 1-fin keepers take
100 ps or more to settle them, so q is still moving when the next evaluation
starts, and the dfe_mux and the bench's mux_load, which latched their own
values at the clock fall, share charge with q and qb when their gates open.
This motion reaches sa_p and sa_n through the gate-drain capacitance of the
output drivers. The decision after the unresolved one then moved its threshold
by between -4 mV (the end of the search range) and +3 mV at the preamp input
(first cut, seeds flint, cobalt and harbor). With the equalizers and the
diagnostic buffers of section 3 the move was 0.45 mV, so the path is the
output stage.

A tie that settles an unresolved output to 0 in precharge was tried with 1 to
3 fins, alone and with a clocked pull-down on q, and so were clocked keepers,
2-fin NMOS keepers and a clocked cross-coupled booster. Each either left cases
in which q was still moving at the next edge (8 mV or more in one case) or
added 0.5 to 2.6 ps to the resolve time at ss, so none was kept. The best of
them, a 2-fin tie on each output with a local inverted clock for the one on q,
brought the move with qb unloaded to -0.9 mV, but left +2.3 mV with the bench's
loads and cost 1.8 ps. The final slicer still moves the next threshold after
an unresolved decision, by +2.5 mV with the bench's loads and by 8 mV or more
with qb unloaded (seed flint, preamp input). It needs an input within about
10 uV of the threshold at ss, and the unresolved decision is then itself
random. It stays an open item of the slicer.

5 Offset search with a set history
----------------------------------

The fine search now judges every level right after a level one coarse step
below its range, which reads 0 in every run, so no judged decision follows one
that was still resolving, and the staircase must read clean (one change from 0
to 1). The coarse search is unchanged. The three other slicers now have their
own thresh_dac at code 0 in place of the bench buffer that copied the measured
slicer's DAC. Every output latch starts from 0 by ``.ic``, because with the
equalizers gmin stepping settled the keeper pairs at their balance point and
fell back to a transient start. The searches run with a 2 ps step limit, which
gave the same decisions as 1 ps and output crossings within 0.1 ps on a fine run
at ss, for about half the CPU time. The resolve runs keep 1 ps.

6 Results
---------

The figures below come from the slicer bench through ``signoff sim``, one
corner at a time, with the final slicer and the bench changes of section 5
(schematic, worst of eight seeds and both polarities). The worst case was seed
ember with a negative input at every corner.

======== ============ ============== ============== ========= ===========
Corner   Resolve      Integration    Regeneration   Latch     CPU time
======== ============ ============== ============== ========= ===========
ss       38.88 ps     14.41 ps       10.36 ps       14.11 ps  5.7 min
tt       29.71 ps     11.30 ps       7.54 ps        10.88 ps  6.2 min
ff       23.23 ps     8.91 ps        5.99 ps        8.33 ps   5.5 min
======== ============ ============== ============== ========= ===========

The CPU times are user time of the whole bench, taken while other runs shared
the machine (a load of five at ss and eight at tt and ff, on eight cores). The
same bench at ss with every wire load doubled (wire = 2, a run of the bench
script outside signoff) gave 42.66 ps, worst case harbor with a negative input.
The dfe bench with the new slicer kept dfe_hold_patterns, dfe_zero_input and
dfe_modes at 0 at tt and ss, with the mux at 6.1 ps at ss, so slicer, mux and
the holding latch's setup stay well inside one UI.

7 Doubled wire loads and route slips
------------------------------------

signoff/dq_layout.toml runs the slicer bench at ss with every estimated wire
load doubled. The sign-off run of that configuration on commit 82ec432 gave a
resolve time of 43.2 ps (schematic, worst of eight seeds, seed garnet), against
39.1 ps with single wire loads.

Routes of a few femtofarads were then added to single nodes, one at a time, at
ss with wire = 2, to find which nodes a layout must keep short (schematic,
slicer bench through ``signoff sim`` on the tree of commit 48c573e with one
route added). The table below gives the outcome.

=============================== ===================================================
Extra capacitance               Outcome
=============================== ===================================================
5 fF on tail                    43.6 ps
10 fF on clk                    43.3 ps
5 fF on q only                  55.0 ps, latch 28.5 ps
10 fF on q only                 bench stops, q and qb not at opposite rails at the read
1 fF on each of sa_p and sa_n   bench stops, a history-setting level reads 1
2 fF on each of sa_p and sa_n   bench stops, a history-setting level reads 1
3 fF on sa_p only               bench stops, offset outside the search range
=============================== ===================================================

The regeneration nodes are the critical ones. A femtofarad more on each is
enough for the 71 ps precharge at ss to leave part of the last decision on
sa_p and sa_n, and the slicer then repeats a 1 on a level well below its
threshold. A drawn slicer must therefore keep sa_p and sa_n short and equal, with
the output latch abutted. The tail and the clock pin take several
femtofarads with little effect. The 5 fF q route is the planted layout fault
of signoff/dq_layout.toml (tests/faults/layout_slicer_q_route.patch), and a
tail written with 2 fins in place of 22 (tests/faults/circuit_slicer_tail.patch)
is the planted circuit fault of the slicer in signoff/dq.toml. In the sign-off
run of commit 2706014 they gave 55.0 ps and 72.7 ps at ss, and both were
caught. A tail of 6 fins (47.8 ps), 2-fin output drivers (47.9 ps) and an
always-on equalizer between sa_p and sa_n (50.7 ps) were tried as circuit
faults first and left the row met or within 2% of its limit.
