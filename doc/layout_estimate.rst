Layout estimate
===============

ASAP7 gets no drawn analog layout in this project, so the effect of layout is
estimated in two ways. The slicer, the block with the tightest timing row of
its own, is signed off with every estimated wire load doubled
(signoff/dq_layout.toml), and the model bench runs at wire 1 and wire 2 at each
corner to show how the trained margins move. Every figure below comes from the
schematic or from the model built on it, never from a layout.

1 Wire loads
------------

Each schematic carries estimated wire loads, scaled by the corner parameter
wire. The locked corners of signoff/dq.limits.toml set wire = 1, and those of
signoff/dq_layout.limits.toml set wire = 2. The loads are listed in the table
below.

========================== ============== ==============================================
Load                       At wire = 1    Where
========================== ============== ==============================================
local net                  0.15 fF        every inner net of a block (blocks/top/rules.inc)
clock net                  1 fF           every clock net of a block (blocks/top/rules.inc)
mixer clock route          2 fF           ck and ckb of the mixer decks (mixer bench, characterisation)
preamp output route        1 fF           outp and outn of the preamp, preamp bench
========================== ============== ==============================================

2 Slicer with doubled wire loads
--------------------------------

signoff/dq_layout.toml runs the slicer bench of signoff/dq.toml at ss with
wire = 2 and holds it to the specification's slicer row. Its figures are given
in the table below (schematic, worst of eight mismatch seeds and both
polarities).

======================== ========= ============= ============= ========================
Figure                   Limit     wire = 1      wire = 2      Run
======================== ========= ============= ============= ========================
resolve time at ss       50 ps     39.1 ps       43.2 ps       sign-off run of 2706014
======================== ========= ============= ============= ========================

The configuration carries a planted layout fault, a 5 fF detour on the slicer's
q output (tests/faults/layout_slicer_q_route.patch), which raises the resolve
time to 55.0 ps. Probes of single routes on other nodes showed that the
regeneration nodes sa_p and sa_n are the ones a layout must keep short (slicer
note 7).

3 Trained margins with doubled wire loads
-----------------------------------------

``make wire2`` runs the model bench at wire 1 and wire 2 at each corner and
writes runs/wire2/ (benches/wire_loads.py). The runs were made from commit
22d9d47. The table below gives the trained margin at 1e-12 on the worse
channel and the long channel's eye width (model estimates with the
characterised noise and 0.5 ps rms random jitter, on schematic
characterisation). The even-to-odd spacing is the sampling spacing of the two
slicer clocks measured in the characterisation's slice check (schematic).

====== ====== ============== ============= ============= ===================== ==================
Corner Wire   Margin (UI)    Eye even (UI) Eye odd (UI)  Even-to-odd (ps)      Odd centring (ps)
====== ====== ============== ============= ============= ===================== ==================
tt     1      0.685          0.900         0.901         69.2                  -0.9
tt     2      0.540          0.900         0.900         65.3                  8.3
ss     1      0.454          0.881         0.877         64.5                  10.7
ss     2      not measured
ff     1      0.659          0.898         0.896         70.3                  5.0
ff     2      0.683          0.888         0.887         70.0                  -1.9
====== ====== ============== ============= ============= ===================== ==================

The eye hardly moves with the wire loads. The margin does, through the
spacing of the even and odd sampling instants: training sets one phase code
for both slicers, so a spacing short of half a period (71.4 ps) leaves the odd
slicer off the centre of its eye, and the margin is taken at the worse of the
two. At tt the spacing falls by 3.9 ps with wire 2, and the odd centring error
grows from 0.9 ps to 8.3 ps. The duty loop equalises the mean levels of ck and
ckb at the slicer clock pins, which is not the same as equal spacing of the
sampling instants (c2c_dcc note 9), and it leaves this shortfall in place. At ff the spacing stays within 1.4 ps of half a period at
both wire factors.

At ss with wire 2 the model bench stopped in the characterisation's mixer
sweep, because the CML-to-CMOS converter held ck high for 9 ns from the start
of the sweep (c2c_dcc note 10). The case is listed as ``wire2_converter_ss``
in signoff/pending.

4 Lane with doubled wire loads
------------------------------

``make wire2-lane`` runs the transistor lane at ss with wire = 2
(runs/wire2/lane/ss/wire2, commit 9d5da60, whose blocks and benches equal those
of 22d9d47). The lane characterises the slice before it trains and reads, and
it stopped at the same mixer sweep as the model bench, so no bits were read.
