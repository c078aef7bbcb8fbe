# kalm-rail

kalm-rail is a capacitor-less 1.0 V, 10 mA low-dropout regulator in SKY130 for the switching digital core
of a sensor-interface chip: 1.62-1.98 V in, -40 to 105 C, 100-500 pF of core decoupling and no external
capacitor. The pass device is a native NMOS follower (nfet_03v3_nvt, common drain), so the error amplifier
runs straight from the input with no charge pump. A continuous-time undershoot comparator fires a boost
that charges the pass gate on a load step, a current-mode detector pulls the gate down on overshoot, and
the comparator's offset is trimmed at start-up by a 5-bit successive-approximation search.

This is the first cut: the whole circuit as hand-written transistor-level SPICE (schematic, with junction
areas and estimated wire loads), the trim logic in SystemVerilog, and a bench for every row of the
specification. Nothing is drawn yet.

## Block diagram

```
 VIN ──┬──────────────┬────────────────┬─────────────────────┬──────────┐
   ┌───┴────┐     ┌───┴─────┐     ┌────┴──────┐         ┌────┴─────┐ D  │
VREF─┤- ea_ota│OUT1─┤ ea_cs   ├GATE─┤  boost    ├─ GATE ──┤pass_array│    │
 ┌───┤+ (5T)  │ Rz│ │PMOS CS  │  │  │ onto GATE,│        G│ 30 x nvt │    │
 │   └────────┘  CCN│Cc, hold │  │  │ sink CCN  │         └────┬─────┘    │
 │               │ └─────────┘  │  └────▲──────┘              │ S        │
 │               ├── os_detector┘       │ COMP_N (fire AND BOOST_EN)     │
 │               │   (C2 from VSNS; sinks GATE, sources CCN)   │         │
 │   ref_divider: VREF → TAP = 0.97·VREF                       │         │
 │   comparator: INP = VSNS (TAP while CAL_EN), INN = TAP ─► COMP_N, COMP│
 │   trim_sar (CLK, RST_N, COMP) ─► TRIM[4:0], CAL_EN, BOOST_EN, CAL_DONE
 │   trim_dac: TRIM[4:0] ─► the comparator's trim                      │
 │   bias: IBIAS ─► NB, PB, BIAS_OK; bleed sink on VOUT                │
 └──────────── VSNS (sense line, tied to VOUT at the load) ── VOUT ──┴── C_L 100-500 pF, I_load 0-10 mA
```

Files: `ip/` one block a file (`ip/kalm_rail.sp` wires them); `rtl/` the trim logic and its d_cosim
wrapper; `benches/` plain ngspice decks (detector.sp, the overshoot detector's pull-down against overshoot, feeds no
row and is run by `signoff sim ... detector`; the start-up bench also runs the design review's cases: VREF
late, CLK stopped, a load step during calibration); `tools/` the gm/ID table generator and the pass-array generator;
`tests/` pytest; `signoff/` the sign-off configuration, its locked limits and the pending list; `doc/` the
review table, design notes and design-review cases.

## Results

Figures from the schematic (SPICE netlists with estimated wire loads; no layout is extracted), from one
`.ci/run` (`make test`, `signoff run signoff/kalm_rail.toml`) on a clean clone of commit 129197b,
2026-12-25, which ended SIGNOFF OPEN. "Typical" is tt, 1.80 V, 27 C; "worst" is the worst over the three
locked corners (tt; ss_cold: slow, 1.62 V, -40 C; ff_hot: fast, 1.98 V, 105 C), the loads and capacitances
each row sets, and its mismatch samples. Per-corner figures are read from that run's logs.

