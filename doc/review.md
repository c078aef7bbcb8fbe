# Review table: the design review's findings DR1-DR10

The design review of the plan found ten faults (kalm-rail design review, DR1-DR10). Each is designed
against in the first cut; this table gives, for each, the run or row that shows it, its figure at typical,
and its status. Every figure is from the schematic (hand-written SPICE with estimated wire loads; nothing
is drawn yet) and from the CI run named at the foot of this page (`make test`, `signoff run
signoff/kalm_rail.toml`), at tt, 1.80 V, 27 C unless the line says otherwise; worst figures over the
corners come from the same run. The rows named here are the specification's (r1-r7) or the project's own
(dr*, comp_*, trip_reuse_*) in signoff/kalm_rail.toml; a row that is not met is on signoff/pending.

Status: **closed** (met at every corner the row runs), **open for the corners** (met at typical, missed at
another corner, listed), **listed miss** (missed at typical too, listed), **not built** (listed).

| | Finding | Run or row | Figure at typical (schematic) | Status |
|---|---|---|---|---|
| DR1 | Cc undoes every boost | load_step: dr1_boost_firings_up, dr1_boost_firings_dn, r2_boost_release; gate 1 us after each edge | 0 -> 10 mA: 3 firings at 100 pF, 2 at 500 pF; 10 -> 0 mA: 0 firings; boost conduction after recovery 0 ns at both loads; gate 1 us after the edges 1.003 V (up) and 0.813 V (down) at 100 pF | listed miss: firings on the up edge (dr1_boost_firings_up, 5 worst at ss_cold 100 pF); open for the corners: dr1_boost_firings_dn (2 at ff_hot 500 pF), r2_boost_release (30.4 ns ff_hot 500 pF) |
| DR2 | Nothing bounds the boost's charge per firing | load_step: boost charge per firing; dr2_small_step_release, dr2_small_step_overshoot (0 -> 1 mA, 500 pF) | charge per firing 1.11 pC (100 pF), 1.60 pC (500 pF); 0 -> 1 mA into 500 pF: 1 firing, 1.60 pC, 0 ns after recovery, overshoot 56.5 mV | open for the corners: dr2_small_step_release 12.9 ns at ss_cold; dr2_small_step_overshoot closed (75.6 mV worst, ff_hot) |
| DR3 | The undershoot budget ignored the follower's curve | comp_delay: comp_delay row; load_step: r2_undershoot | threshold to COMP_N falling 3.70 ns (8 mV/ns ramp); undershoot 101.1 mV at 100 pF | closed: comp_delay 4.64 ns worst (ss_cold) against 6 ns; r2_undershoot 137.7 mV worst (ff_hot 100 pF) against 150 mV; the 100 mV stretch is missed |
| DR4 | The overshoot detector could not reach its budget | detector bench (pull-down against overshoot); load_step: r2_overshoot, dr4_gate_pull (ff_hot) | detector sink on GATE 3.90 uA idle, 5.64 / 7.83 / 13.48 / 20.47 uA at +25 / 50 / 100 / 150 mV; overshoot 111.5 mV (100 pF); gate pulled 58.3 mV within the edge (100 pF) | listed miss: dr4_gate_pull 55.0-60.4 mV at ff_hot against 200 mV; r2_overshoot closed (144.9 mV worst, ff_hot 500 pF) |
| DR5 | PSR at 1 kHz pinned to the bandwidth ceiling | psr: r4_psr_1k; loop_ac: r3_phase_margin, unity-gain frequency | PSR at 1 kHz 46.48 dB; first unity-gain crossing 138.0-151.4 kHz over the loads and capacitances of row 3 (150.3 kHz at 100 pF, no load; 138.0 kHz at 500 pF, no load; 148.6 kHz at 10 mA); phase margin 63.0 deg worst (100 pF, 100 uA) | r4_psr_1k and r3_phase_margin closed (46.30 dB, 47.4 deg worst); listed miss: dr5_ugf_floor 128.2 kHz worst (ff_hot 500 pF, no load) against 150 kHz |
| DR6 | Iq measured with the comparator at its trip point | iq: r5_iq and the comparator's share; comp_delay: comp_iq; startup: supply current during calibration | Iq 49.58 uA with the comparator's share 12.73 uA; supply current during calibration 50.7 uA | closed (r5_iq and comp_iq bind at typical) |
| DR7 | The output overshoots at every power-up | startup: dr7_startup_peak (0 and 10 mA, 100 and 500 pF), dr7_vref_late_peak (VREF from 20 us) | start-up peak 1019.9 mV (no load) to 1034.7 mV (10 mA, 500 pF); VREF from 20 us: 1014.4 mV | closed: 1046.0 mV worst (ff_hot, 500 pF, 10 mA), VREF late 1026.2 mV worst (ff_hot), both against 1050 mV |
| DR8 | Leaving calibration fired the boost | startup over 6 mismatch samples: dr8_peak_after_cal, boost charge after CAL_DONE | peak after CAL_DONE 994.3-1003.4 mV over the 6 samples (final codes 14-20); boost charge after CAL_DONE below 0.0001 pC | closed: dr8_peak_after_cal 1003.4 mV worst against 1010 mV |
| DR9 | No undershoot protection while calibrating or with CLK stopped | startup: dr9_noclk_vout (CLK stopped), dr9_cal_step_undershoot (0 -> 10 mA at 30 us) | CLK stopped: 999.64 mV (no load), 999.61 mV (10 mA), CAL_DONE never rises; 0 -> 10 mA at 30 us during calibration: 229.2 mV undershoot | dr9_noclk_vout closed (999.56-999.88 mV); listed miss: dr9_cal_step_undershoot (306.1 mV worst, ff_hot), reported as the design review asks; CAL_DONE is the power-good output |
| DR10 | The search read a forced constant | trip over 20 mismatch samples: dr10_search_ok, final code, COMP's toggles | 20 samples: final codes 14-19, COMP toggled 1-7 times, search_ok 1 in every sample; trip 968.19-969.53 mV | closed: search_ok 1 in all 60 samples (tt, ss_cold, ff_hot); the logic's own bench (sar_bench) is not built yet (listed) |

