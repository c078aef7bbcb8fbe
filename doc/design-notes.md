# Design notes

Each failure met while building the first cut, with its cause and fix. Runs named here are plain ngspice
runs of the schematic made while designing (one block or the core at one corner), not CI runs, unless
they say so.

## Weak-pull-up device rejected by the models at ss, -40 C
- Seen: every ss_cold run of the core stopped with "Fatal: Pclm is not positive" for the BIAS_OK pull-up
  (pfet_01v8 W=0.42 L=20).
- Cause: that W/L falls in a model bin whose parameters go out of range at ss, -40 C.
- Fix: two W=0.42 L=10 devices in series (same current, about 0.5 uA); runs at all three corners.

## Standard-threshold PMOS loads starve the error amplifier at 1.62 V
- Seen: hand sweep at tt: pfet_01v8 W=4 L=4 needs Vsg = 1.18 V at 1 uA (its |Vth| is about 1 V).
- Cause: with that load OUT1 sits 1.18 V below VIN, 0.44 V at VIN = 1.62 V, under the pair's source
  (about 0.3-0.4 V plus Vdsat): the output-side pair device would run in triode.
- Fix: the OTA's mirror load and the common-source stage are pfet_01v8_lvt (Vsg 0.66 V at 1 uA); the
  stage has the load's current density so that OUT1 sits where the mirror does.

## The detector's copy into CCN was on at idle and pinned the loop
- Seen: core at tt, no load: VOUT 0.376 V, GATE at 0 V, CCN 0.2 V above OUT1.
- Cause: the dead-zone mirror (L = 1) drew 1.9x its width ratio at 1.4 V of drain (DIBL), more than its
  PB feed, so the copy PMOS sourced about 2 uA into CCN; through Rz that held OUT1 high and the stage off.
- Fix: L = 2 for the detector's mirrors, a feed of twice the dead-zone mirror's idle current, and a
  standard-threshold copy PMOS (a lvt copy still leaked 8 nA, about 0.8 mV of output offset). CCN and OUT1
  now sit within 0.1 mV at idle.

## A lvt boost switch leaked onto the gate at ff, 105 C
- Seen: loop_ac-style run at ff_hot, no load: VOUT 1.010 V, loop gain 24 dB at DC, OUT1 near VIN.
- Cause: the boost's series switch (pfet_01v8_lvt, W=20 L=0.35) leaked several uA into GATE with
  Vsg = 0 at 105 C; the stage's 5 uA sink could not hold the no-load gate (about 0.49 V there).
- Fix: a standard-threshold switch (pfet_01v8 W=20 L=0.5). DC gain 64 dB at ff_hot, no load.

## The boost's CCN sink pulled the gate down
- Seen: core at tt, 100 pF, 0 -> 10 mA with a stand-in comparator: VOUT fell to 0.459 V; GATE dropped
  from 0.71 to 0.30 V when the boost fired.
- Cause: the CCN sink was an NB mirror, larger than Cc / (Cc + C_gate) of the PB-mirrored gate current;
  with Cc (8 pF) far above C_gate, CCN carried GATE down with it.
- Fix: the CCN sink is a copy of a replica of the PMOS that feeds the gate, at 3/4 (below the 0.84 that
  the capacitor ratio gives), so it tracks the gate current over corners and can never outweigh it.
  Undershoot 97 mV in the same run.

## A short poly sense resistor halved the boost
- Seen: undershoot grew from 97 to 135 mV (tt, 100 pF, stand-in comparator) once a sense resistor went
  into the boost's source.
- Cause: res_high_po_0p35 l=0.5 is 1.46 kOhm (its ends dominate), 60-90 mV of degeneration.
- Fix: res_high_po_2p85 l=1 (257 Ohm at tt), and the limiter widened to W=60 (about 90 uA at tt).

## ngspice control: '>' in a let is a redirect
- Seen: the start-up bench printed no final code ("ambiguous output redirect").
- Cause: in a .control block, `a > b` is read as output redirection.
- Fix: the benches use `gt`, `ge`, `le`.

## The boost chatters on the ramp (r2_boost_release, open)
- Seen: load_step at tt, 500 pF: the boost fires three times on the 0 -> 10 mA edge; after each firing the
  output rises to 1.03-1.07 V, then falls back as the load keeps growing. The last firing starts 6 ns
  after the edge has ended, while the output, on its way down from 1.05 V, has just passed through the
  +-1% band: boost_late_ns 7.6-11 ns (25 ns at ff_hot, 500 pF).
- Cause: each firing lifts the gate at about 14 mV/ns for the 4-6 ns that the comparator takes to release,
  plus the follower's lag, so the lift overshoots the load's need; the boost is a bang-bang tracker of the
  ramp, and the tracking continues past the edge's end.
- Attempts: boost 93 uA (tt: 0 ns at 100 pF, 7.6-11 ns at 500 pF); 62 uA (7.7 and 10.9 ns, more firings:
  worse); detector gain and Rz retuned for the loop (7.6 ns). Listed in signoff/pending.

## Rz on its textbook value lifted the loop gain back above 1 in the MHz range
- Seen: loop_ac at tt, 100 uA, 100 pF: three unity-gain crossings, the last at 6.6 MHz with 38.6 deg.
- Cause: Rz = 95 kOhm places its zero on the no-load follower pole (about 280 kHz at 500 pF); at 100 uA
  that pole has moved to ~5 MHz, and above the zero the main loop's gain stays flat near 1 until the gate
  pole. The loop bench's first version also wrapped the phase wrongly (a crossing with +5 deg read -175
  deg of margin); it now takes 180 deg less the distance of the phase from +-180.
- Fix: Rz = res_high_po_0p35 l = 50 um (written as 55 kOhm at first; 50.7 kOhm at tt by an op run, zero
  near 0.74 MHz); smallest margin 59.7 deg at tt, 47 deg at ss_cold (63.0 and 47.4 deg interpolated).

## The detector's own loop had too little margin
- Seen: loop_ac broken in the sense line, tt, 100 uA, 100 pF: 33 deg at 7.2 MHz with the detector at
  k = 12 (gate mirror over diode) and 0.33 uA in its diode.
- Cause: the detector's small-signal loop gain is k C2 / C_gate,eff (about 2) and its diode pole is
  gm_D / C2; their product is fixed by the gate sink's idle current, so that loop crosses in the MHz range
  with the follower's pole near it. A series resistor with C2 made it worse (24 deg).
- Fix: k = 6 with about 0.5 uA in the diode (0.52 uA, op at tt) and C2 = 3 pF; with Rz above: 59.7 deg at
  tt, 47 deg at ss_cold (63.0 and 47.4 deg once the loop bench interpolates its crossings, see below);
  overshoot 111 mV at tt and 145 mV at ff_hot (100 pF, limit 150 mV).

## Comparator, trim DAC and divider (first cut)
Each found on the comparator's own benches (comp_delay, trip, trip_reuse) at tt unless named.
- Single W=4 and W=8 DAC devices carried 1.11x and 1.18x the current per width of the W=2 unit (narrow-width
  effect); nf=5 fingers were 14% off. Fix: only W=2 units, in series and parallel stacks or as instances.
