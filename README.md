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
wrapper; `benches/` plain ngspice decks; `tools/` the gm/ID table generator and the pass-array generator;
`tests/` pytest; `signoff/` the sign-off configuration, its locked limits and the pending list; `doc/` the
review table, design notes and design-review cases.

## Results

RESULTS_TABLE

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
SIGNOFF_WALL_TIME
