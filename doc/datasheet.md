# kalm-rail datasheet

kalm-rail is a capacitor-less low-dropout regulator in SKY130 that supplies 1.000 V and up to 10 mA to a
switching digital core. It runs from a 1.62 to 1.98 V rail between -40 and 105 C and is stable with the core's
own 100 to 500 pF of decoupling, with no external capacitor.

The pass device is a native NMOS follower (nfet_03v3_nvt in common drain, 20 units of 10 x 5 um). Because its
threshold is near zero, the error amplifier drives its gate straight from the input rail and no charge pump is
needed. The error amplifier is a five-transistor OTA followed by a Miller-compensated PMOS common-source stage.
A 25 uA bleed keeps the follower biased at no load.

A follower reacts to a load step only as fast as its gate can move, so two fast paths work beside the loop. On
a rising load an undershoot comparator, whose threshold sits at 0.97 of VREF (970 mV), fires a boost that
charges the pass gate with a bounded charge. On a falling load a capacitively coupled detector pulls the gate
down, and a sink on the output takes over while the output stays high. Above 1.045 V an overshoot comparator
fires a small cut on the gate and a 170 uA sink on the output, which takes back a boost lift that stacks in a
burst of load pulses or a gate carried up by a fast rise of the supply. The comparator's offset is trimmed at
start-up by a 5-bit successive-approximation search in the trim logic, which then arms the boost, the
overshoot comparator with it, and raises CAL_DONE.

## Pins

The IP is the regulator (ip/kalm_rail.sp) and its trim logic (rtl/trim_sar.sv), which runs in the VIN domain.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | Input rail. The error amplifier, comparator, boost and trim logic all run from it. |
| VSS | ground | 0 V | |
| VOUT | output | 1.000 V | Regulated output, 0 to 10 mA into 100 to 500 pF. |
| VSNS | input | VOUT | Sense line. Tie it to VOUT at the load. The error amplifier, the overshoot detector and the comparator all read it. |
| VREF | input | 1.000 V | Reference. The tap divider loads it with about 0.5 uA. |
| IBIAS | input | 1 uA | Bias current, sunk by a diode-connected NMOS. |
| CLK | input | VIN logic | Clock of the trim logic, 1 MHz. |
| RST_N | input | VIN logic | Active-low power-on reset. Calibration starts when it rises. |
| CAL_DONE | output | VIN logic | Power-good. High once the trim code is found and the boost is armed. |
| COMP_TOGGLED | output | VIN logic | Status. Low after a search in which the comparator never changed its decision. You may leave it open. |

The regulator and the logic are joined by inner nets that you do not connect.

| Net | From | To | Function |
|---|---|---|---|
| COMP | comparator | trim logic | Comparator decision, taken from its second stage through its own inverter. |
| CAL_EN | trim logic | comparator | High while calibrating. The comparator's input then sits on the 970 mV tap instead of VSNS. |
| BOOST_EN | trim logic | comparator | Arms the boost. Low in reset and during calibration. |
| TRIM[4:0] | trim logic | trim DAC | Trim code, offset binary, 10000 balanced. |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input voltage VIN | 1.62 | 1.80 | 1.98 | V |
| Supply ramp time from 0 V | 10 | | | us |
| Junction temperature | -40 | 27 | 105 | C |
| Load current | 0 | | 10 | mA |
| Load capacitance on VOUT | 100 | | 500 | pF |
| Load step edge, 0 to 10 mA | 100 | | | ns |
| VREF | | 1.000 | | V |
| IBIAS | | 1 | | uA |
| CLK frequency | | 1 | | MHz |

Every figure below was simulated with VIN through 0.5 Ohm, VREF through 1 kOhm and IBIAS with 10 MOhm across
it, as the benches drive them.

## Starting up

Ramp VIN, VREF and IBIAS together and hold RST_N low until they have settled. The benches ramp the supply in
10 us and release RST_N at 12 us. With this ramp, the error amplifier holds the pass gate low while the
bias comes up, so the output rises at the loop's own pace instead of following the supply, and it
settles within 1 % about 15 us after the ramp starts. A ramp of a few hundred nanoseconds fails this: the gate
is carried up with VIN before the hold acts, and the output follows the supply far above the start-up peak
given below, before the loop brings it back.