- The trim step came out 1.72 mV, not 1.42 mV: the body effect multiplies the source-degeneration trim by
  n = 1.2. Fix: R_deg sized with n included (step 1.406 mV at 27 C).
- A PB-biased PMOS current source as the second stage's load gave +9.6 mV of systematic offset (PB against
  NB ratio, drain voltages, DIBL). Fix: resistor-averaged low-threshold loads.
- A plain mirror load put the mirror's pole in the fire path, and filtering its gate held the idle state
  (16 ns). Fix: the same averaged load.
- The standard PMOS (|Vth| about 1 V) in the first output inverter needed Y to swing about 0.7 V. Fix: a
  low-threshold replica device.
- The replica inverter's NMOS starver (W=1 L=2) fell from 0.7 to 0.1 uA at ss_cold: +4 mV of offset. Fix:
  the NB unit as starver and the load's L in the replica (offset within 0.5 mV from -40 to 105 C).
- A minimum-size starver (0.6 uA) in the second inverter made the delay 6.2 ns. Fix: W=2 (about 5 uA).
- Parked on its threshold during calibration, two inner nodes rested mid-rail and the plain gates after
  them drew 10 uA (23.9 uA in one sample). Fix: a keeper latch; L=8 starvers keep its hysteresis at 0.2 mV.
- A 2 uA first stage was too slow (load resistance times node capacitance). Fix: twice the current, half
  the load resistance: 2.6 -> 1.1 ns for that stage.
- A fast edge kicked TAP by 4 mV through M2's gate into the divider's 63 kOhm. Fix: a MIM on TAP.
- A bench slip: the 10 MOhm first tied to ground instead of across the bias source, so NB carried 0.93
  instead of 1.11 uA; with it corrected the rest current rose to 15.6 uA and the step to 1.69 mV. Fix:
  tails and R_deg re-sized on the corrected bias.

## ngspice control: i() of a current source is no vector
- Seen: the start-up bench, once it carried a load step during calibration, voided every run: "no such
  function as i" while taking the step's current out of the supply current.
- Cause: a transient saves no branch current for an independent current source; i(name) exists only for
  voltage sources (and inductors).
- Fix: the step's current source hangs from VOUT through a 0 V ammeter, and the bench reads the ammeter.

## The loop bench read each crossing at the sample after it
- Seen: at a design-review reading of benches/loop_ac.sp, the unity-gain frequency and the phase were
  taken at the first AC point past the crossing (50 points a decade, 4.7 % apart): the frequency read up
  to 4.7 % high, an error towards passing the 150 kHz floor (151.4 kHz at tt, 100 pF, no load).
- Cause: the crossing search stored f[k] and ph[k] of the point after the sign change of |T| in dB.
- Fix: frequency and phase (and |T| at the -180 deg crossing) interpolated between the two points,
  linearly in dB against log f. At tt, 100 pF, no load: 150.3 kHz; the floor row now misses at tt too
  (148.6 kHz at 10 mA); smallest margin 63.0 deg at tt, 47.4 deg at ss_cold (signoff sim loop_ac, schematic).

## Corners and crossings of the main loop (schematic)

Runs named here are quick decks of the whole regulator with the trim code held at 10000 (no calibration),
load step 0 -> 10 mA -> 0 with 100 ns edges, at tt (1.80 V, 27 C), ff (1.62 V, 105 C, res and cap low) and
ss (1.62 V, -40 C, res and cap high), made while designing; the CI figures are in the README.

### The loop wound the gate down after the falling edge (CR3)
- Seen: ff, 1.62 V, 500 pF: the output peaked at 1.152 V and then fell only through the 25 uA bleed
  (50 mV/us) while the loop drove the gate from 0.70 V to 0.315 V, 185 mV below its no-load level of
  0.50 V. The output crossed 970 mV 5 us later and the boost fired.
- Cause: a follower sources only. With the gate below its no-load level nothing pulls the output down but
  the bleed, and the integrator (OTA into Cc) keeps winding while the output stays high.
- Attempt 1: a native sensor at the pass array's Vgs, whose drain rises when the follower is cut off,
  switching a clamp from OUT1 to VOUT. Its source at VOUT limits OUT1 to about VOUT, which at 1.62 V is
  where the common-source stage only starts to conduct: the gate still fell to 0.375 V.
- Attempt 2: a replica of the common-source stage at a fifth of its width against half its share of the
  sink, flagging a starved stage and switching a sink on VOUT. The windup stopped (gate 0.47 V, output
  low point 0.983 V at ff), but the sink stayed on until OUT1 came back and at tt, 500 pF the output still
  rang down to 0.969 V.
- Fix: a flag from the error amplifier itself (ea_ota's OVH: a copy of the VOUT side's current against
  1.2 times half the tail, high when the output is about 15 mV above VREF) switches an NMOS sink on VOUT
  (ea_cs). The sink acts while the output is high and lets go at the band. Gate low point against no-load
  level: 33 mV (ff, 500 pF) and 15 mV (tt, 500 pF); the output's low point 0.984 V and 0.990 V. It also
  cut the overshoot at 500 pF (ff 151.6 -> 119.1 mV, tt 113 -> 86 mV).

### Phase margin at slow, cold and high supply (CR6)
- Seen: loop_ac, ss, -40 C, 1.98 V, 100 uA, 100 pF: 43.0 deg at the third unity-gain crossing, 8.4 MHz.
  The loop gain falls through 0 dB near 250 kHz, comes back to +8 dB between 1 and 6 MHz and crosses again
  at 8 MHz.
- Cause: above Rz's zero the main path's gain is flat (gm_ota Rz), and the detector's path integrates on
  the gate (k gm_D / s C_gate); together they stay above 0 dB until the follower's pole at 100 uA.
- Fix: Rz 50 -> 31 kOhm. Rz 25, 35, 40 kOhm gave 71.7, 56.9, 48.0 deg, but every step down in Rz raised
  the overshoot at ff, 1.62 V (Rz couples OUT1 to CCN when the detector pulls the gate: the stage pushes
  back): 147.6 mV at 50 kOhm, 158.7 mV at 25 kOhm. A 5 pF capacitor from OUT1 to VIN slows OUT1 on those
  events and took back most of it (152 mV at 25 kOhm); with the overshoot sink above, 30 kOhm and 5 pF
  give 53.3 deg at that crossing and 49.0 deg worst (ff, 500 pF, no load), overshoot 147.2 mV (ff,
  100 pF) and 119.1 mV (ff, 500 pF). 10 pF lowered the loop's crossing to 101 kHz and let the output ring
  through 970 mV after the overshoot.

### The mirror load set row 1's offset (CR5)
- Fix: the OTA's lvt mirror at W = L = 8 (was 4), the common-source stage at W = 40, L = 8 to keep the
  mirror's current density. Figures in doc/mismatch.md.

### The boost over-lifted the gate on the rising edge (CR4)
- Seen: tt, 100 pF: four firings, the output at 1.10 V after the last and 44 mV high 1 us later.
- Cause: each firing runs on for the comparator's release delay, 4-6 ns at about 10 mV/ns of gate, and
  the last one lifts the gate past its 10 mA level; the loop then needs microseconds to take it back.
