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
| DR1 | Cc undoes every boost | load_step: dr1_boost_firings_up, dr1_boost_firings_dn, r2_boost_release; gate 1 us after each edge | DR1_TT | DR1_ST |
| DR2 | Nothing bounds the boost's charge per firing | load_step: boost charge per firing; dr2_small_step_release, dr2_small_step_overshoot (0 -> 1 mA, 500 pF) | DR2_TT | DR2_ST |
| DR3 | The undershoot budget ignored the follower's curve | comp_delay: comp_delay row; load_step: r2_undershoot | DR3_TT | DR3_ST |
| DR4 | The overshoot detector could not reach its budget | detector bench (pull-down against overshoot); load_step: r2_overshoot, dr4_gate_pull (ff_hot) | DR4_TT | DR4_ST |
| DR5 | PSR at 1 kHz pinned to the bandwidth ceiling | psr: r4_psr_1k; loop_ac: r3_phase_margin, unity-gain frequency | DR5_TT | DR5_ST |
| DR6 | Iq measured with the comparator at its trip point | iq: r5_iq and the comparator's share; comp_delay: comp_iq; startup: supply current during calibration | DR6_TT | DR6_ST |
| DR7 | The output overshoots at every power-up | startup: dr7_startup_peak (0 and 10 mA, 100 and 500 pF), dr7_vref_late_peak (VREF from 20 us) | DR7_TT | DR7_ST |
| DR8 | Leaving calibration fired the boost | startup over 6 mismatch samples: dr8_peak_after_cal, boost charge after CAL_DONE | DR8_TT | DR8_ST |
| DR9 | No undershoot protection while calibrating or with CLK stopped | startup: dr9_noclk_vout (CLK stopped), dr9_cal_step_undershoot (0 -> 10 mA at 30 us) | DR9_TT | DR9_ST |
| DR10 | The search read a forced constant | trip over 20 mismatch samples: dr10_search_ok, final code, COMP's toggles | DR10_TT | DR10_ST |

## Notes

NOTES

## The run

RUN_LINE
