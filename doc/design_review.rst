Design review
=============

1 Findings before design
------------------------

The findings below come from concrete cases worked through the architecture
at the worst corner before any block was designed, and every fix was taken
into the architecture then. The table gives the failing case, its severity,
the fix, and the test or run that covers it. Where the covering part is not
built yet, the last column says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A DFE mux without a clock re-selects when the other phase's decision
       lands, so bits 0, 1, 1 with the middle bit between the thresholds flip
       the even output before the deser captures it. Split offsets with the
       preamp in cal can make the two muxes ring.
     - serious
     - Holding latch on each dfe_mux output, transparent in its own clock
       phase and selected by the other phase's held decision. sel_force picks
       one slicer for calibration.
     - ``dfe`` bench: R1 patterns through dfe_mux and deser (``dfe_errors``)
       and a zero-input run (``dfe_toggles``), rows of ``signoff/dq.toml``.
   * - R2
     - The eye repeats every 128 codes, so a window from code 229 to 31
       averages to 130 on an 8-bit field, one UI from the true centre.
     - serious
     - The timing word is one 14-bit delay with carry. Edges are searched from
       a failing code and word alignment moves bits by 128 codes.
     - ``logic`` bench cases with skews of 0, 1 UI + 20 ps, 2 UI and 150 ps,
       windows centred at codes 0, 2, 127, 128 and 254, and the position-7
       carry (row ``logic_bench``).
   * - R3
     - The tap (40 to 80 mV) plus 3 sigma of path offset clips a ±80 mV DAC,
       and a wrapping sum puts the threshold 80 mV off.
     - serious
     - 8-bit two's-complement threshold DAC of ±160 mV, preamp gain at most
       2.0, and a saturating trim-plus-tap sum.
     - ``thresh_dac`` range in the ``slicer`` bench, and the ``logic`` case
       that drives trim plus tap beyond the range and expects the clip and
       its flag.
   * - R4
     - 20 ps source edges against 35.7 ps phase spacing give steps of 2.3 to
       3.4 ps, and a 30 mV pair offset at a quadrant boundary gives 2.8 ps or
       a reversal.
     - serious
     - Edge shaping in phase_mux, weight code reflected in odd quadrants,
       swing stated at the worst code.
     - ``mixer`` bench at every corner, with ±30 mV on each interpolator
       pair in turn and the boundary steps printed.
   * - R5
     - Training averages codes, not phases. With linear weights the centring
       error on a 0.45 UI eye reaches 0.10 UI.
     - serious
     - Sine-law tail units, so phase is linear in code.
     - Built. The units follow a sine law fitted to the measured tables,
       and the ``mixer`` bench gives an INL of 3.50, 6.41 and 6.74 degrees at
       tt, ss and ff (interp notes 7 to 13). The model carries the measured
       table, so the trained margin of the ``model`` bench pays for what is
       left.
   * - R6
     - The timing budget started from the zero-height eye, which leaves only
       0.11 to 0.15 UI of margin once the slicer's 20 mV is counted.
     - serious
     - The budget starts from the eye at the decision height.
     - The ``model`` bench takes ``margin_ui`` as twice the smaller distance
       from the trained point to the walls of the bathtub at 1e-12 at the
       decision height (row ``trained_margin``). The lane prints the eye at
       each slicer path's own threshold.
   * - R7
     - rfac on the external 240 ohm puts the driver at 46 ohm at ss and 34 ohm
       at ff by construction, and the channel would reach 10.6 dB at ss.
     - serious
     - Corner factors scale only the IP's resistors and capacitors.
     - ``benches/channel_check.py`` prints the 7 GHz loss at each corner,
       equal at all three. ``channel/zq_resistor.sp`` carries no rfac.
   * - R8
     - Sync sampled by a mixer clock starts the divider on a random cycle near
       one code, and that code moves by about 54 codes between ss and ff.
     - serious
     - Sync is retimed on I and handed to ck or ckb by phase[7:6], so the
       start cycle is one function of the code.
     - Replaced by R8 revised (section 3): a two-flop synchroniser on ck in
       the deser, with the start rule written once in ``model/deser.py``.
   * - R9
     - Codes trained on a model with other seeds leave the lane's own offsets
       (about 18 mV sigma at the slicer) uncorrected.
     - serious
     - The lane's own slicer paths are trimmed with the lane's seed and
       instance names.
     - ``lane`` bench trims each slicer with the preamp in cal, inside the
       same run and with the same mismatch draw.
   * - R10
     - At ff the uncalibrated termination puts the data midpoint 28 mV above
       VREF at the slicer, and the eye at decision height falls to 0.25 UI.
     - serious
     - Vertical centring sweeps a common threshold offset against the checker.
     - Per-bit VREF (R23, R27, R28), swept by the training sequencer; the lane
       runs with the VREF code that training found at every corner.
   * - R11
     - A self-synchronising PRBS7 checker passes an all-zero stream.
     - moderate
     - A window passes only with at least 32 ones and 32 transitions.
     - ``logic`` cases with a bit stuck at 0, stuck at 1 and carrying
       non-PRBS data.
   * - R12
     - A 10 mV sense offset in the duty loop is 0.75% of duty per sigma at ss.
     - moderate
     - Sense at the slicer clock pins and swap the sense inputs.
     - The duty amplifier is chopped at ck/8, which swaps its inputs and
       cancels its offset. The ``mixer`` bench prints duty over 8 seeds; two
       seeds still reach the end of the trim range (``dcc_trim_range`` in
       ``signoff/pending``).
   * - R13
     - The duty filter starts at a rail and needs 2 to 15 ns, more than the
       spare bits of a 300-bit run.
     - moderate
     - Runs of about 400 bits, with the duty filter started from the value of
       the same bench's settling run.
     - ``lane`` bench prints bits simulated and each duty filter node's
       distance from its end value at the first compared bit. The whole mixer
       now starts from the end state of a mixer run at the read's code (R22).
   * - R14
     - 1M is milli to ngspice and mega to a naive reader, and a failed measure
       keeps an old value.
     - moderate
     - One strict SPICE-number reader, corner stamps, and a check of every
       log for a normal end.
     - ``tests/test_spice_params.py``. ``benches/spice.py`` refuses a log
       without its end mark.
   * - R15
     - A NAND SR latch after the StrongARM takes two gate delays.
     - moderate
     - A latch whose outputs switch in one gate delay.
     - ``slicer`` bench prints integration, regeneration and latch times.
   * - R16
     - An all-pattern model eye and a 254-bit lane eye differ by about 17%.
     - moderate
     - The agreement figure uses the lane's sequence, window and threshold.
     - ``lane`` bench: the model's eye on the lane's own bits, instants and
       path thresholds beside the transistor eye (row
       ``model_eye_agreement``).
   * - R17
     - The first CPU table left out the model, lane16, logic and faults.
     - moderate
     - The table was redone and the lane's transients run side by side.
     - The ``lane`` bench prints CPU seconds per bit.
   * - R18
     - A stuck comparator ends both ZQ searches at end codes and loads about 31.
     - minor
     - A search that ends on an end code keeps the reset code and flags.
     - ``logic`` cases with the comparator stuck high and low and the ZQ pin
       open and shorted.

