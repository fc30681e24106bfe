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

5 Offset cancellation not built
-------------------------------

The duty sense amplifier is a plain 5-transistor amplifier. Its inputs are not
swapped, so its offset (dvt_ota, dvt_mirror) goes straight into the even-odd
spacing. The mixer bench prints the spacing over 8 seeds with these parameters
drawn, so the cost is measured rather than removed.

6 Duty loop too slow at ss, open
--------------------------------

The duty figure of the mixer bench is taken 8 ns after start with the loop
started at ctrl = 0.6 vdd. With mismatch the loop needs ctrl between 0.32 V and
0.47 V, and at ss it is still moving at the end of the run (one seed went from
62% to 55.9% over the last 6 ns). The bench printed a worst duty of 53.0% at
tt, 55.9% at ss and 52.1% at ff, and the ss figure is not a settled value. A
faster loop (less than 400 fF on ctrl) was not tried after the loop was moved
to the n side.