When RST_N rises, the trim logic waits 16 clock cycles and then sets the five trim bits from the MSB down,
with both comparator inputs on the 970 mV tap. Each bit takes four cycles. After the last bit the comparator's
input returns to VSNS, and two cycles later the logic arms the boost and raises CAL_DONE, about 38 cycles
after RST_N rose (49.5 us after the start of the ramp at 1 MHz). The trim code is held until the next reset.

Hold the core idle until CAL_DONE is high. Until then the boost is off, and a 0 to 10 mA step undershoots by
164 to 296 mV instead of the 54 to 110 mV of a calibrated regulator. The output itself is regulated during
calibration, and it rises by at most 2.4 mV when CAL_DONE rises.

If CLK never comes, the logic stays in its reset state. CAL_DONE stays low, the boost stays off and the
comparator stays parked on its tap. The main loop still regulates the output within 999.6 to 999.7 mV, but
load steps see no boost and the supply current stays at its calibrating level (see Known limits).

## Electrical characteristics

The figures come from the clean-clone CI run of commit d29469b (`signoff run signoff/kalm_rail.toml`), except
where a row names another run. Typical is tt,
1.80 V, 27 C. Min and max are taken over the three locked corners, tt, ss_cold (slow, 1.62 V, -40 C) and ff_hot (fast, 1.98 V, 105 C), the loads and capacitances that each
row names, and the mismatch samples where it says so. Where a row spans several loads, its typical is the
worst of them at tt. Rows marked "1.62 V" or "1.98 V" hold the corner's
process and temperature with the other end of the supply range.

Every figure is a transistor-level simulation of the whole regulator, or for the trip point of the divider,
comparator and trim DAC with the logic. In every bench the comparator, trim DAC, boost, pass array and
overshoot comparator are the netlists extracted by Magic from their layouts, and the other blocks (bias,
error amplifier, detector, divider, cut) are schematics with estimated wire loads. The last column says which part sets the figure: **X**
where the drawn blocks set it, **S** where the schematic blocks do, **X+S** where both matter. No figure in
this table comes from the behavioural model, whose own figures follow under Model.

