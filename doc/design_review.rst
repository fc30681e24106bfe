Design review
=============

1 Findings on the plan
----------------------

The plan was read by reviewers who had no part in it, each working concrete
cases through it at the worst corner. Every finding below was taken into the
plan before design started. The table gives the failing case, its severity,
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
     - Logic bench, not built yet.
   * - R3
     - The tap (40 to 80 mV) plus 3 sigma of path offset clips a ±80 mV DAC,
       and a wrapping sum puts the threshold 80 mV off.
     - serious
     - 8-bit two's-complement threshold DAC of ±160 mV, preamp gain at most
       2.0, and a saturating trim-plus-tap sum.
     - ``thresh_dac`` range in the ``slicer`` bench. The lane saturates the
       sum. The logic's saturation flag is not built yet.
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
     - Open. The first-cut interpolator has binary-weighted units, and its INL
       is 9.1 degrees at ff in the ``mixer`` bench. The model's centring-error
       run is not built yet.
   * - R6
     - The timing budget started from the zero-height eye, which leaves only
       0.11 to 0.15 UI of margin once the slicer's 20 mV is counted.
     - serious
     - The budget starts from the eye at the decision height.
     - Model bench, not built yet. The lane prints the eye at the threshold.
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
     - Not built yet. The lane bench searches the latency of its words.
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
     - Not built yet.
   * - R11
     - A self-synchronising PRBS7 checker passes an all-zero stream.
     - moderate
     - A window passes only with at least 32 ones and 32 transitions.
     - Logic bench, not built yet.
   * - R12
     - A 10 mV sense offset in the duty loop is 0.75% of duty per sigma at ss.
     - moderate
     - Sense at the slicer clock pins and swap the sense inputs.
     - Open. The duty loop senses at the clock pins, but the input swap is
       not built. The ``mixer`` bench prints duty over 8 seeds.
   * - R13
     - The duty filter starts at a rail and needs 2 to 15 ns, more than the
       spare bits of a 300-bit run.
     - moderate
     - Runs of about 400 bits, with the duty filter started from the value of
       the same bench's settling run.
     - ``lane`` bench prints bits simulated and each duty filter node's
       distance from its end value at the first compared bit. The filter
       starts from the mixer sweep's settled value but was still 48 to 61 mV
       from its end value at the first compared bit in the sign-off run of
       commit 221c75b, so the start is not yet as settled as planned.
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
     - Model bench, not built yet.
   * - R17
     - The first CPU table left out the model, lane16, logic and faults.
     - moderate
     - The table was redone and the lane's transients run side by side.
     - The ``lane`` bench prints CPU seconds per bit.
   * - R18
     - A stuck comparator ends both ZQ searches at end codes and loads about 31.
     - minor
     - A search that ends on an end code keeps the reset code and flags.
     - Logic bench, not built yet.

2 Cases from a second reading
-----------------------------

A second reading of the plan, with nothing simulated, raised the cases below.
The table gives each case that held for the plan, how it stands, and where it
is covered.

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
     - Not built yet (training logic).
   * - 2
     - Sync handed to ck or ckb by phase[7:6] ignores the mixer's own delay
       (45 to 90 ps), so the divider's start cycle near a quadrant boundary
       changes with corner.
     - Sync is launched from a replica of the mixer and buffer path held at
       code 0, and the handoff is checked on transistors at the boundary codes
       at every corner.
     - Not built yet (sync handoff).
   * - 3
     - The timing word spans 128 UI while PRBS7 repeats every 127 UI, so word
       alignment can lock a bit one whole pattern away with every checker
       clean.
     - Align on PRBS15, move bits only later towards the latest bit, and flag
       a bit that needs more than a few UI.
     - Not built yet (word alignment).
   * - 4
     - The ±160 mV threshold DAC holds the tap and the path offset, but not
       the sweep of vertical centring, which must reach a failing edge on both
       sides of the eye.
     - Centring uses a per-bit adjustable VREF whose range reaches both
       failing edges on either channel; the slicer DAC keeps trim and tap.
     - Not built yet (per-bit VREF).
   * - 5
     - The ZQ legs were sized for resistor and transistor spread alone, so a
       3 sigma comparator offset at ss can push one search to an end code.
     - The leg range covers a 3 sigma comparator offset, and the search runs
       with ±30 mV forced on the comparator at every corner.
     - Fixed. The ``zq`` bench runs both offsets at every corner, and the rows
       ``zq_offset_pos``, ``zq_offset_neg`` and their flags hold them.