2 Further cases before design
-----------------------------

A second pass over the architecture, with nothing simulated, found the cases
below. The table gives each case that held for the architecture, how it
stands, and where it is covered.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Failing case
     - Rule taken
     - Status
   * - 1
     - With 0.558 ps codes and 0.5 ps rms jitter, a code at the eye's edge
       passes or fails by chance, so a fail, pass, fail sequence lets the
       read-phase search load a code at the eye's wall.
     - An edge is accepted only after a run of consecutive passing codes
       followed by several failing ones, and an eye narrower than a set
       minimum is flagged.
     - Built as R24 (section 4).
   * - 2
     - Sync handed to ck or ckb by phase[7:6] ignores the mixer's own delay
       (45 to 90 ps), so the divider's start cycle near a quadrant boundary
       changes with corner.
     - Sync is launched from a replica of the mixer and buffer path held at
       code 0, and the handoff is checked on transistors at the boundary codes
       at every corner.
     - Replaced by R8 revised (section 3).
   * - 3
     - The timing word spans 128 UI while PRBS7 repeats every 127 UI, so word
       alignment can lock a bit one whole pattern away with every checker
       clean.
     - Align on PRBS15, move bits only later towards the latest bit, and flag
       a bit that needs more than a few UI.
     - Built as R25 and R29 (section 4).
   * - 4
     - The ±160 mV threshold DAC holds the tap and the path offset, but not
       the sweep of vertical centring, which must reach a failing edge on both
       sides of the eye.
     - Centring uses a per-bit adjustable VREF whose range reaches both
       failing edges on either channel; the slicer DAC keeps trim and tap.
     - Built as R23, R27 and R28 (section 4).
   * - 5
     - The ZQ legs were sized for resistor and transistor spread alone, so a
       3 sigma comparator offset at ss can push one search to an end code.
     - The leg range covers a 3 sigma comparator offset, and the search runs
       with ±30 mV forced on the comparator at every corner.
     - Fixed. The ``zq`` bench runs both offsets at every corner, and the rows
       ``zq_offset_pos``, ``zq_offset_neg`` and their flags hold them.