| Parameter | Conditions | Min | Typ | Max | Unit | Netlist |
|---|---|---|---|---|---|---|
| Output voltage | after calibration, 0 and 10 mA | 999.60 | 999.63 | 999.74 | mV | S |
| Output voltage before trim | 0 to 10 mA, 20 mismatch samples a corner | 996.52 | 999.26 (mean) | 1001.84 | mV | S |
| Load regulation | 0 to 10 mA, after calibration | 1.0 | 1.8 | 4.0 | mV/A | S |
| Line regulation | 1.62 to 1.98 V, 10 mA, 19 us after a 1 us supply edge | -0.039 | -0.023 | -0.008 | mV/V | S |
| Input minus pass gate | 1.62 V, 10 mA | 475.9 | 573.1 | 694.3 | mV | X |
| Undershoot, 0 to 10 mA in 100 ns | 100 pF | 81.4 | 95.2 | 110.0 | mV | X |
| | 500 pF | 54.5 | 62.2 | 77.0 | mV | X |
| | ff_hot, 1.62 V, 100 and 500 pF | 80.1 | | 116.9 | mV | X |
| Overshoot, either edge | 100 pF | 77.7 | 78.9 | 104.0 | mV | X+S |
| | 500 pF | 63.0 | 73.2 | 85.4 | mV | X+S |
| | ff_hot, 1.62 V, 100 and 500 pF | 92.5 | | 112.9 | mV | X+S |
| Output 1 us after the 0 to 10 mA edge, above its level before | 500 pF | 25.6 | 42.2 | 42.5 | mV | X |
| | 0 to 1 mA, 500 pF | 35.3 | 41.0 | 41.0 | mV | X |
| Boost firings on the 0 to 10 mA edge | 100 and 500 pF | 1 | 1 | 2 | | X |
| Boost conduction after the output recovers to 1 % | 100 and 500 pF, also ff_hot at 1.62 V | 0 | 0 | 0 | ns | X |
| Phase margin, smallest over every crossing | 0, 100 uA and 10 mA, 100 and 500 pF | 47.9 | 61.7 | 95.2 | deg | S |
| | ss_cold, 1.98 V | 54.7 | | | deg | S |
| First unity-gain crossing of the loop | same loads | 115.6 | 119.2 | 132.9 | kHz | S |
| Gain margin | where the phase crosses -180 deg (loop curves of 0282257) | 26.7 | 28.1 | | dB | S |
| Loop gain at 10 Hz | same loads | 78.2 | 81.2 | 82.2 | dB | S |
| PSR at 1 kHz | 10 mA, 100 and 500 pF | 46.3 | 46.5 | 46.9 | dB | S |
| PSR at 1 MHz | 10 mA, 100 and 500 pF | 9.4 | 10.5 | 11.2 | dB | S |
| Lowest PSR | 10 mA, 100 and 500 pF, near 180 kHz (PSR curves of 0282257) | 0.9 | 2.0 | 2.8 | dB | S |
| Quiescent current | no load, calibrated, bleed included, tt only | | 55.0 | | uA | X+S |
| | of which the comparator | | 13.2 | | uA | X |
| | of which the overshoot comparator and its divider | | 3.7 | | uA | X |
| | trim logic at 1 MHz (OpenROAD power report, not in the figure above) | 1.00 | | 1.31 | uA | |
| Supply current while calibrating | no load, loads excluded, 20 to 46 us after the ramp starts | 71.0 | 76.2 | 87.9 | uA | X+S |
| Start-up, ramp start to output within 1 % | 10 us ramp, 0 and 10 mA, 100 pF | 12.8 | 15.0 to 15.4 | 16.2 | us | S |
| | 500 pF, no load | 16.1 | 16.1 | 20.2 | us | S |
| Start-up, ramp start to CAL_DONE | RST_N at 12 us, CLK 1 MHz | 49.5 | 49.5 | 49.5 | us | logic |
| Peak output during start-up | 10 us ramp, 0 and 10 mA, 100 and 500 pF | 1006.5 | 1010.7 to 1017.4 | 1029.0 | mV | S |
| Peak output after CAL_DONE | tt, 6 mismatch samples | 998.8 | | 1002.2 | mV | X |
| Comparator trip point after calibration | 20 mismatch samples a corner | 967.8 | 970.5 (mean) | 974.4 | mV | X+S |
| | 200 samples a corner (doc/mismatch.md) | 967.6 | 969.7 (mean) | 974.6 | mV | X+S |
| Comparator trip point before calibration | 20 samples a corner | 958.1 | 969.6 (mean) | 979.4 | mV | X+S |
| | 200 samples a corner (doc/mismatch.md) | 958.5 | 967.1 (mean) | 982.1 | mV | X+S |
| Trip point with the code found at the other end of -40 to 105 C | tt, 5 samples | 962.7 | | 970.2 | mV | X+S |
| Comparator delay, threshold to boost drive | 4 and 8 mV/ns ramps | 4.98 | 5.82 | 6.11 | ns | X |
| | ff_hot, 1.62 V | | | 6.11 | ns | X |
| Comparator release, threshold to boost off | 4 and 8 mV/ns ramps | 4.81 | 4.93 | 5.54 | ns | X |
| Output with CLK stopped | 0 and 10 mA | 999.60 | 999.63 | 999.74 | mV | S |

The lowest PSR is read from the curves below, which rerun the CI run's psr decks at 20 points a decade. The
supply current while calibrating is the startup bench's mean input current, with the load currents taken
out. The comparator's own share of it, parked on its threshold, is 28 to 33 uA at
ss_cold, 33 to 63 uA at tt and 38 to 183 uA at ff_hot over 200 mismatch samples each (trip bench, make mc).

### Model