- Attempts: the CCN sink ratio (3/4 of the feed) at 0.6, 0.8, 0.85, 0.9 (fewer firings and no over-lift at
  0.9, but the undershoot grew from 98 to 140 mV at tt and to 187 mV at ff); the limiter at 45 uA
  (undershoot 149 mV at ff).
- Fix: a charge bucket in the feed, 12 pF behind about 2.6 kOhm (the replica side scaled by 3/4), so that a
  firing draws at most a few pC whatever the comparator does: at tt the over-lift fell from 44 to 14 mV and
  the rising-edge peak from 102 to 47 mV; the undershoot stayed at 96 mV (tt) and rose from 118 to 121 mV
  (ff, 100 pF). Buckets of 4 and 8 pF cut the over-lift further but raised the undershoot to 147 and
  128 mV at ff. The sense resistor moved from the limiter's source into the gate feed (V(SG) - V(GATE)),
  because the bucket's resistor carries only the refill.

### The overshoot at fast, hot and low supply (CR2, dr4_gate_pull): three attempts, still over budget
- Seen: at ff, 1.62 V the gate at 10 mA sits 346 mV above its no-load level; with 100 pF the output
  rises 147 mV while the load current ramps down, most of it in the edge's last 20 ns when the follower's
  current falls towards the bleed, and the detector pulls the gate only 60 mV within the edge (budget
  200 mV).
- Analysis: the detector's small-signal gain, k gm_D / C_gate, and its large-signal pull, the idle sink
  times exp(dV_D / n U_T), are both set by its idle sink current, and the node D follows the output with a
  ratio near 1: within the edge the output has risen only 40-70 mV, so the sink is at most 4-8 times its
  3.9 uA idle. More idle current raises the detector loop's crossing towards the follower's pole at
  100 uA, where row 3 is already worst.
- Attempt 1: the CCN copy's dead zone halved and its ratio set to 3 (xmp0 W = 8, xmpc W = 24): 135.6 mV at
  500 pF but 169 mV at 100 pF (CCN pushed the gate back up through Cc).
- Attempt 2: a second, dead-zone gate sink (the copy's excess mirrored x8 and x16 onto GATE): it engaged
  after the peak and pulled the gate far below its no-load level (0.10 V), with the peak unchanged (152 mV).
- Attempt 3: 50 units in the pass array (2.5 mm): the 0 to 10 mA gate span fell only from 346 to 323 mV,
  and the overshoot rose to 165 mV with the larger gate.
- Best: 147.2 mV at 100 pF, 119.1 mV at 500 pF (quick decks, ff, 1.62 V), within row 2's 150 mV but not
  the 120 mV aimed at for the drawn path; dr4_gate_pull stays listed.

### The pass array was too heavy once drawn (row 2 at ff, 1.98 V and 1.62 V)
- Seen: load_step at ff_hot, 100 pF, with the drawn 1.5 mm array: undershoot 156.0 mV, against 139.6 mV
  in the same deck with the array's schematic. The extraction puts 235 fF of wiring on GATE (86 fF to VIN,
  75 fF to VOUT, 74 fF to VSS); the top level had estimated 350 fF, which the extraction replaced.
- Cause: every fast event (the boost's lift, the detector's pull) moves the gate's whole capacitance, and
  the gate's 10 mA level moved 30 mV higher with the drawn 5 um fingers (narrow-width threshold).
- Fix: 1.0 mm (20 units of 10 x 5 um): at ff, 1.62 V, 100 pF (quick deck with the drawn parasitics scaled)
  the undershoot fell from 118 to 91 mV and the overshoot from 157 to 146 mV; 0.75 mm gave 77 and 142 mV
  but a larger over-lift. The gate still sits 0.48 V below VIN at ss, -40 C, 1.62 V, 10 mA. The schematic
  now repeats the drawn fingers one by one.

### A current-comparator output chain (CR1): fast, but its offset moved with BOOST_EN
- Attempt: the starved inverters after Y replaced by a current comparator at Z1 (the replica of the load
  against PB units through a mirror of 1 unit while calibrating and 8 in operation). Schematic with wire
  loads: 3.4-3.8 ns at every corner and crossing, rest current 13.0 uA at tt.
- Failure: trip over 20 mismatch samples at ff_hot: the untrimmed trip spread from 957 to 992 mV (the
  starved first cut: 964 to 973 mV), seven searches ended at code 0 or 31, and in seven samples the
  calibrated comparator never fired on the trip ramp (two of 20 at tt). The threshold is set by a ratio of
  minimum-size units whose count changes between calibration and operation, so the code found while
  calibrating does not hold when the boost is armed.
- Drawn: a first drawing gave 14.1 / 16.1 / 12.8 ns extracted (tt / ss_cold / ff_hot); a compact redraw
  (the fast path in one line, resistors over the pair, short risers) 7.2 / 7.9 / 7.1 ns, against 6 ns.
- Decision: the starved first cut is kept, because its calibration holds (row 7 over 20 samples at ff_hot:
  967.4-969.5 mV), and CR1 stays open. With 3-5 fF a node its delay is 6.6 / 8.9 / 7.7 ns and its release
  11-14 ns (comp_delay, schematic); the compact script draws it too.

### Over-lift with the slower comparator (CR4)
- Seen: with the starved comparator's 11-14 ns release, the bucket-fed boost (20 pF, 80 um limiter)
  lifted the gate so far that the output stood 62 mV high 1 us after the rising edge (ff, 500 pF).
- Attempts (quick decks, ff, 1.62 V, 100 pF, the 1.0 mm array): a 12 pF bucket with the 60 um limiter,
  undershoot 149.9 mV and over-lift 42 mV on the edge; 8 pF behind 3 kOhm, 153.9 mV and 17 mV; 20 pF with
  60 um, 146.6 mV and 55 mV. Every step that cut the over-lift raised the undershoot towards row 2's
  150 mV, so the larger boost stays and the over-lift is listed.

### The drawn starved comparator was too slow for row 2
- Seen: the first clean-clone run with the starved comparator drawn: threshold to COMP_N 12.3-15.6 ns,
  release 24.6-31.3 ns (comp_delay, extracted), and row 2's undershoot 200 mV at ff_hot, 100 pF.
- Cause: the first inverter after Y switched 1.1 uA into a Z1 that the drawing loads with 18-37 fF, and the
  second inverter's 0.42 um PB starver carried the release.
- Fix: the first inverter at four NB units (4.4 uA) with its replica four times as wide, in calibration and
  in operation alike so that the trimmed threshold holds (trip over 200 samples at tt: 967.8-969.7 mV); the
  second gate's starvers bypassed in operation. Extracted: 7.2-9.9 ns, release 11.1-12.3 ns, undershoot
  151.3 mV at ff_hot, 100 pF with a 100 um limiter (156.0 mV with 80 um). The stronger limiter raised the
  rising edge's peak to 156.7 mV at ff_hot, 500 pF (r2_overshoot, listed). The parked comparator now draws
  16.3-19.5 uA while calibrating (trip bench, 200 samples at tt), about 3 uA more than before.