3 Findings on the first lane
----------------------------

The first lane on transistors was checked together with its decks and
waveforms. The table gives each finding and the test or run that now covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Every mixer pin of every lane deck was tied to vdd, because the deck
       writer zipped the pin names with a dict of levels. Both mixers ran at
       code 192 whatever the bench printed, and the ss read failed at that
       phase.
     - serious
     - The deck writer takes a list of levels in pin order and refuses a dict
       or a list of the wrong length. The lane takes its codes from training.
     - ``tests/test_lane_measure.py`` reads generated read and write decks
       back and finds exactly the pin levels of known codes of both mixers,
       the VREF pins and every DAC pin in and after cal. Lane note 7.
   * - R20
     - The slicer bench's offset staircase was not stationary at ss: one level
       read 1 and then 0 on consecutive cycles, and one decision was left
       unresolved.
     - serious
     - Equalizers on the StrongARM's internal pairs clear the residue of the
       last decision. The fine search judges each level after one that reads
       0. Each slicer has its own thresh_dac.
     - ``slicer`` bench at ss (row ``slicer_resolve``). The shift of the next
       threshold after a decision within about 10 uV of a tie (2.5 mV) stays
       open (slicer note 4, ``slicer_unresolved_carry`` in
       ``signoff/pending``).
   * - R21
     - The aggressors were PRBS7 from other start states, the victim's own
       sequence shifted.
     - moderate
     - PRBS15 from each aggressor's own named seed.
     - ``tests/test_lane_measure.py`` checks the aggressor streams against
       PRBS15 and against every shift of the victim. Lane note 8.
   * - R22
     - The duty loop was unsettled when bits were judged (the filter 61 mV
       from its end value at the first compared bit at ss).
     - moderate
     - The whole mixer starts from the end state of a mixer run at the read's
       code, taken on a chop boundary, and the duty amplifier is chopped
       (R12).
     - ``lane`` bench prints each filter node's distance from its end value
       at the first compared bit, under 5 mV (lane note 10).
   * - R8 rev.
     - Handing sync to ck or ckb by phase[7:6] ignores the mixer's own delay,
       so the start cycle near a quadrant boundary moves with corner.
     - serious
     - A two-flop synchroniser on the bit's own ck in the deser, sync only
       after the codes are loaded, and word alignment after every sync.
     - ``dfe`` bench checks the start rule of ``model/deser.py`` on
       transistors, and the ``logic`` case that reissues sync after a phase
       change (deser note 1).

4 Findings on the revised architecture
--------------------------------------