model/kalm_rail.va is a continuous-time Verilog-A model of the regulator (OpenVAF), fitted at each corner
from short runs of the blocks, the drawn ones extracted; its overshoot comparator and cut take the drawn
comparator's figures at tt. Against the transistors, its undershoot on the 0 to 10 mA step differs by 2.9 %
at tt, 7.8 % at ss_cold, 12.8 % at ff_hot and 6.0 % at ff_hot, 1.62 V, and its overshoot on the 10 to 0 mA
step by 15.6 %, 27.1 %, 12.4 % and 9.1 %. Over a random record of 2000 load edges at each of 100 and 500 pF
(dwell 100 ns to 20 us, bursts included), it undershoots at most 121.1 mV (130.3 mV at ff_hot, 1.62 V) and
overshoots at most 146.6 mV at ff_hot (107.3 mV at tt, 77.0 mV at ss_cold, 145.2 mV at ff_hot, 1.62 V). At
ff_hot the boost conducts 18.8 ns in all after the output has recovered (23.9 ns at 1.62 V). These figures come
from the clean-clone CI run of d29469b.

The long record, 10^5 edges at each corner in runs of 2000 (`make record`, doc/record.md, on 8debc8a, model
only), was run before the overshoot comparator and its cut: undershoot at most 128.5 mV (132.9 mV at ff_hot, 1.62 V), overshoot 166.9 mV
at tt, 107.6 mV at ss_cold and 226.5 mV at ff_hot, and boost conduction after recovery of 36.5 ns at tt,
540.7 ns at ff_hot and 1009.8 ns at ff_hot, 1.62 V, summed over 10^5 edges.

### Line transient and noise

The 1 us supply edges come from the clean-clone CI run of d29469b at tt (line_step, which now runs at every
corner for the supply rows). The 10 us edges and the noise were run outside CI, at tt only, on the circuit of
commit 0282257, before the overshoot comparator and its cut.

| Parameter | Conditions | Typ | Unit | Netlist |
|---|---|---|---|---|
| Output rise, VIN 1.62 to 1.98 V | 10 mA, 100 pF, 1 us edge | 57.3 | mV | X+S |
| | 10 us edge (0282257) | 31.4 | mV | S |
| Output droop, VIN 1.98 to 1.62 V | 1 us edge; 10 us edge (0282257) | 32.3, 31.1 | mV | X+S |
| Boost firings on the falling supply edge | 1 us edge; 10 us edge (0282257) | 3, 4 | | X |
| Largest deviation after either supply edge | 1 us edge; 10 us edge (0282257) | 88.6, 70.0 | mV | X+S |
| Output noise, estimate from .noise (0282257) | 10 mA, 100 pF, 10 Hz to 100 kHz | 60 | uV rms | S |
| | 10 Hz to 1 MHz | 127 | uV rms | S |
| Output noise density (0282257) | 1 kHz | 382 | nV/sqrt(Hz) | S |

The line transient comes from benches/line_step.sp under `signoff sim`. The noise is an estimate. ngspice has no periodic noise analysis, so tools/plots.py runs
`.noise` on the psr deck of the CI run, with the calibrated state held by logic levels and the bench's
reference and bias sources noiseless apart from their source resistances.

### Trim logic

