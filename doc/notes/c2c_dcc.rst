CML to CMOS converter and duty-cycle loop
=========================================

1 Operating point of the first cut
----------------------------------

The first cut AC coupled each side into a self-biased inverter chain with weak
cross-coupled inverters between the sides. With static clocks at t = 0 the
whole chain sits at its trip point, and the cross-coupled pair made the
operating point fail ("timestep too small") in most decks. The cross coupling
was removed, and the mixer decks add ``.option rshunt=1e9`` and start the loop
filter nodes with ``.ic`` (sense_p and sense_n at vdd/2, ctrl at 0.6 vdd). With
both, the 20 operating points tried at each corner with the AC-coupled
converter (five mismatch draws, four codes) converged, where either one alone
left failures. The DC-coupled converter of section 2 has run every mixer deck
since with the same two measures.

2 Single-ended slicing moved the phase after each code change
-------------------------------------------------------------

Each side sliced its own AC-coupled input against a fixed trip point. A code
change moves the mean of the interpolator output by about 1 mV, and the
coupling (10 kohm, 20 fF) carried that into the slicing level over 0.2 ns, so
the ck edge kept moving by 0.2 ps to 0.4 ps for several cycles after a change.
Each side is now a mirror-loaded pair that compares inp with inn directly.

3 Duty loop acting on ck
------------------------

The loop first trimmed the p side, so every change of ctrl moved ck and the
loop's settling showed up in the phase sweep as a drift of 0.03 ps to 0.2 ps a
cycle. The loop now injects current only into the n-side output (Npull, with
Npush fixed on the p side to match at the nominal ctrl), so ck is set by the
interpolator alone and ckb follows it by half a cycle.

4 Loop stability
----------------

With 1 pF on ctrl the loop needed more than 15 ns to settle. With 100 fF it
oscillated between 33% and 62% duty, because the duty sensitivity to ctrl was
about 5 times the first estimate. 400 fF with 10 kohm and 100 fF sense filters
settles in about 6 ns at tt.

5 Amplifier offset in the even-odd spacing
------------------------------------------

The first duty amplifier was a plain 5-transistor amplifier, so its offset
(dvt_ota, dvt_mirror) went straight into the spacing, and its 400 fF on ctrl
gave a loop time constant near 16 ns (ctrl moved 40 mV for 1.3% of spacing,
about 0.45 V of sense difference per volt of ctrl). The mixer bench at tt on
commit a136924 read 48.3% to 53.0% over its 8 seeds, and the ss run was not
settled at 8 ns. The amplifier is now chopped at ckp/8: the inputs are swapped
and the mirror diode and output change sides with them, so the pair's and the
mirror's offsets change sign every 571 ps and average out on Cint. Its pair
and load are stacks (two and three devices) for a DC gain near 40, the load is
slvt so that its zero-input level sits near vpush, and Cint is 80 fF.

6 Chopper cost
--------------

Swapping the roles of the diode and output nodes carries their charge onto
Cint at every chop edge. With the load diode level 90 mV away from the level
ctrl needed, a static chopped-amplifier run (ideal sense inputs, ctrl held)
showed an effective gain of about 11 instead of 40 at ckp/8, and the loop at tt
settled at 49.1% with no mismatch. Moving the zero-input level of the
amplifier to vpush (slvt load) removed most of it. The same runs showed that
the 7 GHz triangle at the amplifier inputs (25 mV peak to peak) shifted the
offset by less than 1 mV, but a second RC section (10 kohm, 25 fF) was kept to
take it to about 2 mV.

7 Trials that failed
--------------------

Each of the changes below was run on the mixer-only duty deck over the seeds
cedar, elm, hazel and none, at tt and then ss, and withdrawn.

* A replica diode stack that set vpush to the amplifier's own level raised the
  push to about 14 times its first value. At tt the spread fell to 1.1%, but at
  ss both sides lost their edges (ck and ckb stuck at a rail).
* The same replica gated by the sense nodes closed a second loop of the wrong
  sign: as the ck duty fell the replica current fell, vpush rose and the push
  cut the duty further, until ck stopped.