The revised architecture was checked again before the trained lane was built.
The table gives each finding and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The preamp's gain collapsed over the low part of the VREF range, so
       the sweep found the preamp's cut-off instead of the eye's wall.
     - serious
     - VREF from 0.55 to 0.90 VDDQ, a two-stage preamp whose gain stays
       within 10% of its value at reset over that range, a range end reached
       while passing flagged as the wall, and gain against VREF in the model.
     - ``preamp`` bench at every corner (rows ``preamp_gain_flat``,
       ``preamp_gain``, ``preamp_peak_gain``, ``preamp_bandwidth``), and the
       ``logic`` case whose VREF sweep ends at the range limit.
   * - R24
     - A noisy wall reads pass and fail by turns, so the edge rule walked
       through it into the next eye.
     - serious
     - The wall is the first of a group of six codes with four fails after
       16 passes; an eye wider than 128 codes is flagged.
     - ``logic`` bench noisy-wall case over 13 seeds on the model at 0.5 ps
       rms jitter, which prints its rate of walls missed by more than four
       codes as a listed figure.
   * - R25
     - A 128-code phase move in one write inverts ck at once, so the divider
       can gain or lose an edge and the bit moves the wrong way.
     - serious
     - Phase codes change by at most 16 codes a write, and sync is never
       reissued during alignment.
     - ``make phase-move`` at ss and ff on transistors: a 128-code move in
       16-code steps shifts the word by exactly +1 UI (runs/phase_move/,
       phase move note).
   * - R26
     - The CPU table did not close: the lane cost 4 to 8 CPU seconds a read
       bit, and the whole run would pass the CI limit on two cores.
     - serious
     - Reads of 304 bits with smooth bench sources and a 1.5 ps step cap,
       and the write at typical only. The characterisation was for a time
       shared by the model and lane benches of a run, which R31 removed.
     - The ``lane`` bench prints CPU seconds a read bit; the README gives the
       whole run's CPU minutes. The 1.5 s target is not met (lane cost note,
       ``lane_read_cost`` in ``signoff/pending``).
   * - R27
     - A VREF step coarser than the budget.
     - moderate
     - 64 steps of 3.9 mV at VDDQ 0.7 V over the narrower range, and the
       threshold DAC takes a residue of half a VREF code.
     - ``preamp`` bench prints the VREF levels and the largest and smallest
       step; the ``logic`` bench checks every bit's DAC codes as the sum of
       trim, tap and VREF residue.
   * - R28
     - VREF settled slower than a checker window.
     - moderate
     - A string of 9.72 kohm with a two-level tap selection, τ of 1 ns or
       less, and a dwell of five τ a code in training.
     - ``preamp`` bench (rows ``vref_tau`` and ``vref_current``), vref_div
       note.
   * - R29
     - One bit a whole word late became the alignment target.
     - moderate
     - Align to the latest bit of the largest group within 8 UI.
     - ``logic`` case with one bit 16 UI late.
   * - R30
     - The architecture named both the logic and the model as the one that
       picks the tap.
     - minor
     - The model picks the tap for each channel and writes the register.
     - ``model`` bench prints the tap it chose for each channel, and the
       logic trains with it.

5 Findings of the build
-----------------------