### The drawn comparator's first inverter: its gate area and its starved release (CR1)
- Seen: extracted, threshold to COMP_N 7.2 / 8.7 / 9.9 ns (ss_cold / tt / ff_hot), release 11.1-12.3 ns
  (comp_delay with the drawn comparator). Node by node at ss_cold: Y reached G8 3.2 ns after VOUT crossed
  the trip point, Z1 took 3.5 ns more to rise and 5.4 ns to fall.
- Cause: the inverter's lvt PMOS at W = 4.48, L = 1 put about 37 fF of gate on Y, which stage 2 slews at
  6.7 uA; the release pulled Z1 (16 fF of wiring) down with the 4.4 uA starver alone.
- Fix: the stage-2 loads and the inverter's PMOS at L = 0.35, still replicas of each other, and the
  inverter at 6.28 um against 16 NB units, so that each edge carries 17.6 uA; the placement puts the
  starvers, drawn as W = 8 fingers, beside xmi1n (I1N 28 -> 9 fF). The same inverter calibrates: its parked
  crowbar is 17.6 uA for the 40 us of the search.
- First try of that fix: a quarter of the inverter (1.57 um against 4 units) for calibration and three
  quarters switched in by BOOST_EN. Its edges were the same, but the trimmed trip at ff_hot spread to
  967.8-975.3 mV over 20 samples (trip): the two short PMOS mismatch, and stage 2's gain at L = 0.35 no
  longer hides it. With one inverter: 971.3-973.8 mV at ff_hot, 968.1-970.5 mV at ss_cold and tt.
- Tried and dropped: the inverter alone at L = 0.35 (its rest current at ff_hot rose to 20-27 uA through
  DIBL at 1.9 V of drain); standard-threshold PMOS (L = 0.15 leaked 8 uA at ff_hot, L >= 0.35 never fired
  at tt and ff_hot, where Y swings only 1.2-1.8 V); stage-2 pair at W = 0.6, L = 1 (slower, more rest
  current); the PMOS 1.3 times wider (ff_hot 6.4 ns: its static trip moved up with it) and 0.85 and 0.7
  times (6.3, 6.4 ns). Left: the comparator draws 22.8 uA at rest at ff_hot (13.4 uA at tt, row comp_iq),
  because the short PMOS leaks with Y 0.12 V below VIN; cr1_comp_delay and cr1_comp_release (4 ns) stay
  listed at 5.9 and 5.7 ns.

### The boost still fires late at slow, cold, 500 pF (r2_boost_release): a limit cycle
- Seen: load_step at ss_cold, 500 pF, with the faster comparator: four to six firings on the 0 -> 10 mA
  edge; each lifts the gate about 300 mV, the output overshoots to 1.09 V, the overshoot detector pulls
  the gate back 150-180 mV within 20 ns, and the output's fall trips the comparator again. The last firing
  starts 30 ns after the edge with the output at 1.005 V: the 1 pF from VOUT into IB high-passes the
  output, and its 90 mV fall from the overshoot reads as a dip of some 35 mV. boost_late_ns 5.9 ns.
- Attempts (quick runs of the composed extracted decks, one device edited each; boost_late_ns at ss_cold,
  500 pF, and the ff_hot trigger delay): VOUT-IB coupling 0.5 / 0.6 / 0.7 pF: 0 / 0 / 4.6 ns late, but
  comp_trigger 6.15 / 6.03 ns at ff_hot against 6 ns (5.75 ns at 1 pF); 0.6 pF with the common-mode
  resistors at 160 um: 4.7 ns late again; 0.6 pF with IA's hold capacitor at 1 and 1.9 pF: 7.2 and 8.2 ns;
  the limiter at 80 and 60 um: 15.1 and 16.8 ns; a 12 pF bucket: 7.6 ns. The count and phase of the
  firings change with every edit, so a nominal 0 ns would not hold over mismatch.
