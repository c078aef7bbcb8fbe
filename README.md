# kalm-rail

kalm-rail is a capacitor-less 1.0 V, 10 mA low-dropout regulator in SKY130 for the switching digital core
of a sensor-interface chip: 1.62-1.98 V in, -40 to 105 C, 100-500 pF of core decoupling and no external
capacitor. The pass device is a native NMOS follower (nfet_03v3_nvt, common drain), so the error amplifier
runs straight from the input with no charge pump. A continuous-time undershoot comparator fires a boost
that charges the pass gate on a load step, a current-mode detector pulls the gate down on overshoot, an
output sink takes the output back down when it stays high, an overshoot comparator at 1.045 V fires a small
cut on the gate and a sink on the output, and the undershoot comparator's offset is trimmed at start-up by a
5-bit successive-approximation search.

The whole circuit is hand-written transistor-level SPICE with its trim logic in SystemVerilog. The
undershoot path (comparator, trim DAC, boost and pass array) and the overshoot comparator are drawn by
Magic scripts, checked by DRC and LVS, extracted, and simulated extracted in every bench of the whole
regulator; the other blocks, the cut among them, are schematics with estimated wire loads. The fast paths'
second revision (a tapered boost, a cut with a floor) was built and set aside (doc/design-notes.md).

## Block diagram

```
 VIN ──┬──────────────┬────────────────┬─────────────────────┬──────────┐
   ┌───┴────┐     ┌───┴─────┐     ┌────┴──────┐         ┌────┴─────┐ D  │
VREF─┤- ea_ota│OUT1─┤ ea_cs   ├GATE─┤  boost    ├─ GATE ──┤pass_array│    │
 ┌───┤+ (5T)  │ Rz│ │PMOS CS  │  │  │ bucket-fed│        G│ 20 x nvt │    │
 │   │   OVH ─┼──┐CCN│Cc, hold │  │  │ sink CCN  │         └────┬─────┘    │
 │   └────────┘  │ │ OVH sink├──┼──┼── VOUT     │              │ S        │
 │               │ └─────────┘  │  └────▲──────┘              │          │
 │               ├── os_detector┘       │ COMP_N (fire AND BOOST_EN)     │
 │               │   (C2 from VSNS; sinks GATE, sources CCN)   │         │
 │   ref_divider: VREF → TAP = 0.97·VREF                       │         │
 │   comparator: INP = VSNS (TAP while CAL_EN), INN = TAP ─► COMP_N, COMP│
 │   trim_sar (CLK, RST_N, COMP) ─► TRIM[4:0], CAL_EN, BOOST_EN, CAL_DONE
 │   trim_dac: TRIM[4:0] ─► the comparator's trim                      │
 │   os_comparator: VSNS·13/14 against TAP ─► OS (armed by BOOST_EN)   │
 │   cut: while OS, 3.6 uA from GATE, CCN sourced, 170 uA from VOUT    │
 │   bias: IBIAS ─► NB, PB, BIAS_OK; bleed sink on VOUT                │
 └──────────── VSNS (sense line, tied to VOUT at the load) ── VOUT ──┴── C_L 100-500 pF, I_load 0-10 mA
```

## Files