| Row | Limit | Typical (schematic) | Worst (schematic) | Status |
|---|---|---|---|---|
| Main function: output after start-up and calibration, 0 and 10 mA | 990-1010 mV | 999.61-999.64 mV | 999.56 mV, ss_cold | met |
| 1: output 0-10 mA, 20 mismatch samples | 990-1010 mV | 993.54-1004.21 mV | 993.15 / 1004.41 mV, ss_cold | met |
| 1: boost current at rest, 20 samples | at most 1 uA | 3.7e-10 uA | 2.0e-7 uA, ff_hot | met |
| Input minus pass gate, 1.62 V, 10 mA | at least 100 mV | 619.0 mV | 501.6 mV, ss_cold | met |
| 2: undershoot, 0 -> 10 mA in 100 ns | at most 150 mV | 101.1 mV (100 pF) | 137.7 mV, ff_hot 100 pF | met |
| 2: overshoot, 10 -> 0 mA in 100 ns | at most 150 mV | 111.5 mV (100 pF) | 144.9 mV, ff_hot 500 pF | met |
| 2: boost conduction after the output recovers to 1% | 0 ns | 0 ns | 30.4 ns, ff_hot 500 pF | missed at the corners, listed |
| 2 (stretch): undershoot | at most 100 mV | 101.1 mV | 137.7 mV, ff_hot 100 pF | stretch, missed |
| 3: phase margin, every crossing, 0 / 100 uA / 10 mA, 100 / 500 pF | at least 45 deg | 63.0 deg | 47.4 deg, ss_cold 100 pF 100 uA | met |
| 4: PSR at 1 kHz, 10 mA | at least 40 dB | 46.48 dB | 46.30 dB, ff_hot | met |
| 4 (stretch): PSR at 1 MHz, 10 mA | at least 20 dB | 8.28 dB | 7.70 dB, ff_hot 500 pF | stretch, missed |
| 5: quiescent current, no load (comparator 12.73 uA of it) | at most 60 uA | 49.58 uA | binds at typical | met |
| 6: start-up settling to 1% | at most 100 us | 12.38 us | 12.38 us, tt | met |
| 6: calibration done | at most 100 us | 49.50 us | 49.50 us | met |
| 7: comparator trip after calibration, 20 samples | 962-978 mV | 968.19-969.53 mV | 967.98 mV, ss_cold | met |
| 7: trip with the code found at the other end of -40 to 105 C | 962-978 mV | 965.14-968.87 mV | 965.14 mV | met (tt process) |
| Comparator delay, threshold to COMP_N, 4 and 8 mV/ns | at most 6 ns | 3.70 ns | 4.64 ns, ss_cold | met |
| Start-up peak, 0 / 10 mA, 100 / 500 pF; VREF late | at most 1050 mV | 1034.7 mV; 1014.4 mV | 1046.0 mV, ff_hot 500 pF 10 mA | met |
| Peak after CAL_DONE, 6 samples | at most 1010 mV | 1003.4 mV | 1003.4 mV, tt | met |
| Boost firings, 0 -> 10 mA edge | at most 1 | 3 (100 pF), 2 (500 pF) | 5, ss_cold 100 pF | missed, listed |
| Gate pulled down within the 10 -> 0 mA edge (105 C) | at least 200 mV | (binds at ff_hot) | 55.0 mV, ff_hot 500 pF | missed, listed |
| First unity-gain crossing, every load and capacitance of row 3 | at least 150 kHz | 138.0-151.4 kHz | 128.2 kHz, ff_hot 500 pF no load | missed, listed |
| Output with CLK stopped, 0 and 10 mA | 990-1010 mV | 999.61-999.64 mV | 999.56 mV, ss_cold | met |
| 0 -> 10 mA during calibration, boost off | at most 150 mV | 229.2 mV | 306.1 mV, ff_hot | missed, listed (power-good is CAL_DONE) |

The review table of the design review's findings DR1-DR10, with every figure at typical, is in
doc/review.md; every row not met, and every part not built yet (the Verilog-A model, the logic's bench
and flow, the layout, the planted faults), is on signoff/pending.

## Commands

    make          # builds the trim logic for d_cosim, runs the whole circuit at typical (start-up with
                  # calibration, then the load steps) and prints its figures
    make test     # CI: builds the logic, runs pytest, signoff run on every configuration in signoff/,
                  # then prints signoff/pending
    make gmid     # gm/ID, ID/W, gm/gds and fT tables of the kit devices at the three corners (build/gmid/)

`.ci/run` installs pytest and calls `make test`. It needs ngspice 45 with Verilator (for `ngspice vlnggen`),
the SKY130 kit under $PDK_ROOT, and `signoff`.

## Sign-off

The project needs the sign-off tool `signoff` (`signoff help`): it runs the benches at the locked corners
and mismatch samples and holds each figure to the specification's rows. Only its last line, SIGNOFF PASS,
is signed off; SIGNOFF OPEN means every failure is on the pending list, `signoff/pending`, which CI prints.
The whole `signoff run signoff/kalm_rail.toml` (9 benches, 3 corners, mismatch samples; 8 cores, one
thread a ngspice run) took 481 s of wall time in the CI run above.