- Decision: the coupling stays at 1 pF (comp_trigger_delay met at every corner) and r2_boost_release stays
  listed at 5.9 ns; the fix belongs to the limit cycle itself (the detector's pull right after a firing).

### The keeper was too weak for the larger inverter (trip_reuse)
- Seen: signoff run on 3e0e70d: trip_reuse_hot_code_cold 959.9 mV against 962 mV at tt, sample 3; that
  sample's own trip after calibrating at 105 C was 960.1 mV (code 15), so the search itself had ended
  wrong, not the code's drift.
- Cause: the keeper that makes Z1 and Z2 latch while the search parks Y on the threshold was sized at
  0.15 uA against the 4.4 uA inverter; against 17.6 uA it no longer latched.
- Fix: keeper starvers at W = 1.68, L = 8 (about 0.6 uA, the old ratio). trip_reuse over its 5 samples:
  964.0-970.9 mV (signoff sim, extracted comparator).
- Left open: while calibrating, the parked comparator draws 29.9 uA at ss_cold, 36.2 uA at tt and 38-183 uA
  at ff_hot (icomp_cal_ua, make mc, 200 samples each): the 17.6 uA inverter and the second gate, whose
  starvers are bypassed only in operation, both sit near their thresholds. No row binds it; the datasheet
  is to state it.

### The limit cycle's cause: the CCN share (r2_boost_release, DR1)
- Seen: waveforms of load_step at tt, 500 pF (composed extracted deck of c885fdd): during a firing CCN rose
  with the gate (0.17 V against 0.37 V), and after it fell back towards OUT1 through Rz in some 30-50 ns,
  dragging the gate down with it through Cc; with the detector's pull the output fell back through the
  trip point, and the last firing ran on past the output's entry into 1 %.
- Cause: a firing's lasting lift is its charge over Cc + C_gate, whatever the CCN share; the share only sets
  how much of it shows at once. With the output following the gate (the follower's Cgs bootstrapped)
  C_gate is about 1 pF, so Cc / (Cc + C_gate) is near 0.9, not the 0.75 that was drawn: the share was too
  small, the lift shrank after each firing, and the comparator fired again.
- Attempts (quick runs of the composed extracted decks, boost devices edited; boost_late_ns / firings on
  the rising edge / undershoot at tt 500 pF, ss_cold 500 pF, ff_hot 1.62 V 100 pF, tt 100 pF):
  - buckets of 3 and 5 pF at the 0.75 share: late 17.8-34.8 ns, 4-7 firings (the smaller quantum made the
    cycle faster, not shorter);
  - share 0.9 alone: one firing everywhere and no late conduction, but 153.1 mV undershoot at ff_hot
    1.62 V, 100 pF (the gate moves at I (1 - 0.9) / C_gate);
  - share 0.9 with the feed doubled (limiter 200 um): 116.7 mV there; with the bucket also doubled the
    output stood 67-95 mV high for 2.5-2.8 us;
  - share 0.9, limiter 200 um, buckets of 8 and 10 pF: the firing fell short at ff_hot and the boost fired
    again, 3.0 and 4.0 ns late;
  - share 0.9, limiter 200 um, 20 pF behind 4 and 8 kOhm: one firing, 0 ns, undershoot 116.8 mV, the output
    60-86 mV high for about 3 us at tt and ff_hot, 500 pF.
- Fix: the CCN sink at 1.2 times the replica (share 0.9), both limiters doubled (200 and 150 um), buckets
  of 15 and 11.25 pF behind about 4 and 5.3 kOhm. Quick decks: one firing at every probe, 0 ns late,
  undershoot 119.6 mV (ff_hot 1.62 V, 100 pF), 94.9 mV (tt 100 pF).
- Left open: the one firing still carries more than the gate's 10 mA need at 500 pF, where the output
  recovers slowly and the comparator holds longer: the output stands 29-55 mV high 1 us after the edge
  (vout_1us_up_mv) and the loop takes about 3 us to bring it back into 1 %.
- After the signoff run of this circuit: one firing at tt and ff_hot, two at ss_cold (dr1_boost_firings_up,
  listed; both end before the output's first entry into 1 %); r2_boost_release and dr2_small_step_release
  0 ns at every corner. The over-lift is largest at ff_hot, 500 pF: 114 mV (10 mA) and 124 mV (1 mA) 1 us
  after the edge, within row 2's 150 mV. A lower share did not help (quick decks of that run): 0.85 and
  0.8 gave two or three firings at every probe and 75-79 mV over-lift at tt, 500 pF.

### The output overshoots when VREF comes late (dr7_vref_late_peak)
- Seen: startup at ff_hot, 500 pF, no load, VREF ramping from 20 to 30 us: the output peaks at 1052.5 mV at
  33.5 us (limit 1050 mV; 1027.9 mV at ss_cold and 1041.5 mV at tt; signoff run on 0bc2f5e).
- Cause (waveforms of that deck): while VREF is below the output (0.54 V, held by the native follower's
  leakage), the loop drives the gate to 0 V and OUT1 to the rail. Once VREF passes the output, the gate has
  to rise 0.5 V before the follower conducts, OUT1 slews down at the OTA's current into its 5 pF, and the
  output lags the ramp by about 3 us; the stage then drives the gate 130 mV past its no-load level and the
  output overshoots. The detector does not see a rise of 0.17 V/us, and the overshoot sink on VOUT cannot
  hold a follower driven that far.
- Attempts (quick runs of the composed deck, one device edited): the overshoot sink on VOUT at W = 4 and 8
  (was 2): 1053.1 and 1054.6 mV; the stage's standing sink at two NB units (was one): 1050.1 mV.
- Left open: the fix belongs to the windup itself (OUT1 held short of the rail while the output is above
  VREF, or the gate held near its conduction edge); dr7_vref_late_peak stays listed at 1052.5 mV.

### The loop's first crossing under 150 kHz (dr5_ugf_floor)
- Seen: loop_ac, clean-clone CI run on 0282257: first unity-gain crossing 115.5-132.9 kHz over the corners
  (115.5 kHz at ff_hot, 500 pF, no load, where row 3 is also worst at 46.7 deg); row 4's PSR at 1 kHz is met
  (46.3 dB), which is what the floor was set for.
- Cause: at 500 pF and no load the follower's pole sits a few hundred kHz up; a crossing raised towards it
  eats the phase that row 3 needs.
- Attempts (quick runs of the composed loop_ac decks of that circuit; first crossing / phase margin at
  ff_hot 500 pF no load, and at tt 100 pF no load): Cc 6 pF (was 8): 134.6 kHz / 41.4 deg, 147.4 kHz;
  OTA tail three NB units (was two, the OVH reference scaled with it): 131.2 kHz / 42.9 deg, 146.7 kHz;
  four NB units: 140.6 kHz / 40.8 deg, 160.7 kHz. Each lost row 3 at ff_hot before the floor was reached.
- Left open: the floor and row 3 cannot both hold at ff_hot, 500 pF, no load with this compensation;
  dr5_ugf_floor stays listed at 115.5 kHz.

## Findings of the model and the datasheet runs

### Bursts of short load steps stack the boost's lifts (model_record_overshoot)
- Seen: the model's random record (4000 edges, 100 ns to 20 us dwell) overshoots 154.7 mV at tt and
  195.1 mV at ff_hot (99.4 mV at ss_cold); the worst edge at tt follows a burst of short steps, the last a
  0 -> 10 mA step held 218 ns. The same stretch replayed on the transistors at 500 pF (drawn blocks
  extracted, trim held at 10000) peaked at 1.1555 V, the model at 1.1351 V.
- Cause: every rising edge fires the boost, whose one firing carries more than a short step needs; the loop
  takes microseconds to remove each excess (the over-lift under CR4), so close edges add up.
- Left open, listed: no attempt yet.

### Supply edges (line_step)
- Seen: line_step at tt, 10 mA, 100 pF: a 1.62 -> 1.98 V edge in 1 us lifts the output 161.2 mV (31.4 mV
  in 10 us); on the falling edge the output droops to the comparator's threshold and the boost fires three
  to four times, then the output stands 70-85 mV high. PSR falls to 0.9-2.8 dB near the loop's crossing.
- Cause: the follower's gate is driven from VIN through the common-source stage, so a fast VIN edge
  reaches the gate before the loop can answer.
- Left open: no row of the specification covers a supply edge; the datasheet states it as a limit.

### A first try at the model's planted fault
- Tried: the boost's limiter at a quarter of its width (50 um, layout and schematic alike, the replica left
  at 150 um), model bench at ff_hot (signoff sim on a copy of 1c8505b). The transistors' 0 -> 10 mA step then
  undershoots 966.8 mV at 100 pF and 607.2 mV at 500 pF (the CCN sink, now three times the feed, drags the
  gate down); the model follows within 1.4 and 15.7 %.
- Failed: the model's random record stopped with "timestep too small" at 7.8 us, so the rows would fail for
  want of a figure rather than on one. The fault stays unbuilt until the record runs through such a circuit.

### The model took the boost's current from a one-nanosecond spike
- Seen: the model bench at ff_hot with the limiter and its replica both at a quarter of their width: the
  fitted boost current was 309.5 uA, against 134 uA that the held firing carries 1 ns after its start; the
  fit then set the limiter's overdrive near its floor (0.11 V against 0.10 V) to make the current fall away. The same spike is
  in the circuit as built (391 uA peak against 293 uA 2 ns later at ff_hot, 1.62 V).
- Cause: model/fit.py took the boost's current with the bucket full as the largest sample of the held
  firing; the switch's first nanosecond adds a short spike as LS's charge goes into GATE.
- Fix: the current is fitted with the overdrive and the feed resistor (a third axis of the grid, 0.3 to 1.1
  of the peak). Model bench (signoff sim, this circuit): agreement went from 8.8 / 5.4 / 18.8 % (tt /
  ss_cold / ff_hot, CI run of 1c8505b) to 3.9 / 7.4 / 9.0 %, and at ff_hot, 1.62 V from 9.0 to 5.3 %. With
  the boost's current now smaller than its spike but lasting, the record's worst overshoot rose from 154.7
  to 161.4 mV at tt and from 195.1 to 213.6 mV at ff_hot (listed, model_record_overshoot).

### The model's planted fault: the limiter and its replica at a quarter of their width
- Built: tests/faults/boost_limiter_quarter.patch sets the limiter and its replica to fingers of 1.25 um in
  place of 5 um, in the netlist and the layout, so the CCN share stays at 0.9 and the record runs through.
- Run (model bench, signoff sim on a patched copy): the fitted boost current falls from 391.7 to 125.6 uA at
  tt and from 414.7 to 154.7 uA at ff_hot; the transistors' 0 -> 10 mA step undershoots 131.4 mV at tt and
  182.0 mV at ff_hot (100 pF; 93.1 and 109.9 mV as built), the model 99.7 and 124.0 mV: model_agreement
  fails at 24.1 % (tt) and 32.8 % (ff_hot), and at ff_hot, 1.62 V at 27.6 % (178.0 against 128.9 mV). The
  record's worst undershoot rose to 140.0 mV at ff_hot, inside its 150 mV.
- The fault is aimed at model_agreement_low_supply, one run at ff_hot, 1.62 V: aimed at model_agreement, its
  three corners ran in two rounds in the patched copy and the faults took 340-498 s of CI (clean-clone runs
  of c17eb70, 38a00f8 and 2f520a7; the last came to 29.8 minutes in all).
- What it shows: with a third of the current, the transistors' firing lifts the gate more slowly than the
  model's bucket law, fitted on a gate held by a source, predicts; the model is good for the circuit as
  built (3.9 to 9.0 % over the three corners, 5.3 % at ff_hot, 1.62 V) and the agreement row is the one
  that sees a boost too weak for it.


## The fast paths, second revision (not integrated)

The second revision was built and run in full: a tapered boost without a bucket (a VSNS/TAP pair on a
switched tail, its TAP side mirrored into the gate, a release hysteresis on IB), the overshoot comparator, a
cut steered by the gate against a replica floor F with its floor side drawing the VOUT sink, and a hold-off of
the overshoot path after each boost firing. It was drawn (the boost with its cut, DRC and LVS clean) and run
through signoff. It did not beat the circuit it was to replace, so it was set aside; the overshoot comparator was kept,
and later drives a plain cut in the regulator (see "The overshoot comparator path in the regulator"). The entries below are the
attempts, each with its cause.

Runs named here are quick decks as in "Corners and crossings of the main loop": the trim code held at 10000,
0 -> 10 mA -> 0 with 100 ns edges, at tt, ff (1.62 V, 105 C) and ss (1.62 V, -40 C), 100 pF unless named. The
drawn pass array, trim DAC and comparator are extracted, the boost is its schematic. Early runs used a
behavioural overshoot comparator (a tanh at 14/13 of TAP through 8 ns), later ones the transistor cell.

### The revision against the circuit it was to replace
- Run: signoff sim of load_step on the revision (the boost with its cut drawn and extracted, the overshoot
  comparator schematic, calibrated trim), before the hold-off and the weaker taper: at ff_hot, 1.62 V,
  100 pF the overshoot was 146.1 mV (147.7 mV on the circuit as it stands), at ff_hot 100 pF the boost
  conducted 26.8 ns after recovery (r2_boost_release, met at 0 ns by the circuit as it stands) and fired 10
  times on the rising edge, at tt 500 pF 29.3 ns; at ss_cold 100 pF the gate wound 24.5 mV below its no-load
  level and the falling edge took 3.5 us to come back within 1 %.
- With the hold-off and the taper at l = 8 (quick decks) the ring between the paths was gone, but the cut
  still stopped 25-54 mV below the no-load level at 500 pF, the falling edge still took 2.5-5.7 us, and the
  boost fired two or three times on some edges.
- Run: the bucket boost kept and only the cut, its floor, the hold-off and the overshoot comparator added
  (quick decks): at ff, 500 pF the output overshot 210 mV after the rising edge and 261 mV after the falling
  one, with 19 boost and 18 overshoot-comparator firings on the rising edge; the bucket's lift is larger than
  the taper's, and the hold-off's 300 ns does not cover it.
- Cause, common to all: a cut that stops at the no-load floor is right only when the load has gone. When
  the overshoot comes from the boost's own lift the load is still there, and the cut drags the gate far below
  the loaded level before the comparator lets go. The revision needs a cut whose depth follows the overshoot
  (tapered from the comparator's first stage) or a floor that follows the load, and a boost whose taper keeps
  its phase margin at 500 pF (FR3); neither is built.

### The cut's native pair conducted backwards
- Seen: ff, the cut made the gate rise 269 mV after the falling edge instead of pulling it down.
- Cause: native devices (Vt -0.27 V at tt, -0.46 V at ff, 105 C) hold their common source above their gates,
  so the gate side's device ran from the tail node into GATE.
- Fix: the cut's pair in nfet_01v8_lvt. Its tail node now sits 0.2-0.4 V below the gate.

### A diode-connected native replica gives no floor
- Seen: F sat 0.6 mV above VOUT while the gate rested 458 mV below it (ff).
- Cause: with Vt below zero, a native with its gate on its drain is in triode at Vds = Vgs, near 0 V.
- Tried: a follower from the replica's drain to F. Its Vgs would have to be 0.56 V at ff and at ss alike,
  and neither a thin nor a thick device holds that over the corners (native Vgs at the bleed's density is
  -0.09 V at ss, -0.46 V at ff).
- Fix: the replica's drain on VIN, its source held at VREF by a small lvt PMOS-pair amplifier driving its
  gate. F now sits within 0.5 mV (ff), 3 mV (tt) and 7 mV (ss) of the resting gate.

### Idle paths leaked into the gate and into CCN
- Seen: ff, no load, before any edge: the output at 1.052 V and 235 uA from the supply.
- Cause: the tails were off but their pairs still had a path: from VIN through the floor side into the tail
  node and through the gate side's device into GATE (0.6 uA), and from CCN into the boost's tail node.
- Fix: each path switched where it meets the gate or CCN (the cut at its gate-side drain, the boost at its
  mirror output), those switches standard-Vt with L = 0.5.

### The boost's CCN sink ran ahead of its feed
- Seen: tt, the output fell to 0.536 V within 50 ns of the rising edge; CCN fell 640 mV and dragged the gate
  down.
- Cause: the CCN side was a device on the taper's own tail, so it sank at once, while the feed still had to
  turn on its PMOS mirror.
- Fix: the CCN sink is a 3/4 copy of the switched mirror output into an NMOS mirror of 1.2, so it follows
  the feed's own turn-on.

### The boost and the cut fired each other at 500 pF
- Seen: ff, 500 pF: about 300 firings of each path over 10 us after the rising edge, the output ringing
  between 0.95 and 1.07 V in 40 ns cycles (tt, 500 pF did the same before the taper was weakened).
- Cause: the boost's lift overshoots V_OS, the cut then drags the loaded gate towards the no-load floor, the
  output falls below the trip and the boost fires again.
- Tried: the taper's tail resistor l = 2, 5, 8 and 12 (the ring stayed at ff, 500 pF; undershoot at 100 pF
  rose from 116 to 132 mV); the release hysteresis at one, one half and no NB unit (no change); the CCN share
  at 0.67, 0.83, 1.05 and 1.2 (each worse than 0.9, up to 500 firings).
- Fix: hold_off keeps the overshoot comparator disarmed while the boost fires and for about 300 ns after.
  With the tail at l = 8 (ff at 100 and 500 pF, tt and ss at 500 pF): the ring is gone; on the rising edge
  at 500 pF the boost fires two times at ff, once at tt and three times at ss, and the overshoot comparator
  three times at ff and not at tt or ss; undershoot 73-127 mV, overshoot 57-83 mV.

### The cut stops below the no-load level
- Seen: gate_windup 8-13 mV at 100 pF and 25-54 mV at 500 pF (ss, ff).
- Cause: the cut's pair shares its tail by the gate's distance from F, so with the floor side four times as
  wide it still carries a fifth of the tail at the floor, and it keeps cutting until the overshoot
  comparator lets go, longer at 500 pF.
- Tried: F raised to the replica at three times the bleed's density: windup 31 and 25 mV at 500 pF, but the
  falling edge's recovery at ff, 100 pF went from 1.6 to 4.6 us, since the output then settles high.
- Left open: a cut that stops at F whatever the tail (a latch on F's side, or a cut tapered by the overshoot).

### The overshoot detector still earns its current
- Run: the detector removed and its 3.9 uA gate sink moved into ea_cs: overshoot 108-121 mV (52-82 mV with
  it), the boost firing on the falling edge at every corner, windup up to 70 mV. The detector stays; it
  pulls the gate on the edge itself, before the output reaches V_OS.

### The overshoot comparator: low current, speed and offset
- Poly loads of 250 kOhm on its first stage added about 4 ns of lag: an lvt PMOS mirror instead.
- A sink on Z switched with the tail boost glitched OS: the sink acts at once, the boost reaches X only
  through the mirror. No switched sink on Z.
- A symmetric amplifier with x2 lvt mirrors took 12.5 ns: a single-ended first stage with a second stage.
- 2 uA of extra tail while OS is high gave 8-11 mV of hysteresis, because the second stage did not trip at
  the first stage's balance. A second stage that copies xm6 (the same type and size) trips there, and 0.75
  NB unit gives 1.2-3.5 mV.
- An lvt second stage at L = 0.35 tripped at rest at ff, 105 C (V_OS 1003.8 mV, 7.7 uA): it conducts about
  0.3 V below VIN, where X rests. L = 0.5 and the copy of xm6 fixed it; its sink is 1.5 NB units, since xm6's
  DIBL tripped it 5 mV early at ff.
- The bench's DC sweep read the hysteresis as negative under signoff (gmin stepping lost OS's state at each
  point): a slow transient ramp instead.
- Clamps on X (a native to D, a native and an lvt to a floor) each stopped OS firing or held X too low.
- Left open: V_OS sigma is about 8 mV over 20 samples (sample 11 outside 1030-1060 mV at every corner).
  A degenerated mirror brought sigma to 2.8 mV, a 4x mirror to 3.4 mV, but each added 1-10 ns of delay
  (the first stage integrates onto X: Gm is fixed near 30 uS by the 3 uA budget, and X must swing 0.5 V).
  Drawn (5216 um2, DRC and LVS clean), the extracted delay was 17.8-24.6 ns, and OS did not fire at all on
  the 8 mV/ns ramp that turns 40 mV above V_OS.

### The drawn overshoot comparator is slow
- Seen: at tt on the 4 mV/ns ramp, extracted, X reached D 11.5 ns after the threshold (4.4 ns on the
  schematic), Z reached 0.9 V at 22.2 ns (7.6 ns) and OS fired at 24.6 ns (8.2 ns). DIV itself lagged TAP
  by only 0.39 ns, so the divider's compensation was not the cause.
- Cause: X rests about 86 mV below VIN and must fall about 0.45 V on a pull that grows with the overdrive
  from a tail of about 2 uA, and Z must rise 0.9 V against its sink. Each fF on X, D or Z costs 0.4-0.8 ns.
- Tried, each run through signoff sim with the cell extracted:
  1. The row reordered so that D spans only xm2, xm5 and xm6 and X only xm6, xm1 and xm7, the pair as two
     single devices of W/L 3/2 (the same 6 um2 of gate), X, D and Z on the lowest tracks, the MIMs under
     the divider's DIV end, the tail at 2.25 NB units: wiring on X, D and Z from 13, 12 and 11 fF to 5.3,
     7.1 and 8.2 fF; delay 12.9 ns at tt and 12.0 ns at ff_hot, 13.4 ns at ss_cold on the 4 mV/ns ramp,
     where the 8 mV/ns ramp still never fires.
  2. As 1 with the bottom MIM at 4.4 um and the second stage's sink at W/L 1.5/2: Z only from 8.2 to 7.6
     fF, and the weaker sink made the release 15.5 ns at tt and 17.6 ns at ss_cold.
  3. As 1 with the bottom MIM at 4.4 um (the cell as it stands): 11.8-13.3 ns, release 14.5-15.2 ns, V_OS
     1044.2-1045.7 mV, 2.76 uA at tt; at ss_cold the 8 mV/ns ramp still does not fire OS.
- On the schematic with 3 fF added on each node: a larger xm7 and sink, xm7 cascoded on PB, a tail boost
  from X, a skewed NAND and a long-L mirror gave 0.3-1.3 ns each, nothing, or broke another figure (V_OS
  1026 mV at ff_hot, 3.1 uA).
- Left open: a first stage in which X swings far less (a clamped or low-swing load), or more than 3 uA at
  rest; only then is there delay to spend on a larger mirror for V_OS's mismatch (8.7 mV sigma extracted,
  10 of 60 samples outside the window).

### A measure that finds nothing voids the whole run
- Seen: under signoff, the sample runs of the comparator's bench gave no V_OS at all where the 8 mV/ns
  ramp did not fire OS, although the slow ramp had measured it.
- Fix: the threshold and hysteresis have their own deck, benches/os_threshold.sp, and the delay bench
  keeps the slow ramp only for its crossing levels.

## The overshoot comparator path in the regulator

The overshoot comparator, armed with the boost (BOOST_EN), fires a plain cut (ip/cut.sp): three NB units
(3.4-3.8 uA) sink the gate, 2.7 PB units (2.1-2.4 uA) source CCN beside them, and a sink of 150-180 uA
pulls VOUT.
There is no floor, the bucket boost, the detector and the OVH sink are as they were, and the tapered boost
of the second revision is not in. The entries below are the steps that set those sizes.

### The cut's current, first on quick decks
- Run: the signoff run's own decks (drawn blocks extracted, the overshoot comparator as its schematic)
  with the comparator and the cut added, at ff_hot unless named. Without the cut: overshoot 139.1 and
  118.5 mV at 100 and 500 pF, dip 380.4 mV, 0 -> 10 mA burst 157.0 mV at tt.
- No CCN share, ten units, sink W = 50: the runs at 100 pF and in the burst crawled, the cut and the stage
  taking turns on the gate.
- Ten units, CCN sized at 0.9, sink W = 50 (80-90 uA): overshoot 100.2 and 68.5 mV, dip 105.0 mV with no
  firing after it, burst 100.4 mV; the gate 62 mV below its no-load level at ss_cold, 100 pF. Sink W = 20:
  entry after the falling edge 146-273 ns, but the gate 36-127 mV below its level and 13 firings after
  recovery in the burst. Five units, sink W = 100: entry after the rising edge 2.2 us at 100 pF.
- Ten units, CCN sized at 0.9, sink W = 100 (150-180 uA, the architecture's 125 uA at least): overshoot 88.5
  and 66.9 mV, dip 105.0 mV, burst 80.6-99.4 mV.

### Ten units rang with the boost once the comparator was drawn
- Seen: signoff run of the whole regulator with ten units and the comparator extracted (11.8-13.3 ns
  against 6-8 ns on its schematic): at tt, 500 pF and at ff_hot, 100 and 500 pF the boost and the cut fired
  each other 68-91 times after the rising edge, the boost conducted 363-681 ns after recovery
  (r2_boost_release) and the overshoot was 132-137 mV.
- Cause: the bucket's one firing over-lifts; the late comparator lets ten units drag the loaded gate down
  until the output falls through 970 mV.
- Tried: a hold-off that disarmed the comparator while the boost fires and for about 300 ns after (one
  PB unit on 0.36 pF): the ring stayed (42-43 firings) and the overshoot rose to 139.9-160.2 mV.
- Fix: three units. I x t_release is then 0.05 pC against (C_gate + Cc) x 50 mV = 0.45 pC (FR3), and on
  the same decks with the comparator extracted: overshoot 103.3 and 86.6 mV at ff_hot (139.1 and 118.5
  before), 73.8 mV at tt, 500 pF, boost conduction after recovery 0 ns, one firing per edge, burst 127.2
  mV at tt, dip 191.8 mV at ff_hot. The price: after the rising edge at ff_hot, 100 pF the output now
  returns into 1 % in 2.27 us (0 before), since the cut holds it just under V_OS after the lift.
- Also seen: with ten units the cut moved the boost's sense node, and the bench read 2.7-4.6 uA through
  the sense resistor (1 % of the peak is 2.7 uA) as firings on the falling edge while COMP_N stayed high.
  With three units no such count was seen.

### The cut's CCN share is 0.6-0.7, not the 0.9 it was sized for
- Seen: an operating point of the cut alone (gate at 0.95 V, CCN at 1.1 V, VOUT at 1.0 V): gate sink 3.38-
  3.76 uA, CCN source 2.12-2.37 uA, VOUT sink 153-177 uA over the three corners.
- Cause: the sizing counted units. The NB sink gives 1.2 uA a unit with its drain near 1 V, the PB copy 0.84
  uA a unit with its drain at CCN. Every run in this section, quick decks and CI alike, ran at this share.
- Fix: the comments and the model (k_cut) now carry the share as built. A share of 0.9 has not been run.

### The output sat 0.9 mV low at ff_hot with the cut
- Seen: signoff run of the regulator with the cut: main_vout 998.77-998.81 mV at ff_hot (999.71-999.74 mV
  before; tt and ss_cold unchanged), and row 1's lowest sample from 996.52 to 995.99 mV.
- Cause: a current into CCN is an output offset of I / gm_ota (11.2 uS), so 0.9 mV is about 10 nA, the
  leak of the CCN switch at L = 0.15 and 105 C.
- Fix: the switch at L = 0.5, as the detector's copy into CCN had found. The ff_hot start-up deck gives
  999.74 mV again (998.80 mV with L = 0.15).

## Supply transients

### The supply dip and the 1 us supply edge (CR8)
- Seen: signoff run of line_step with the dip: as the supply returns from 1.2 V, the output reaches
  1.306 V at tt and 1.380 V at ff_hot, 10 mA (1.223 V at ss_cold). The output holds 0.96-1.00 V while the
  supply is low. The 1.62 -> 1.98 V edge in 1 us at ff_hot lifts it by 166.5 mV.
- Run: the ff_hot deck with the gate's branches measured over the 1 us edge: the gate rises 144 mV and
  the output 155 mV, so the follower keeps its Vgs within 12 mV. OUT1 rises 0.31 V with the supply
  through C1 and CCN 0.27 V behind Rz, and through Cc it drags the gate. The extra currents into the gate
  are small and cancel (xm6 +1.25 uA, Cc +0.9 uA, the pass device +0.07 uA, the detector's sink -2.15 uA).
  The gate's own capacitance to ground is small, so it sits at the weighted mean of the nodes it couples
  to, CCN through Cc above all. In the dip, the gate at ff_hot goes from 0.878 V to 0.992 V while the
  supply is low and peaks at 1.330 V as the supply returns.
- Tried, on the ff_hot deck, line edge and dip at 10 mA:
  1. A feed-forward sink: a MIM from VIN into a diode of its own idling at about 0.13 uA from PB, copied
     ten times onto the gate: 1 pF gave 165.3 and 368.7 mV, 2 pF gave 164.3 and 318.9 mV, and 1 pF copied
     twenty times gave 175.8 and 402.7 mV (166.5 and 380.4 mV without it).
  2. C1 from 5 pF to 10, 15 and 25 pF, so that OUT1 follows the supply more closely: 157.7, 150.6 and
     139.8 mV on the edge, 371.1, 353.0 and 329.6 mV in the dip, with the boost firing two or three times
     after recovery instead of once.
- Cause, as far as run: the gate is tied to the supply at high frequency through the compensation (C1,
  Rz, Cc) and the follower only follows it. A fix has to pull the gate down as fast as the supply rises.
  The cut on the overshoot comparator does so, within the current that keeps it clear of the boost
  (see "The overshoot comparator path in the regulator"). The stretch row r4_psr_1m (9.4-11.2 dB at 1 MHz
  against 20 dB) is the same weakness in small signal.

## Layout

### The compact comparator layout did not shorten its delay (CR1)
- Seen: the comparator redrawn as two rows of MOS under interleaved resistor arrays, 15,597 um2 (was
  114,009 um2), DRC and LVS clean: comp_delay at ff_hot 6.11 ns with a 4.81 ns release (was 6.05 and 4.63),
  at tt 5.82 and 4.93 ns, at ss_cold 4.98 and 5.54 ns (signoff sim, extracted).
- Cause: the wiring on the slow nodes, not the block's size. Removing the comparator's wiring capacitance in
  the composed ff_hot deck gives 2.37 ns; removing it from one group at a time gives 4.88 ns (X1, X2),
  4.79 ns (Y, D5, G8) and 5.22 ns (Z chain). Compacting cut those nets by only 10-25 %, to 11-13 fF each,
  because every pin is lifted to metal3 and routed through shared channels.
- Tried: a free track beside each fast net (X1 to X2 coupling from 2.56 to 1.48 fF, but Y rose to 16.1 fF
  and Z2 to 23.2 fF); stage 2 reordered (no gain).
- Left open: a hand-drawn core for the pair, loads, stage 2 and the first inverter, wired on li and metal1.

### The boost redrawn for the revision (set aside with it)
- The kit's generator drew L = 0.15 devices of two fingers with one gate open (LVS showed a device with a
  floating gate): xmcx, xmcd and xmco are drawn as one finger each.
- One track for each supply made the track ordering loop: VIN and VSS have a track on each side of the channel.
- Two vias of one net 0.3 um apart broke the via2 spacing: the second pin joins the first via on metal3.

## Sweeps

### A sweep of the crossings dropped every sampled row
- Seen: `signoff sim --samples 0` at a crossing judges no row that has samples, so row 1's dc_load rows,
  r7_trip and dr10_search_ok went unjudged in make crossings.
- Fix: the crossings configuration carries plain copies of them (`*_nominal`), and a test checks that each
  copy has the figure and limits of its row.