These figures come from the logic's own benches in the clean-clone CI run of d29469b, the same as in that of
3701c97 (signoff's sar_bench and sar_flow benches; `make sar` and `make flow` run them alone). No analog corner bears on them.

| Parameter | Conditions | Figure | Unit |
|---|---|---|---|
| Failed checks of the search bench | Icarus 13 and Verilator 5 | 0 | |
| Searches checked | at least one ending on each of the 32 codes | 123 | |
| Outputs unknown after reset | Icarus | 0 | |
| Setup slack | sky130_fd_sc_hd, slow and fast corners, 5 % derate | 8.345 (slow) | ns |
| Hold slack | same | 0.161 (fast) | ns |
| Detailed router's violations | OpenROAD | 0 | |
| Supply current at 1 MHz | ss, 100 C, 1.60 V / ff, -40 C, 1.95 V | 1.31 / 1.00 | uA |

## Curves

Each curve is drawn by `python3 tools/plots.py`, which copies the composed decks of a signoff run, adds
`wrdata` after the analysis, reruns them with ngspice and writes doc/plot_*.png. The caption names the run.

![load step](plot_load_step.png)

Load step at tt, 100 and 500 pF, with the boost's current below. Run: CI run of 0282257,
spec/load_step/tt_cload_100p and tt_cload_500p.

![line step](plot_line_step.png)

Supply steps between 1.62 and 1.98 V at 10 mA and 100 pF, with 1 us and 10 us edges. Run: `signoff sim` of
benches/line_step.sp at tt with tedge = 1u and 10u, on the circuit of 0282257 (not part of the CI run).

![loop gain](plot_loop.png)

Loop gain and phase, broken in the sense line, at the typical loads and at the worst phase margin (ff_hot,
no load, 500 pF). Run: CI run of 0282257, spec/loop_ac.

![PSR](plot_psr.png)

PSR at 10 mA over the three corners and both capacitances. Run: CI run of 0282257, spec/psr.

![start-up](plot_startup.png)

Start-up with calibration at tt: a 10 us supply ramp, RST_N at 12 us and CAL_DONE at 49.5 us. Run: CI run of
0282257, spec/startup/tt_cload_100p_iload_10m and tt_cload_500p_iload_0.

![trip point](plot_trip.png)

Comparator trip point before and after calibration over 200 mismatch samples a corner, with the 962 to
978 mV window shaded. Run: `make mc`, build/sw7m/mismatch (doc/mismatch.md).

![output noise](plot_noise.png)

Output noise density at tt, 10 mA, 100 pF, an estimate from `.noise`. Run: CI run of 0282257, the deck of
spec/psr/tt_cload_100p with its control section replaced by the noise analysis.

## Layout

Only the undershoot path is drawn (layout/*.tcl, Magic with the kit's device generators). It passes DRC in
KLayout and Magic, and LVS in netgen (`signoff run signoff/undershoot.toml`, SIGNOFF PASS in the same CI run).

| Cell | What is drawn | Area (um2) |
|---|---|---|
| pass_array | 20 native units of 10 x 5 um, each in its own guard ring | 2716.8 |
| trim_dac | 85 sink units in a one-dimensional common centroid with end dummies | 8435.4 |
| boost | limiter and replica side by side, the 15 pF and 11 pF buckets beside the row | 19662 |
| comparator | input pair ABBA with end dummies, resistors interleaved | 114009 |

![pass array](layout_pass_array.png) ![trim DAC](layout_trim_dac.png)
![boost](layout_boost.png) ![comparator](layout_comparator.png)

## Comparison with published regulators

The native NMOS regulator is G. Blakiewicz, "Low-Voltage LDO Regulator Based on Native MOS Transistor with
Improved PSR and Fast Response", Energies 16 (2023) 4825, Table 2, its 0.9 V version (typical, and slow
devices at 0 and 50 C), all from simulation. The PMOS regulator is W. M. Ab. Halim et al., "Low Quiescent
Current 110 nm Capacitorless Low Dropout Voltage Regulator with Wide Load Current Range", International
Journal of Integrated Engineering 16(7) (2024), Table 1, also from simulation. kalm-rail's figures are typical,
with the worst over the corners, ff_hot at 1.62 V included, after the slash.

| Parameter | kalm-rail | Native NMOS LDO, 180 nm | Capless PMOS LDO, 110 nm |
|---|---|---|---|
| Pass device | native NMOS follower | native NMOS follower | PMOS |
| Input voltage (V) | 1.62 to 1.98 | 0.98 to 1.8 | 1.2 |
| Output voltage (V) | 1.0 | 0.9 | 1.0 |
| Dropout (mV) | 620 by the input range | 80 / 90 | 100 |
| Maximum load (mA) | 10 | 10 | 200 |
| Load capacitance (pF) | 100 to 500 | 0 to 500 | |
| Undershoot, full load step (mV) | 62.2 / 80.1 at 500 pF, 95.2 / 116.9 at 100 pF | 51 / 65 | |
| Overshoot, full load step (mV) | 73.2 / 92.5 at 500 pF, 78.9 / 112.9 at 100 pF | 64 / 69 | |
| Load step edge (ns) | 100 | 100 | |
| Quiescent current (uA) | 55.0, 56.3 with the logic | 18 | 5.18 to 5.8 |
| Load regulation (mV/mA) | 0.0018 / 0.0040 | 0.15 / 0.16 | 0.11 |
| Line regulation (mV/V) | 0.023 / 0.039 | 3.6 / 6.9 | 0.056 |
| PSR at full load (dB) | 46.5 / 46.3 at 1 kHz | 46 / 38 | 66 at 1 kHz |
| Phase margin (deg) | 61.7 / 47.9 | 75 smallest (text) | 61.9 at full load (text) |
| FOM = C_L ΔV I_Q / I_max² (ps) | 20.1 / 25.4 at 500 pF, 5.2 / 6.4 at 100 pF | 0.058 | not computable |

The FOM takes the larger of undershoot and overshoot as ΔV, with kalm-rail's quiescent current at tt. The
native NMOS paper's 0.058 ps is 5 pF x 64 mV x 18 uA / (10 mA)², so its C_L is 5 pF. With 500 pF and the same
64 mV it would be 5.8 ps, against kalm-rail's 20.1 ps, which pays for a larger quiescent current (55 against
18 uA) and a larger excursion. The 110 nm paper gives no load-step excursion, so its FOM cannot be computed.
kalm-rail's dropout is not a measured limit: the input range stops at 1.62 V, where the pass gate still has
476 mV of headroom at ss_cold.

## Known limits

The following rows are open in signoff/pending and are printed unmet by every sign-off run (clean-clone CI run
of d29469b):

| Case | Limit | Figure | What it means for you |
|---|---|---|---|
| Boost firings on the 0 to 10 mA edge | 1 | 2 at ss_cold, 500 pF | Both firings end before the output recovers, and the undershoot row is met. |
| Gate pulled down within the 10 to 0 mA edge | 200 mV | 93 mV at ff_hot | The overshoot row is met at 104.0 mV (112.9 mV at ff_hot, 1.62 V). |
| First unity-gain crossing of the loop | 150 kHz | 115.6 to 132.9 kHz | PSR at 1 kHz is met at 46.3 dB. A higher crossing cost phase margin at ff_hot, 500 pF, no load. |
| Comparator delay, extracted | 6 ns | 6.11 ns at ff_hot | The drawn comparator alone meets 6 ns (5.93 ns). The undershoot row is met. |
| Comparator delay and release with wiring | 4 ns | 4.8 to 6.1 ns | The same cause. |
| Start-up peak with VREF 20 us late | 1050 mV | 1052.8 mV at ff_hot, 500 pF | Bring VREF up with VIN. The overshoot comparator is armed only after calibration. |
| 0 to 10 mA step during calibration | 150 mV | 163 to 294 mV | Hold the core idle until CAL_DONE. |
| Back within 1 % after a 0 to 10 mA edge | 2 us | 2.5 to 2.6 us at 500 pF, 2.5 us at ff_hot, 100 pF | The boost's one firing over-lifts, and the cut holds the output just under 1.045 V until the loop takes it back. |
| Back within 1 % after a 10 to 0 mA edge | 2 us | 3.4 to 4.7 us | Below 1.045 V the output comes down on the loop alone. |
| Gate below its no-load level after a falling edge | 10 mV | up to 23.2 mV at 500 pF, 39.8 mV over a burst | The loop winds the gate down while the output is high. |
| Burst of 0 to 10 mA pulses of 0.3, 1 and 2.5 us, 100 pF | 150 mV, one firing an edge | 154.8 mV at ff_hot, 1.62 V (144.9 mV at ff_hot); four firings on one edge at ss_cold | Keep 0.3 us load pulses apart at the low end of the supply. |
| Supply dip to 1.2 V for 5 us | 150 mV, no firing after recovery | 161.8 to 192.6 mV at 10 mA as the supply returns; one boost firing after recovery | The gate follows the supply at high frequency and the cut holds it back only in part. Keep VIN above 1.62 V, or hold the core idle until the output is back. |
| Model against transistors, overshoot | 20 % | 27.1 % at ss_cold | The model's overshoot comparator takes its tt figures. |
| Boost conduction after recovery over the model's record | 0 ns | 18.8 ns at ff_hot, 23.9 ns at ff_hot, 1.62 V | The transistor load steps and bursts meet 0 ns at every corner. |
| Overshoot comparator threshold over mismatch | 1030 to 1060 mV | 1026.8 to 1064.4 mV, 10 of 60 samples outside | The overshoot path fires 15 mV early or late in a few parts; its cut is small. |
| Overshoot comparator delay, extracted | 10 ns, release 15 ns | 11.8 to 13.3 ns; at ss_cold no firing on a fast ramp that turns 40 mV above the threshold | The path acts on overshoots that last more than about 15 ns. |

At the crossings of the ranges (doc/crossings.md, run once outside CI on the circuit before the overshoot
comparator and its cut), no run failed and the undershoot stayed within 116.8 mV. There the boost fired twice
at three more crossings, the comparator delay reached 6.06 to 6.41 ns at four, and the loop's first crossing
fell to 90.7 kHz at the hot and high-resistance crossings. They have not been run on this circuit.

Two stretch goals are missed: PSR at 1 MHz is 9.4 to 11.2 dB against 20 dB, and the undershoot reaches
110.0 mV (116.9 mV at 1.62 V) against 100 mV.

Other limits that no row binds:

- **Over-lift after a rising load edge.** One boost firing carries more charge than the gate needs at 500 pF.
  1 us after a 0 to 10 mA edge the output stands up to 43 mV high, and 41 mV high after a 0 to 1 mA edge.
  Both stay within the 150 mV overshoot limit.
- **Falling supply edges fire the boost.** When VIN falls from 1.98 to 1.62 V in 1 us at 10 mA, the output
  droops to the comparator's 970 mV threshold and the boost fires two to four times while the supply keeps
  falling, none after the output is back. Slow the supply's edges, or keep them out of the core's active time.
- **Supply ripple near the loop's crossing.** PSR falls to 1 to 3 dB around 180 kHz, where the loop's gain
  crosses unity, so ripple on VIN at that frequency reaches the output almost unattenuated.
- **Current while calibrating and with no clock.** While the search runs, the comparator sits on its threshold
  and its output inverter conducts. The whole regulator draws 71.0 to 87.9 uA instead of 55.0 uA, and the
  comparator alone draws 28 to 183 uA over mismatch (make mc, before the overshoot comparator), most at
  ff_hot. With CLK stopped this state lasts.
- **Quiescent current away from tt.** Row 5 is signed off at tt only. At ff_hot the comparator alone draws
  22.8 uA at rest against 13.4 uA at tt, because its short PMOS leaks (doc/design-notes.md).

## What was not run

- The model's long record (make record) runs outside CI; CI's model bench runs 2000 edges at each
  capacitance.
- Noise is an estimate from `.noise` at tt only. There is no periodic noise analysis, and the transient
  simulations carry no device noise.
- The error amplifier, detector, bias and divider are not drawn. Their figures come from schematics with
  estimated wire loads.
- The line transient and the noise were run at tt only.
- The signoff table labels every figure "schematic", although each bench simulates the four drawn blocks as
  extracted.

## Reproducing the figures

    make test                                     # CI: every sign-off run, pytest, the pending list
    signoff sim signoff/kalm_rail.toml line_step --corner tt --at tedge=1u,10u
    python3 tools/plots.py [RUN] --line-run build/signoff/kalm_rail.sim.line_step
    make mc                                       # the 200-sample mismatch record (doc/mismatch.md)
    make record                                   # the model's 10^5-edge record at each corner (doc/record.md)

RUN is a signoff folder holding spec/BENCH/RUN, by default build/signoff/kalm_rail (the curves here were made
from the clean-clone CI run of 0282257, before the overshoot comparator and its cut). `signoff run` runs
line_step with 1 us edges for the supply rows; the curve's 10 us edges need `signoff sim` as above.