The items below came up while the blocks and benches were built and are not
covered by a finding of sections 1 to 4.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Finding
     - Resolution
     - Where
   * - VREF reset code 41 was set for 0.70 VDDQ, but with 64 equal steps
       from 0.55 to 0.90 VDDQ code 41 is 0.778 VDDQ.
     - Code 27 (0.70 VDDQ) is the reset code in the block, the logic and
       every bench.
     - vref_div note 1
   * - The slicer clocks of the receive slice are low for 60 to 65 ps at tt,
       not the 70 ps the first trim search assumed.
     - The trim search places its staircase from the same run's measured
       clocks.
     - characterisation note 6
   * - The duty loop's trim range does not reach the converter offsets of
       two of eight mismatch seeds at ss.
     - Open (``dcc_trim_range`` in ``signoff/pending``).
     - c2c_dcc note 8
   * - A cal check one code over the trim reads by turns when the null lies
       a fraction of a code under it.
     - The check takes trim - 1 and trim + 2, one code either side of the
       interval that training found.
     - lane note 9
   * - The binary interpolator units give a linear phase law, so the INL
       was 9.28 degrees at ff against the 8-degree stretch row (R5).
     - Units sized to a sine law fitted to the measured tables: seven
       thermometer units and two low-bit sets below w = 32, mirrored above it
       by a w5 unit, decoded by phase_decode in the slice logic. INL is
       3.50, 6.41 and 6.74 degrees at tt, ss and ff (mixer bench,
       schematic).
     - interp notes 7 to 13
   * - A femtofarad more on each slicer regeneration node (sa_p, sa_n) at ss
       with doubled wire loads leaves part of the last decision after the
       precharge, and a level well below the threshold then reads 1. The
       tail and clock pin take several femtofarads with little effect.
     - A drawn slicer keeps sa_p and sa_n short and equal with the output
       latch abutted. The planted layout fault is a 5 fF detour on q
       (55.0 ps against 50 ps at ss, wire 2).
     - slicer note 7
   * - With the IP's resistors and capacitors crossed against the
       transistors, the preamp DC gain is 1.486 (ss, rfac 0.85) and 2.026
       with a 2.253 peak (ff, rfac 1.15), outside 1.5 to 2.0. The load drop
       of the first stage does not follow the resistors, and the peaking
       zero of Cd1 moves with rfac times cfac.
     - Open (``crossed_preamp_gain`` in ``signoff/pending``). A first stage
       whose gain follows a resistor ratio is needed, and it changes the
       equalisation that the lane and model rows were met with.
     - crossed note 3
   * - With every wire load doubled the trained margin at tt falls from
       0.685 to 0.540 UI (model estimate) while the eye is unchanged, because
       the even-to-odd sampling spacing shrinks from 69.2 ps to 65.3 ps and
       one phase code serves both slicers.
     - Recorded. Every corner keeps more than twice the 0.2 UI row at wire 2
       where it could be run.
     - layout estimate section 3
   * - At ss with doubled wire loads the CML-to-CMOS converter holds ck high
       for 9 ns from the start of a mixer sweep, so the model bench and the
       lane stop. A 3-fin first inverter moved the stall later in the sweep.
     - Open (``wire2_converter_ss`` in ``signoff/pending``).
     - c2c_dcc note 10
   * - At ff, 0 C and 0.735 V with the passives at 1.15 the operating point of
       the characterisation's slice check does not converge.
     - Open (``crossed_model_fast_passives_high`` in ``signoff/pending``).
     - crossed note 5
   * - On 20 boards of the margin spread, the byte logic's phase training
       left 0.04 to 0.20 UI less margin than the model's own centring of the
       same scan, the most at ss. At ss wire 1 nominal the logic's trained
       instant lay 2 to 9 ps from the even slicer's eye centre and up to
       11 ps from the odd one's, whose centres are about 7 ps apart.
     - Open (``logic_training_centre`` in ``signoff/pending``). Model note 10
       names two causes at ss, and their share was not measured. Every
       corner still meets the 0.2 UI row with the logic's codes.
     - spread note 4
   * - In a sign-off run beside other work (load 17 to 19 on 8 cores) the
       logic bench, 3.5 CPU minutes of work, ran past its 15 minutes, both
       logic rows ended as errors and the fault check found the logic row
       failing without its fault.
     - Every bench's ``minutes`` is set from its CPU minutes for a machine
       of 2 cores with the other benches beside it, as the comments in
       ``signoff/dq.toml`` give.
     - ``signoff/dq.toml``, ``signoff/dq_layout.toml``
   * - The byte logic maps to about 86,000 cells in the stock asap7 flow,
       10,420 of them tie cells of the reset flip-flops and about 4,100
       flip-flops in the receive and transmit rings of 16 pairs. The first
       run missed setup by 0.552 ns at slow, through the checker's error
       count, one merged sync register driving every gear clear and the
       reset recovery of the falling-edge registers, and cost 48 CPU minutes
       to the end of the clock tree.
     - Per-bit sync, gear-clear, reset and select registers, gear offsets
       registered from the timing word, and the alignment comparisons
       counted a word clock later. The third run reached -0.223 ns at slow
       after the tree and finished global routing. Open (flow rows in
       ``signoff/pending``): the transmit ring read, its launch-edge select
       and the serializer word outputs, and a run cost of 4,040 CPU seconds
       to global routing against the project's CPU budget of 15 minutes
       for the logic and flow together.
     - flow note sections 6 to 8

6 Findings on the trained lane, the layout estimate and the flow
----------------------------------------------------------------