## Notes

- The detector bench (benches/detector.sp) feeds no row, so `signoff run` does not run it; its figures
  come from `signoff sim signoff/kalm_rail.toml detector --corner C --samples 0` at each corner on commit
  77c5d43 (schematic; ip/os_detector.sp has changed in its comments only since). Sink on GATE at idle and at +25 / 50 / 100 / 150 mV of overshoot: tt 3.90 uA,
  5.64 / 7.83 / 13.48 / 20.47 uA; ss_cold 4.31 uA, 6.56 / 9.43 / 16.78 / 25.75 uA; ff_hot 3.59 uA,
  4.93 / 6.59 / 10.86 / 16.26 uA. Charge on GATE over a +100 mV step: 0.84 / 1.02 / 0.70 pC. Against Cc and
  the gate this pulls 55-60 mV in 100 ns, not the 0.2 V of the budget (dr4_gate_pull, listed).
- Boost conduction after recovery (r2_boost_release, DR1, DR2) is counted from the output's first entry
  into 1.000 V +-1% after the load edge has ended, and sums every firing up to the next edge, so a boost
  that chatters is counted (Design review: cases from the second review of the plan, case 1).
- The phase margin (r3, DR5) is read with the probe in the VSNS line that the OTA, the overshoot detector and
  the comparator share, so the detector's own loop is broken too; the row takes the smallest margin over
  all unity-gain crossings.
- The trim holds over temperature without a reset: trip_reuse_cold_code_hot 967.3 mV and
  trip_reuse_hot_code_cold 965.1 mV worst over 20 samples (tt process), against 962-978 mV.
- The Verilog-A model, the logic's self-checking bench and flow, the layout of the undershoot path and the
  four planted faults are not built; they stand on signoff/pending with the rows they feed.

## The run

All figures except the detector's are from one `.ci/run` (`make test`) on a clean clone of commit
129197b, on 2026-12-25: pytest 34 passed; `signoff run signoff/kalm_rail.toml` ended
SIGNOFF OPEN (24 of 41 spec items passed, every failure on signoff/pending), wall time 481 s on this
machine's 8 cores. Per-corner figures were read from the run logs under build/signoff/kalm_rail/spec/.
The loop bench reads each unity-gain crossing interpolated between its AC points (design notes: the loop
bench read each crossing at the sample after it). Later commits change documents only.
