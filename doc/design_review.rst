Design review
=============

This is the one table of kalm-rail's design reviews: the review of the plan (DR1-DR10), the cases from its
second reading (S1-S4), the review of the first circuit (CR1-CR6), the review of the drawn circuit (CR7-CR11)
and the review of the fast paths' second revision before design (FR1-FR5). Each finding has its failing case,
its severity, the fix or the reason for none, the run or row that covers it, and its latest figure.

Severity: **high**, a row of the specification fails or the part misbehaves in use; **medium**, a row's
margin or a project row (the design's own budget) fails; **low**, a measurement or bookkeeping fault.

Figures come from the CI run named at the foot of this page, unless the line names another run: drawn
blocks (pass_array, trim_dac, boost, comparator, os_comparator) extracted, the others (the cut among them)
schematic with estimated wire loads. A
finding whose figure misses is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run or row
     - Latest figure
   * - DR1
     - 0 -> 10 mA: Cc carries OUT1 up with each boost, the stage undoes the lift and the comparator fires again for microseconds
     - high
     - The boost sinks CCN at 0.9 of its gate feed (Cc / (Cc + C_gate) with the output following the gate; 3/4 let each lift decay and fire the boost again) and the detector sources CCN past a dead zone, so Cc's charge moves with the gate
     - load_step: dr1_boost_firings_up, dr1_boost_firings_dn, r2_boost_release
     - Firings up 1, 2 at ss_cold, 500 pF (listed); firings down 0 everywhere; boost conduction after recovery 0 ns at every corner and at ff_hot 1.62 V (met)
   * - DR2
     - Nothing bounds the boost's charge per firing: the gate over-lifts during the comparator's release
     - high
     - Limiter from a PB mirror (200 um); a 15 pF charge bucket behind about 4 kOhm in its feed bounds the charge of one firing
     - load_step: boost_q_per_firing_pc, overshoot_up_mv; dr2_small_step_release, dr2_small_step_overshoot
     - 0 -> 1 mA into 500 pF: overshoot 37.6-81.9 mV (met, 127.1 mV before the cut), boost conduction after recovery 0 ns at every corner (met); one firing carries 1.0-3.5 pC, more than a 1 mA step needs (see CR4)
   * - DR3
     - The follower droops n U_T ln(I/I_bleed) before a slow comparator acts
     - high
     - Threshold to COMP_N within 6 ns (capacitive speed-up in the first stage)
     - comp_delay, comp_trigger_delay (drawn); r2_undershoot
     - Drawn comparator alone 4.85-5.93 ns (comp_trigger_delay, met); in the regulator's bench 4.98-6.11 ns (comp_delay, listed); undershoot 54.5-110.0 mV, 116.9 mV at ff_hot 1.62 V (met)
   * - DR4
     - The detector cannot pull 0.2 V of gate within the edge and the stage fights it
     - high
     - Current-mode detector, x6 onto GATE, dead-zone copy into CCN; overshoot sink on VOUT from the error amplifier's OVH flag
     - load_step: dr4_gate_pull, r2_overshoot (and its low-supply row)
     - Gate pulled 92.9-93.5 mV within the edge at ff_hot (listed); overshoot 104.0 mV at the corners, 112.9 mV at ff_hot 1.62 V with the cut (met)
   * - DR5
     - PSR at 1 kHz pinned to the bandwidth ceiling
     - medium
     - A floor of 150 kHz on the loop's crossing, phase paid by Rz
     - loop_ac: dr5_ugf_floor, r3; psr: r4_psr_1k
     - First crossing 115.6-132.9 kHz (listed); PSR at 1 kHz 46.32 dB worst (met); phase margin 47.9 deg worst (met)
   * - DR6
     - Iq read with the comparator parked at its trip point draws crowbar current
     - medium
     - Iq in the operating state; the output chain starved while calibrating
     - iq: r5_iq; comp_delay: comp_iq
     - Iq 54.96 uA at tt, of which the comparator 13.15 uA and the overshoot comparator 3.74 uA (met); the parked comparator's inverter draws 17.6 uA while calibrating (about 40 us)
   * - DR7
     - The output overshoots at every power-up as GATE rides up with VIN
     - high
     - Start-up hold in ea_cs (GATE low, OUT1 high) until BIAS_OK
     - startup: dr7_startup_peak, dr7_vref_late_peak
     - Start-up peak 1029.0 mV worst (met); with VREF 20 us late 1052.8 mV at ff_hot 500 pF (listed: the error amplifier winds up while VREF is below the output, and the cut is not armed before calibration ends, design notes)
   * - DR8
     - Leaving calibration fires the boost
     - high
     - BOOST_EN two clocks after CAL_EN falls; break-before-make input switches with dummies
     - startup: dr8_peak_after_cal over 6 samples
     - Peak after CAL_DONE 998.8-1002.2 mV over 6 samples (met)
   * - DR9
     - No undershoot protection while calibrating or with CLK stopped
     - medium
     - None in the circuit: CAL_DONE is the power-good output and the core waits for it; with no clock the loop regulates statically
     - startup: dr9_noclk_vout, dr9_cal_step_undershoot (reported, listed)
     - CLK stopped: 999.60-999.74 mV (met); step during calibration 163-294 mV (listed, as the review asks)
   * - DR10
     - The search read a forced constant
     - high
     - COMP from the second stage through its own inverter, never forced
     - trip: dr10_search_ok over 20 samples a corner
     - search_ok 1 in all 60 samples (met)
   * - S1
     - boost_late_ns counted from the last entry into the band reads 0 for a chattering boost
     - low
     - Counted from the first entry after the edge, all conduction to the next edge
     - load_step: r2_boost_release
     - Release rows as under DR1
   * - S2
     - Rz between Cc and the hand-over node blocks the hand-over charge
     - medium
     - Rz on the OUT1 side; CCN brought out as a port
     - load_step: r2 rows
     - Undershoot and overshoot rows as under DR3 and DR4
   * - S3
     - Breaking the loop at the OTA's input alone leaves the detector's loop closed
     - medium
     - One sense line VSNS; loop_ac breaks it and takes the smallest margin over every crossing
     - loop_ac: r3_phase_margin, r3_phase_margin_high_supply
     - Smallest margin 47.9 deg over the corners and loads (met); the crossings in doc/crossings.md predate the overshoot comparator and cut
   * - S4
     - A current trim against a weak-inversion gm is wrong at the other temperature
     - medium
     - Voltage trim through source degeneration
     - trip_reuse: trip_reuse_cold_code_hot, trip_reuse_hot_code_cold
     - 962.69-970.21 mV over 5 samples (met)
   * - CR1
     - 3-5 fF of wiring on the comparator's nodes takes its delay from 4.35 to 6.52 ns
     - high
     - Wire loads in every schematic block; once drawn, the first inverter rebuilt at L = 0.35 with its stage-2 replicas, 17.6 uA on each edge in both modes, its starvers beside it (design notes)
     - comp_delay (schematic), comp_trigger_delay (drawn)
     - Drawn: 4.98-6.11 ns, release 4.81-5.54 ns (listed against 4 ns; 7.2-9.9 and 11.1-12.3 ns before)
   * - CR2
     - Row 2's worst crossing (ff, 1.62 V, 105 C) was no CI corner; the detector pulls 60 mV
     - high
     - Low-supply rows locked; pass array 1.0 mm (gate 235 fF lighter), overshoot sink
     - load_step: r2_*_low_supply, dr4_gate_pull
     - Undershoot at ff_hot 1.62 V 116.9 mV, overshoot there 112.9 mV (met)
   * - CR3
     - After the falling edge the loop winds the gate below its no-load level and the output rings through 970 mV
     - high
     - NMOS sink on VOUT while the output is 15 mV or more above VREF (OVH from ea_ota)
     - load_step: gate_windup_dn_mv, entry_dn_ns, r2_boost_release, dr1_boost_firings_dn
     - Gate 3.8-23.2 mV below its no-load level after the falling edge (185 mV before); boost firings on the falling edge 0 everywhere
   * - CR4
     - The boost over-lifts: 1.08 V after the rising edge, 20-25 mV high for 2 us
     - medium
     - Faster comparator release (CR1), the charge bucket in the boost's feed, one firing per edge (DR1)
     - load_step: overshoot_up_mv, vout_1us_up_mv, boost_q_per_firing_pc
     - Overshoot 104.0 mV worst at the corners with the cut (r2_overshoot, met); open: the one firing over-lifts, the output 5-43 mV high 1 us after a 10 mA edge and 35-41 mV after a 1 mA edge at 500 pF, back within 1 % in 2.5-2.6 us at 500 pF (fr4_recovery_up, listed)
   * - CR5
     - Row 1 has 3 sigma to its window: the OTA's lvt mirror carries 84 % of the offset variance
     - medium
     - Mirror W = L = 8, stage at W = 40, L = 8
     - dc_load: r1 rows (20 samples); make mc (200 samples, doc/mismatch.md)
     - Row 1 over 20 samples a corner: 996.52-1001.84 mV (met); 200 samples in doc/mismatch.md, sigma 1.9-2.1 mV
   * - CR6
     - Row 3 has 0.2 deg to spare at ss, -40 C, 1.98 V
     - high
     - Rz 31 kOhm and 5 pF from OUT1 to VIN; the high-supply row locked
     - loop_ac: r3_phase_margin_high_supply, r3_phase_margin
     - 54.7 deg at ss_cold 1.98 V, 100 uA, 100 pF (met)
   * - CR7
     - Repeated 0 -> 10 mA pulses 300 ns to 1 us apart pile up the boost's lifts: the output peaks far above row 2 (ff, 1.62 V, 105 C)
     - high
     - In part: the overshoot comparator fires a 3.4-3.8 uA cut on the gate (CCN sourced at 0.6-0.7 of it) and a 150-180 uA sink on VOUT, so each lift is taken back. The bucket boost stays; the second revision's tapered boost and floored cut were built and set aside (design notes)
     - load_step bursts: cr7_burst_peak, cr7_burst_dip, cr7_burst_boost_firings, cr7_burst_late_firings, cr7_small_burst_*, cr7_burst_*_low_supply; the model's record: model_record_overshoot
     - 0 -> 10 mA burst into 100 pF: peak 85.9-144.9 mV (met; 107.0-204.9 mV before the cut), 154.8 mV at ff_hot 1.62 V (listed); dip 81.8-117.5 mV, no firing after recovery on the 5-6 edges of 40 that recover before the next (met); four firings on one edge at ss_cold (listed). 0 -> 1 mA burst into 500 pF 52.7-104.5 mV (met). The model's record 77.0-146.6 mV (met; 204.3 mV before)
   * - CR8
     - A supply dip to 1.2 V after calibration fires the boost and puts up to 1.25 V on the core, then fires it again after recovery
     - high
     - In part: the same cut holds the gate back as the supply returns. A feed-forward sink from the supply and a larger C1 gave little (design notes)
     - line_step: cr8_dip_peak, cr8_dip_late_firings, cr8_line_edge_peak, cr8_line_edge_late_firings and the dip's low-supply rows
     - Dip at 10 mA: 161.8 mV at tt, 172.1 mV at ss_cold, 192.6 mV at ff_hot (380.4 mV before the cut), one firing after recovery at tt and ff_hot (listed); from 1.62 V 64.5-67.0 mV (met). The 1.62 <-> 1.98 V edges in 1 us: 77.5-96.9 mV, no firing after recovery (met; 166.5 mV before)
   * - CR9
     - No bench or model comparison could see CR7: load_step's edges are 20 us apart, the model is compared on undershoot only
     - medium
     - load_step runs bursts; the model carries the overshoot comparator and the cut, and its bench compares the 10 -> 0 mA edge's overshoot with the transistors' as well as the undershoot
     - model: cr9_model_overshoot, cr9_model_overshoot_low_supply, model_agreement_low_supply
     - Overshoot agreement 12.42 % at ff_hot, 15.56 % at tt, 9.13 % at ff_hot 1.62 V (met), 27.12 % at ss_cold (listed: the model's comparator takes the tt figures); undershoot agreement 2.87-12.75 %, 6.01 % at ff_hot 1.62 V (met)
   * - CR10
     - Row 2 has 2.2 mV of margin at ff, 1.62 V, 100 pF
     - medium
     - The cut on the overshoot comparator; ten units of cut rang with the boost once the comparator was drawn, three do not (design notes)
     - load_step: cr10_undershoot_margin, cr10_overshoot_margin and their low-supply rows (120 mV)
     - Undershoot 54.5-110.0 mV, 116.9 mV at ff_hot 1.62 V; overshoot 63.0-104.0 mV, 112.9 mV at ff_hot 1.62 V (met; 147.7 mV before)
   * - CR11
     - The gate winds below its no-load level after the falling edge
     - medium
     - None that held: the revision's cut with a replica floor stopped 25-54 mV below the level at 500 pF (design notes); the cut in the regulator has no floor
     - load_step: cr11_gate_windup, cr11_burst_gate_windup and their low-supply rows
     - 3.8-10.9 mV at 100 pF and 6.8-23.2 mV at 500 pF after one edge; 6.8-39.8 mV over the bursts (listed)
   * - FR1
     - A cut that conducts while the output is high drives the gate to VSS and the boost then fires
     - high
     - The cut is 3.6 uA and lets go at V_OS, so over one comparator release it moves the gate 6 mV; its VOUT sink is 150-180 uA, off at rest. The floor at the no-load level is not built (listed as cut_floor)
     - load_step and line_step firings of the boost on both edges; r2_boost_release
     - No firing on the falling edge (dr1_boost_firings_dn 0) and no boost conduction after recovery at any corner (met)
   * - FR2
     - Two copies of the present comparator break row 5 (about 64 uA against 60)
     - high
     - A low-current overshoot comparator of its own, drawn in 5231 um2; the iq bench prints its share
     - iq: r5_iq, os_share_ua; signoff/overshoot.toml: os_iq, os_delay, os_release
     - Row 5 54.96 uA at tt with the comparator's 3.74 uA share (its divider included), 56.3 uA with the logic (met); threshold to OS 11.8-13.3 ns extracted against 10 ns, and no firing on the 8 mV/ns ramp at ss_cold (listed)
   * - FR3
     - The release rule had no usable branch: bang-bang undershoots, a fast tapered path closes a 36 MHz loop with 0-15 deg
     - high
     - The cut is bang-bang at a current that meets I x t_release <= (C_gate + Cc) x 50 mV: 3.6 uA x 15 ns = 0.05 pC against 0.45 pC (ten units, 0.18 pC, rang with the boost). No tapered path is built, so no stability bench breaks one
     - None (listed as fr3_stability and tapered_boost)
     - Not run
   * - FR4
     - Recovery within 1 us is out of reach at both edges
     - medium
     - In part: the cut and VOUT sink take the output down to V_OS; below it the loop alone brings it into the band
     - load_step: fr4_recovery_up, fr4_recovery_dn and their low-supply rows (2000 ns)
     - Rising edge 0-3 ns at 100 pF except 2451 ns at ff_hot, 2481-2553 ns at 500 pF; falling edge 3403-4662 ns (listed)
   * - FR5
     - An offset threshold from NB times a resistor fills the whole 1.030-1.060 V window over res_high_po's spread
     - high
     - A compensated VSNS divider (14 res_high_po units, 1.0 MOhm) against TAP, so that V_OS is TAP times 14/13
     - signoff/overshoot.toml: os_threshold (20 samples at each corner), os_hysteresis
     - 1044.2-1045.7 mV at the corners; 1026.8-1064.4 mV over the samples, 10 of 60 outside (listed); hysteresis 1.88-4.23 mV (met)

Figures from the clean-clone `.ci/run` on commit d29469b (2026-12-26): `signoff run signoff/kalm_rail.toml`,
SIGNOFF OPEN in 1683 s, `signoff run signoff/overshoot.toml`, SIGNOFF OPEN in 26 s, and `signoff run
signoff/undershoot.toml` (comp_trigger_delay among its rows), SIGNOFF PASS in 48 s. The 200-sample mismatch
figures are from `make mc` (doc/mismatch.md names its runs); the crossings are in doc/crossings.md, run on
0bc2f5e, before the compact comparator layout and the overshoot comparator path.