The findings below come from reading the landed netlists, decks, RTL,
constraints and run records of the trained lane, from a sign-off run of it on
a clean clone, from the mixer deck at ss with doubled wire loads, from a stock
flow run on the kit's own design, and from a lane at ss on a mismatch and data
seed that no bench had used. The findings marked "clock path" are taken up
with the revision of the duty loop, the mixer seeds and the slicer clocks,
and stand open until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The lane bench took the characterisation and training that the model
       bench of the same sign-off run left in a locked folder, keyed on a
       digest of the inputs, so a missed input would hand one bench
       another's figures without a sign.
     - serious
     - Each of the model and lane benches characterises and trains in its
       own run folder; the shared folder, key and lock are gone.
     - ``tests/test_own_training.py``: the entry run with a fresh work
       folder writes nothing outside it and reads only the corner's
       header and netlist there, and each bench does its own work
   * - R32
     - The slicer, trim, aperture and DFE decks drive a 50% bench clock,
       while the slice's own clocks at ss are low for only 51.6 and 53.4 ps
       of each cycle, and the cal check skips every trim whose clocks differ.
     - serious
     - Clock path.
     - open
   * - R33
     - The mixer rows come from a mismatch-free sweep (largest step 1.09 ps
       at ss), while the lane's own sweep at ss has a 1.60 ps step and a
       0.009 ps near-reversal.
     - serious
     - Clock path.
     - open
   * - R34
     - The duty loop's trim adds current one way, the converter's output
       mean sits near the inverter trip, both clocks are high for 63 to 64%
       at ss, and the model's spacing comes from an unsettled deck.
     - serious
     - Clock path.
     - open
   * - R35
     - The ZQ comparator's reference is an ideal bench source.
     - moderate
     - Clock path revision (a divider in the IP).
     - open
   * - R36
     - clk_buf and the mixer bench count 16 fins a slicer and 6 on the
       dfe_mux, while the netlists hang 30 and 10.
     - moderate
     - Clock path.
     - open
   * - R37
     - The byte logic was about 86,000 cells after placement, with rings of
       16 pairs in every direction of every bit, eight training engines and
       sixteen slew units, all with reset; a stock flow run cost over 4,000
       CPU seconds before detailed routing.
     - serious
     - Eight bit slices and one controller: delay lines without reset, one
       training engine, one slew unit and one DAC adder for the byte, and
       synchronous reset on what a port can see. The byte came to 40,000
       cells after the floorplan against a budget of 25,000, which stands
       open (logic note 14).
     - ``make rtl`` (``runs/rtl/cells.txt``), the logic bench on the split
       byte (``runs/logic/tt.txt``), flow bench cells and CPU
   * - R38
     - The crossings were bounded at a quarter word clock (285.7 ps) with
       clock latencies ignored, while the worst crossing keeps 384 codes
       (214.3 ps) between the clocks' source pins.
     - serious
     - Superseded by R45.
     - flow bench
   * - R39
     - The serializer words left 142.9 ps for a bit clock tree that spread
       over the byte (125 ps alone in the third run).
     - moderate
     - Each bit's 1.75 GHz registers and its rx_q, tx_d and ck_div pins sit
       in its own hardened slice. The word is now launched a whole period
       ahead of tx_ser's load (R50).
     - flow bench timing of the slice block at slow and fast
   * - R40
     - The model's dielectric has no dispersion, so its long-channel pulse
       has less post-cursor and more precursor than the ladder's.
     - minor
     - Clock path revision (causal dielectric in the model).
     - open

7 Findings on the architecture revised after the trained lane
-------------------------------------------------------------

The revised architecture was checked again by reading and by synthesising the
landed modules before the lean byte was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R41
     - The CPU table counted the lane's read cost twice and relied on 8
       cores; at the sign-off runs' 2.3 to 3.1 CPU seconds a read bit the
       whole came to 270 to 294 CPU minutes.
     - serious
     - Every bench counted at its measured rate from one named whole run,
       and every bench's time-out sized for 2 cores with the other benches
       beside it.
     - README section 1 and the ``minutes`` comments of signoff/dq.toml
   * - R42
     - Nine full mixer sweeps a corner do not fit the CPU table.
     - serious
     - Clock path.
     - open
   * - R43
     - A flat byte of 25,000 cells would cost about two hours in the stock
       flow, and the floorplan adds a tie cell for every reset flip-flop.
     - serious
     - Cells counted after the floorplan; the slice hardened once and placed
       eight times, and the controller hardened as a second block, chosen
       from timed trials; the byte's port budgets count each block's own
       tree. The byte routes to 0 violations, but the flow costs about 290
       CPU minutes and more than CI's cut leaves it, so its rows stay open
       (flow note, sections 7 to 10).
     - ``runs/flow/trial_slice.txt``, ``runs/flow/trial_byte.txt``,
       ``runs/flow/trial_blocks.txt`` and the flow bench's cells and CPU
       seconds
   * - R44
     - The 2,500-cell slice budget was below the slice's contents.
     - serious
     - A delay line in place of a ring and storage without reset. The slice
       comes to 3,947 cells after the floorplan, still over its budget. A third
       attempt reached 3,549 but simulated too slowly for CI and was taken
       back out (logic note 14).
     - ``make rtl``
   * - R45
     - The crossing bound had the wrong sign for receive: with trees of 125
       and 60 ps it passed a 250 ps path in a 149 ps window.
     - serious
     - Every crossing bounded at 214.3 ps with both trees' propagated delays
       counted, and each a plain register-to-register path. The bound holds
       in the slice at fast and misses by 70 ps at slow; in the routed byte
       clk reaches the slice pins 196 to 256 ps after the bit clocks at slow,
       and the transmit crossing misses by 353 ps. Superseded by the rings
       of R49 and R53.
     - flow bench: the crossing bounds in the block's constraints and both
       trees' delays printed
   * - R46
     - Slicer benches cannot borrow the slice's measured clock.
     - moderate
     - Clock path.
     - open
   * - R47
     - A 53% high time leaves 67.1 ps of precharge where the slicer at ss
       needs 71 ps.
     - moderate
     - Clock path.
     - open

