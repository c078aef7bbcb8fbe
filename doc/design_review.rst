Design review: cases from the second review of the plan
=======================================================

Cases that held for the plan, in the project's own words. Each names the run or row that now shows it,
and what was built against it. The first review's findings DR1-DR10 are in the review table
(doc/review.md).

1. Boost release counted from the last recovery
-----------------------------------------------
The plan's boost_late_ns started at the output's *last* entry into 1.000 V +-1% before the next edge.
Every boost firing needs the output near 970 mV, outside that band, so the last entry always follows the
last firing and a boost that chatters for microseconds read 0 ns. The load-step bench now starts at the
output's *first* entry into the band after the edge has ended and sums all boost conduction from there
to the next edge (both edges added); no entry prints no figure, so the row fails. Run: load_step, row
r2_boost_release, at every corner with 100 and 500 pF. The model's record must use the same definition
(listed with the model's rows in signoff/pending).

2. Rz in series with OUT1 blocks the hand-over charge
-----------------------------------------------------
With Rz between Cc and the gate-side node fed by the boost and the detector, their hand-over charge
(Cc times the gate's jump, about 2-3 pC) had to pass 60-95 kOhm: OUT1 would hit a rail, the stage's
current would run away, and the lift would be undone on release. Built instead: Rz on the OUT1 side,
the Rz-Cc node brought out as the inner port CCN of ea_cs, os_detector and boost, and both hand-over
currents applied there. The boost's CCN sink is a replica of the PMOS that feeds the gate (3/4 of its
current, under the Cc / (Cc + C_gate) ratio), so it tracks the gate current at every corner; the
detector's CCN copy sits behind a dead zone, off at idle. Runs: load_step (boost firings per edge, gate
1 us after each edge, boost charge per edge), rows r2_undershoot, r2_overshoot, r2_boost_release.

3. The overshoot detector is a second linear loop
-------------------------------------------------
The detector is always biased: VOUT, C2, its mirror, GATE and the follower form a loop with a gain near
2 at mid frequencies. Breaking the loop only at the OTA's input would leave it closed. The top level now
takes one sense line, VSNS, into the error amplifier, the detector and the comparator; loop_ac breaks
that line (Tian's two-injection probe), so every return path is open at once, and reports the smallest
phase margin over all unity-gain crossings (there are up to three: the main loop near 150-270 kHz and
the detector path in the MHz range). Row r3_phase_margin.

4. A trim code found cold is wrong hot
--------------------------------------
A DAC current that scales with the first stage's bias, into a pair in weak inversion, corrects an offset
in proportion to absolute temperature, while the pair's threshold mismatch does not follow: a code found
at -40 C over-corrects at 105 C (10 mV becomes 16 mV). The comparator now trims a voltage, not a
current against gm, so that the input-referred step stays constant over temperature (see ip/comparator.sp
and ip/trim_dac.sp), and the trip_reuse bench calibrates at -40 C and measures at 105 C with that code,
and the reverse (project rows trip_reuse_cold_code_hot and trip_reuse_hot_code_cold).