| folder | contents |
|---|---|
| `ip/` | one block a file; `ip/kalm_rail.sp` wires them; `ip/pass_array.sp` is written by `tools/gen_pass_array.py` |
| `rtl/` | the trim logic and its d_cosim wrapper |
| `tb/` | the trim logic's search bench (Icarus and Verilator) and its reset test (Icarus) |
| `flow/` | the trim logic's OpenROAD configuration, constraints and run script |
| `model/` | the Verilog-A model (`kalm_rail.va`), its fit and record (`fit.py`) and their measurements (`measure.py`) |
| `benches/` | plain ngspice decks, one a figure group; `comp_trigger`, `pass_headroom`, `boost_off`, `dac_steps`, `os_threshold` and `os_comparator` hold one drawn block each; `sar_bench.sh` and `sar_flow.sh` run the logic's benches for signoff |
| `layout/` | the Magic scripts of the undershoot path and the overshoot comparator, one file a cell (`layout/common.tcl` has the shared procedures) |
| `tools/` | gm/ID tables, the pass-array generator, the sweeps' and the record's report writers (they copy signoff's tables), the datasheet's plots (`plots.py`) |
| `tests/` | pytest; `tests/cases/` inputs written here; `tests/faults/` the planted layout, logic and circuit faults |
| `signoff/` | the three sign-off configurations, the locked limits, the pending list; `signoff/sweeps/` the sweeps' configurations |
| `doc/` | the datasheet and its curves, design review table, design notes, mismatch and crossing records, layout pictures |

## Results

Figures from the clean-clone run of `.ci/run` on commit d29469b (2026-12-26; exit 0 in 1810 s, pytest 70 passed, SIGNOFF OPEN, OPEN and PASS). Its
transistor figures equal those of the run of e4f596b, the same circuit; only the model's figures differ. Every bench
simulated pass_array, trim_dac, boost, comparator and os_comparator as extracted by Magic from their layouts
(the run folders' cells.spice) and the other six blocks, the cut among them, as schematics with estimated
wire loads, although signoff's table labels every figure "schematic". "Typical" is tt, 1.80 V, 27 C;
"worst" is the worst over the three locked corners (tt; ss_cold: slow, 1.62 V, -40 C; ff_hot: fast, 1.98 V,
105 C), the loads and capacitances each row sets, and its mismatch samples.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| Main function: output after start-up and calibration, 0 and 10 mA | 990-1010 mV | 999.63-999.64 mV | 999.60 mV, ss_cold | met |
| 1: output 0-10 mA before trim, 20 samples a corner | 990-1010 mV | 996.68-1001.63 mV | 996.52 / 1001.84 mV | met |
| 1: boost current at rest, 20 samples | at most 1 uA | 4.0e-6 to 4.5e-6 uA | 8.5e-6 uA, ff_hot | met |
| Input minus pass gate, 1.62 V, 10 mA | at least 100 mV | 573.1 mV | 475.9 mV, ss_cold | met |
| 2: undershoot, 0 -> 10 mA in 100 ns | at most 150 mV | 62.2 (500 pF), 95.2 mV (100 pF) | 110.0 mV, ff_hot 100 pF; 116.9 mV at 1.62 V | met |
| 2: overshoot (either edge) | at most 150 mV | 73.2-78.9 mV | 104.0 mV, ff_hot 100 pF; 112.9 mV at 1.62 V | met |
| 2: boost conduction after the output recovers to 1 % | 0 ns | 0 ns | 0 ns at every corner, and at ff_hot 1.62 V | met |
| 3: phase margin, every load, 100 / 500 pF | at least 45 deg | 61.7 deg | 47.9 deg, ff_hot 500 pF no load; 54.7 deg at ss_cold 1.98 V | met |
| 4: PSR at 1 kHz, 10 mA | at least 40 dB | 46.50 dB | 46.32 dB, ff_hot | met |
| 4 (stretch): PSR at 1 MHz | at least 20 dB | 10.48 dB | 9.42 dB, ff_hot 500 pF | stretch, missed |
| 5: quiescent current, no load | at most 60 uA | 54.96 uA, and 1.0-1.3 uA for the trim logic at 1 MHz | binds at typical | met |
| 6: start-up settling to 1 % | at most 100 us | 15.04-15.36 us | 16.22 us, ff_hot no load | met |
| 6: calibration done | at most 100 us | 49.50 us | 49.50 us | met |
| 7: comparator trip after calibration, 20 samples a corner | 962-978 mV | 968.88-970.45 mV | 967.78 / 974.36 mV | met |
| 7: trip before calibration (reported) | | 958.1-976.8 mV | 958.1-979.4 mV | reported |
| 7: trip with the code found at the other end of -40 to 105 C, 5 samples | 962-978 mV | 962.69-970.21 mV | 962.69 mV | met |
| Comparator threshold to COMP_N, whole regulator's bench (drawn) | at most 6 ns | 5.82 ns | 6.11 ns, ff_hot | missed, listed |
| Comparator threshold to COMP_N, drawn comparator alone with the boost's switch | at most 6 ns | | 5.93 ns, ff_hot (signoff/undershoot.toml) | met |
| Comparator threshold to COMP_N and release, with wiring (CR1) | at most 4 ns | 5.82 / 4.93 ns | 6.11 / 5.54 ns | missed, listed |
| Comparator supply current at rest | at most 14 uA | 13.24 uA | binds at typical | met |
| Start-up peak, 10 us ramp, 0 / 10 mA, 100 / 500 pF | at most 1050 mV | 1010.7-1017.4 mV | 1029.0 mV, ff_hot 500 pF | met |
| Start-up peak with VREF 20 us late | at most 1050 mV | 1041.7 mV | 1052.8 mV, ff_hot | missed, listed |
| Peak after CAL_DONE, 6 samples | at most 1010 mV | 998.8-1002.2 mV | 1002.2 mV | met |
| Boost firings on the 0 -> 10 mA edge | at most 1 | 1 | 2, ss_cold 500 pF | missed, listed |
| Boost conduction after recovery, 0 -> 1 mA into 500 pF | 0 ns | 0 ns | 0 ns | met |
| Gate pulled down within the 10 -> 0 mA edge | at least 200 mV | | 92.9 mV, ff_hot 500 pF | missed, listed |
| First unity-gain crossing | at least 150 kHz | 119.2-125.1 kHz | 115.6 kHz, ff_hot 500 pF | missed, listed |
| Output with CLK stopped | 990-1010 mV | 999.63-999.64 mV | 999.60 mV, ss_cold | met |
| 0 -> 10 mA during calibration, boost off | at most 150 mV | 225.3 mV | 293.7 mV, ff_hot | missed, listed (CAL_DONE is power-good) |

The fast paths, bursts and the supply (the project's own rows for the design review's CR7-CR11 and FR1-FR5;
the same run, "1.62 V" is ff_hot at the low end of the supply):

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| 2 with 20 % margin: undershoot | at most 120 mV | 62.2-95.2 mV | 110.0 mV; 116.9 mV at 1.62 V | met |
| 2 with 20 % margin: overshoot | at most 120 mV | 73.2-78.9 mV | 104.0 mV; 112.9 mV at 1.62 V | met |
| Back within 1 % after the 0 -> 10 mA edge | at most 2000 ns | 0 (100 pF), 2481 ns (500 pF) | 2553 ns, 1.62 V 500 pF | missed, listed |
| Back within 1 % after the 10 -> 0 mA edge | at most 2000 ns | 4380-4662 ns | 4662 ns, tt 500 pF | missed, listed |
| Gate below its no-load level after the falling edge | at most 10 mV | 6.4-12.8 mV | 23.2 mV, 1.62 V 500 pF | missed, listed |
| Burst of 0 -> 10 mA pulses into 100 pF: peak against 1.000 V | at most 150 mV | 125.9 mV | 144.9 mV; 154.8 mV at 1.62 V | missed at 1.62 V, listed |
| Same burst: dip against 1.000 V | at most 150 mV | 95.5 mV | 110.2 mV; 117.5 mV at 1.62 V | met |
| Same burst: boost firings on one edge, and after recovery | at most 1, and 0 | 1, 0 | 4 at ss_cold, 0 | missed, listed |
| Same burst: gate below its no-load level | at most 10 mV | 37.4 mV | 37.8 mV; 39.8 mV at 1.62 V | missed, listed |
| Burst of 0 -> 1 mA pulses into 500 pF: peak, firings after recovery | at most 150 mV, 0 | 76.0 mV, 0 | 104.5 mV, 0 | met |
| Supply dip to 1.2 V for 5 us, 1 and 10 mA: output against 1.000 V | at most 150 mV | 117.6 / 161.8 mV | 192.6 mV, ff_hot 10 mA; 67.0 mV from 1.62 V | missed, listed |
| Same dip: boost firings after recovery | 0 | 0 / 1 | 1 at tt and ff_hot | missed, listed |
| Supply 1.62 -> 1.98 -> 1.62 V in 1 us at 10 mA: output against 1.000 V, firings after recovery | at most 150 mV, 0 | 88.2 mV, 0 | 96.9 mV, ff_hot, 0 | met |
| Model against transistors, overshoot of the 10 -> 0 mA edge | at most 20 % | 15.6 % | 27.1 %, ss_cold; 9.1 % at 1.62 V | missed at ss_cold, listed |
| Overshoot comparator supply current, with its divider (iq bench) | at most 6 uA (the architecture's budget) | 3.74 uA | binds at typical | met |

In the bursts the output comes back into 1 % before the next edge on only 5 or 6 of the 40 edges at 10 mA and
on 12 to 20 at 1 mA (load_step's burst_unrecovered_edges, 34-35 and 20-28 in the same run), so the count of
firings after recovery covers those edges alone; the recovery rows above say why.

The overshoot comparator alone, drawn and extracted (`signoff run signoff/overshoot.toml`, the same CI run):

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| Threshold V_OS on a slow ramp, 20 samples a corner | 1030-1060 mV | 1045.4 mV | 1026.8 / 1064.4 mV (10 of 60 outside) | missed, listed |
| Hysteresis | 0-5 mV | 1.89 mV | 4.23 mV, ff_hot | met |
| Threshold to OS, 4 and 8 mV/ns ramps | at most 10 ns | 13.3 ns | 11.8 ns at ff_hot; no firing on the 8 mV/ns ramp at ss_cold | missed, listed |
| Release, the same ramps turning 40 mV above V_OS | at most 15 ns | 14.5 ns | not measured at ss_cold (no firing) | missed, listed |
| Supply current at rest | at most 3 uA | 2.76 uA | binds at typical | met |

One boost firing lifts the gate by a bounded charge, which at 500 pF is more than the step needs: 1 us after a
rising edge the output stands 5-43 mV high, the overshoot comparator's cut holds it just under 1.045 V, and the
loop brings it back within 1 % in 2.5-2.6 us (the recovery rows above, listed; CR4).

The mismatch and crossing records are in doc/mismatch.md and doc/crossings.md; both predate the overshoot
comparator and its cut (the 200-sample runs also the boost's present sizes of 0bc2f5e), and CI's own 20 samples
a corner ran on the present circuit. The design review's findings, each with its run and figure, are in
doc/design_review.rst; every failure met while designing is in doc/design-notes.md, and the datasheet is
doc/datasheet.md.

The trim logic has its own benches, which no analog corner bears on (the same CI run; the figures have not changed since 3701c97):

| Row | Limit | Figure | Status |
|---|---|---|---|
| Failed checks of the search bench, Icarus 13 and Verilator 5 | 0 | 0 | met |
| Searches checked, at least one for each of the 32 codes | at least 32 | 123 | met |
| Outputs unknown after reset, Icarus | 0 | 0 | met |
| Setup slack, slow and fast corners, 5 % derate (OpenROAD, sky130_fd_sc_hd) | at least 0 ns | 8.345 ns, slow | met |
| Hold slack, same | at least 0 ns | 0.161 ns, fast | met |
| Detailed router's violations | 0 | 0 | met |

The logic's supply current at 1 MHz, from the flow's power report with its default switching activity, is
1.31 uA at the slow corner (ss, 100 C, 1.60 V; 0.52 uA of it leakage) and 1.00 uA at the fast corner (ff,
-40 C, 1.95 V). The transistor benches run the logic in d_cosim, which draws nothing, so row 5's 54.96 uA
leaves it out: with it the regulator draws about 56.3 uA, 3.7 uA under the limit.

The Verilog-A model (model/kalm_rail.va) is fitted at each corner from short runs of the blocks, the drawn ones
extracted, and then runs a random record of 2000 load edges at each of 100 and 500 pF (the same CI run;
"1.62 V" is ff_hot at the low end of the supply). Its overshoot comparator and cut take the drawn comparator's
figures at tt and are not fitted at each corner.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot, 1.62 V | Status |
|---|---|---|---|---|---|---|
| Model against transistors, undershoot of the 0 -> 10 mA step | at most 20 % | 2.87 % | 7.84 % | 12.75 % | 6.01 % | met |
| Model against transistors, overshoot of the 10 -> 0 mA step | at most 20 % | 15.56 % | 27.12 % | 12.42 % | 9.13 % | missed at ss_cold, listed |
| 2 on the model: worst undershoot over the record | at most 150 mV | 100.83 mV | 84.68 mV | 121.14 mV | 130.27 mV | met |
| 2 on the model: worst overshoot over the record | at most 150 mV | 107.26 mV | 76.97 mV | 146.56 mV | 145.20 mV | met |
| 2 on the model: boost conduction after recovery, summed | 0 ns | 0 | 0 | 18.81 ns | 23.86 ns | missed, listed |

Before the overshoot comparator and its cut the record's overshoot reached 166.1 mV at tt and 204.3 mV at
ff_hot (signoff run of 2026-12-26 on the circuit of b937192 with the compact comparator). `make record` runs
the model over 10^5 edges at each corner in runs of 2000 edges (doc/record.md, model only, on 8debc8a, before
the cut): undershoot at most 128.5 mV (132.9 mV at ff_hot, 1.62 V), overshoot up to 226.5 mV at ff_hot, and
boost conduction after recovery of 36.5 ns at tt and 540.7 ns at ff_hot summed over the 10^5 edges; it took
about 13 minutes on 8 cores.

### Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project; the row named must fail
there and pass here.

| fault | the slip | caught by |
|---|---|---|
| pass_row_missing_via | the pass array's bottom row drawn without its drain vias | LVS of pass_array (signoff/undershoot.toml) |
| sar_decide_old_sample | the search decides from the synchroniser's third flop | sar_bench_failures |
| ea_cs_rz_short | the common-source stage's Rz typed at a tenth of its length | r3_phase_margin |
| boost_limiter_quarter | the boost's limiter and its replica drawn at a quarter of their width | model_agreement_low_supply: the fitted boost current falls to 32-37 %, and at ff_hot, 1.62 V the model's step undershoots 128.9 mV against the transistors' 178.0 mV (27.6 %); at tt and ff_hot, 1.98 V model_agreement fails too, at 24.1 and 32.8 % (signoff sim on a patched copy) |

## Layout

The undershoot path and the overshoot comparator are drawn by `layout/*.tcl` (Magic with the kit's device
generators; `make gds` writes build/gds, which is never committed) and checked by `signoff run
signoff/undershoot.toml` and `signoff run signoff/overshoot.toml`: DRC in the
kit's KLayout deck and Magic's full rules, LVS with netgen, and Magic's extraction. Every bench of the whole
regulator simulates these extractions in place of the schematics.

| cell | what is drawn | area (um2) |
|---|---|---|
| pass_array | 20 native units of 10 x 5 um, each in its own guard ring and native marker, metal3 straps for 10 mA | 2716.8 |
| trim_dac | 85 W=2 L=4 sink units in a one-dimensional common centroid with end dummies, steering switches and input buffers | 8435.4 |
| boost | limiter and replica side by side, the 15 pF and 11 pF buckets and the PB capacitor beside the row | 19662 |
| comparator | two rows of MOS, the input pair ABBA with end dummies, each matched resistor pair folded into one interleaved array (ABBA) with dummy bars, the MIMs beside them | 15597 |
| os_comparator | one row of MOS, the pair beside its tail, X, D and Z on the lowest tracks, the 14-unit divider as one array with the upper unit near its middle and a dummy at each end, the two MIMs under its DIV end | 5231 |

![pass array](doc/layout_pass_array.png) ![trim DAC](doc/layout_trim_dac.png)
![boost](doc/layout_boost.png) ![comparator](doc/layout_comparator.png)
![overshoot comparator](doc/layout_os_comparator.png)

The pictures are made by `make layout-png` (KLayout, `layout/png.py`).

## Commands

    make              # builds the trim logic for d_cosim, runs the whole circuit at typical (start-up with
                      # calibration, then the load steps) and prints its figures
    make test         # CI: builds the logic and the layouts, runs pytest, signoff run on every configuration
                      # in signoff/, then prints signoff/pending
    make gds          # the drawn blocks' layouts (build/gds)
    make layout-png   # the layout pictures in doc/
    make mc           # 200 fixed-seed mismatch samples of dc_load and trip at tt, ss_cold, ff_hot (doc/mismatch.md)
    make crossings    # each block's shortest bench at the crossings of the ranges (doc/crossings.md)
    make gmid         # gm/ID, ID/W, gm/gds and fT tables of the kit devices at the three corners (build/gmid/)
    make model        # the Verilog-A model, compiled by OpenVAF (build/model)
    make record       # the model's 10^5-edge load record at each corner, in runs of 2000 edges (doc/record.md)
    make sar          # the trim logic's search bench and reset test in Icarus and Verilator (build/sar_bench)
    make flow         # the trim logic through OpenROAD on sky130hd, slow and fast corners (build/flow)

`.ci/run` installs pytest and calls `make test`. It needs ngspice 45 with Verilator (for `ngspice vlnggen`),
Magic, netgen and KLayout, the SKY130 kit under $PDK_ROOT, and `signoff`. `make crossings` took 23 minutes on 7
cores and `make mc` about two hours (dc_load 13 minutes and trip 8-25 minutes a corner, beside other
runs); neither is part of CI.

## Sign-off

The project needs the sign-off tool `signoff` (`signoff help`): it runs the benches at the locked corners
and mismatch samples, checks the drawn blocks, and holds each figure to the specification's rows. Only
its last line, SIGNOFF PASS, is signed off; SIGNOFF OPEN means every failure is on the pending list,
`signoff/pending`, which CI prints.

| configuration | what it signs off | wall time, clean-clone run of d29469b on 8 cores (1810 s, 30.2 minutes in all, just over the 30 minutes aimed at; e4f596b's run took 1702 s), verdict |
|---|---|---|
| signoff/kalm_rail.toml (kind models) | the whole regulator, its trim logic and its model, every row of the specification and the project's rows, the logic fault and two circuit faults | 1683 s (1479 s the rows, 204 s the faults), SIGNOFF OPEN |
| signoff/overshoot.toml (kind analog) | the overshoot comparator alone: DRC, LVS, extraction, its threshold over 20 samples a corner, hysteresis, delay, release and current | 26 s, SIGNOFF OPEN |
| signoff/undershoot.toml (kind analog) | the four drawn blocks of the undershoot path alone: DRC, LVS, extraction, one row each, the layout fault | 48 s, SIGNOFF PASS |