8 Findings after the byte's flow trials
---------------------------------------

The routed byte of the lean revision, its constraints, the ports between its
slices and its controller, and a clean-clone CI run were read once more. The
findings below changed the byte logic, its constraints and its benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R48
     - One slew unit, one trim-plus-tap adder and one alignment reduction for
       the byte made every slice send 146 nets to the controller, whose
       detailed router then took 100 CPU minutes and the byte's 127.
     - serious
     - Each slice does the arithmetic on its own state on commands from the
       controller: 22 nets from each slice, 37 broadcast nets and a select a
       slice (logic description, section 3). The controller fell to 4,736
       cells and routes in 24 CPU minutes, the byte in 29.
     - ``make rtl`` (``runs/rtl/cells.txt``) and the flow bench's net counts,
       global routes and CPU seconds (``runs/flow/trial_narrow.txt``)
   * - R49
     - clk reaches the slice pins 196 to 256 ps after the bit clocks, so a
       crossing bounded at 214.3 ps cannot hold.
     - serious
     - Rings of eight 8-bit entries at both 2:1 stages, placed by the timing
       word so that every entry is 1,536 codes old when read (logic
       description, section 5).
     - flow bench: both sides of every byte crossing at slow and fast;
       ``tests/gear_tb.sv``; the logic bench's alignment cases
   * - R50
     - The slice's bit-clock tree and a register with asynchronous clear used
       up tx_d's 142.9 ps.
     - moderate
     - A plain flip-flop on tx_ck_div drives each serializer pin, with the
       bit clocks' pins among their words at the slice's edge. Launched on
       the fall it still left the tree and the negative-edge register 216 ps
       at slow, so it is launched on the rise, a whole period ahead of
       tx_ser's load, from a copy of the read pointer taken on the rise
       before.
     - flow bench: the slice's and the byte's port slack at slow and fast
       (``runs/flow/narrow_runs.txt``); ``tests/gear_tb.sv``
   * - R51
     - The logic bench on Icarus and its planted-fault run took 12 to 25
       minutes each at the end of CI's critical path.
     - serious
     - The cases run on Verilator, the reset test in Icarus, and the flow
       bench is listed first.
     - logic bench CPU seconds (``runs/logic/b16952f.txt``,
       ``runs/logic/fault_slew_carry_b16952f.txt``)
   * - R52
     - tests/test_spread.py compared a margin to sixteen digits.
     - serious
     - Compared within a relative 1e-9.
     - the test itself, with both values and a factor of 2 and a sign
   * - R53
     - A ring bounded at one bit-clock period has no room on transmit at
       slow, and hold false paths would hide a ring one entry short.
     - serious
     - Every entry 857 ps old at the source pins after the start spread,
       rewritten 1,821 ps or more after its last read, both sides bounded in
       the SDC with both trees propagated, no false path. The gear clear's
       release is bounded on its own path, because sync leaves the slice on
       the same clk edge and the divider starts from it.
     - flow bench crossing figures; the bench fails on a false path or an
       unbounded crossing
   * - R54
     - The flow target was below what the blocks cost.
     - serious
     - Controller hardened beside the slice after a timed trial of both
       choices: 78 CPU minutes and 29 minutes of flow wall time, against 72
       and 39 with the controller flat.
     - ``runs/flow/trial_narrow.txt`` and the flow bench's CPU seconds
   * - R55
     - The plan's CPU targets could never close a budget of 240 CPU minutes.
     - moderate
     - A budget of 350 CPU minutes and 80 minutes of wall time on 8 cores,
       with the specification's aim of 30 minutes listed as the distance
       still to go.
     - README section 1 and ``ci_cpu_budget`` in signoff/pending
   * - R56
     - No block decoded rx_phase and tx_phase to the mixers' 26 lines, so a
       trained code could not set its mixer.
     - serious
     - phase_decode in each slice registers both decodes, and the benches
       take their pins from its table.
     - ``mixer_decode`` row of the ``mixer`` bench, tests/test_mixer_lines.py