* NMOS push and pull devices, and a PMOS-plus-NMOS pull, gave a trim in both
  directions, but at ss the sides stopped toggling for the first 2 to 14 ns of
  every run.
* A two-stage amplifier (chopped first stage, PMOS second stage, 25 to 40 fF
  Miller capacitor) had the DC gain, but the first stage slewed on the start
  error and the loop rang for more than 14 ns, with ckb lost in some cycles.
* Push and pull devices of 4 fins doubled the trim range and cut the spread at
  tt to 0.8%, but at ss the p side of seed cedar stayed high.

8 Trim range
------------

The push and pull devices are those of the first cut (2 fins, vpush at 0.6
vdd). Seeds whose converter sides differ most need a pull weaker than zero, or
a ctrl below the amplifier's output range, so the loop stops at an end. In the
mixer bench at tt (``signoff sim``, schematic) elm stopped at 48.17% and hazel
at 48.70%, while the other six seeds lay between 49.53% and 49.94%. At ss the
bench read 48.14% (elm, ctrl at 0.52 V in the duty deck) to 52.75% (cedar,
ctrl at 0.30 V), a spread of 4.61%, against 4.69% at tt before the chopper.
At ff it read 48.60% (elm) to 50.01% (cedar), a spread of 1.41%.
A trim that reaches both ways without losing the sides at ss is still open.
With the smooth bench clocks (lane cost note, section 8) the mixer bench of
the sign-off run of commit 7554c2f read 48.08% (elm) to 54.21% (cedar) at ss,
a spread of 6.12%.

The pair-offset runs of the mixer bench at ss gave reversals at the quadrant
boundaries with +30 mV on one interpolator pair (-2.91 ps at code 128 and
-2.62 ps at code 0 with pair a, -2.23 ps at code 64 with pair b). These runs
start the duty loop cold and measure after 1.5 ns, and ctrl moved by up to
0.1 V over them. Whether the reversals come from the new loop or were there
before was not checked, because no earlier ss figures of these runs were at
hand.

9 What is left at tt
--------------------

Over the six seeds that stay inside the trim range the spacing at tt lies
0.06% to 0.47% below 50%. With no mismatch the duty deck settles at 49.54%, and with
ctrl forced so that ck and ckb have equal mean levels the spacing is 49.6%, so
about 0.4% comes from the sense itself: equal duty at the two pins is not
equal spacing of their rising edges when the interpolator output is not
half-wave symmetric. The chop leaves a per-cycle spread of the spacing of
0.50% peak to peak over two chop periods at tt (worst seed). The ck edge also
moved: the largest code step rose from 0.87 ps to 1.08 ps at tt. The likely
cause is the chop divider, whose load on ckp depends on its state; this was
not checked.

10 Converter stall at ss with doubled wire loads
-----------------------------------------------

The model bench at ss with every wire load doubled (runs/wire2/model/ss/wire2)
stopped in the characterisation's receive mixer sweep, which found no ck edge
in its first slot. The sweep's waveform shows the interpolator output swinging
0.28 V throughout, while ck rose once at 0.37 ns and then stayed high until
9.5 ns. A probe of the same deck (the sweep deck of that run, commit 22d9d47,
rerun by hand for 2.5 ns) with the converter's inner nodes saved showed
mp_o swinging from 0.21 V to 0.52 V but y1p, the first inverter's output,
reaching only 0.34 V in each half cycle, so ckp never fell. The p side has a
fixed push current and no loop acts on its level, and with the doubled wire
on y1p the rising half of the first inverter no longer completes in 71 ps at
ss. Starting the duty loop's filter nodes at their settled ss values did not
change this.

A first inverter with 3 PMOS fins in place of 2 on both sides made ck run
from the start of the sweep in the same probe. A model bench at ss with wire 2
on commit 9d5da60 (blocks as in 22d9d47) with that size change ran further,
but ck then stalled low for 3.3 ns in two later parts of the same sweep (from
10.3 ns and from 32.9 ns), with ckb's swing reduced as well. The size change
was taken back, and the mixer bench was not run with it. The case is listed as
``wire2_converter_ss`` in ``signoff/pending``. A converter with the margin to
run at ss with doubled wire loads needs its p-side level set against the
inverter threshold, not only a faster inverter.
