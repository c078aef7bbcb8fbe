* comparator: the undershoot comparator, continuous time, two stages. Hand-written.
* INP is VOUT through a break-before-make switch (TAP instead while CAL_EN = 1), INN is TAP (0.97 VREF).
* COMP = 1: INP below the trip point (fire). COMP_N = NOT(fire AND BOOST_EN): low fires the boost.
* Ports:
*   VIN VSS       supply (1.62-1.98 V) and ground
*   VOUT          the regulator's sense line (INP in operation; also the speed-up capacitor's top plate)
*   TAP           the threshold from ref_divider (about 61 kOhm source resistance)
*   CAL_EN BOOST_EN   logic levels from the trim logic's bridges; each goes into a transistor inverter first
*   NB PB         bias gates from bias.sp (nfet_01v8 W=2 L=4 and pfet_01v8 W=4 L=4 units at 1 uA)
*   IA IB         the input pair's source nodes: trim_dac sinks its steered currents here (see below)
*   COMP COMP_N   to the trim logic and to the boost switch gate
* Currents below are at tt, 27 C with the bench's bias (1 uA and 10 MOhm across it: 1.11 uA in NB).
*
* Trim, constant over temperature: each input device has a poly resistor R_deg from its source (IA, IB) to
*   the common tail node T; trim_dac pulls IA from one source and IB from the other, IA + IB constant.
*   With the first stage balanced (equal pair currents, so equal Vgs - Vth) the gates differ by the drop
*   difference across the two resistors: V(INP) - V(INN) = n (IB - IA) R_deg, n about 1.2 from the body
*   effect (the sources sit 0.3 V above the bulk). The pair's gm is not in this ratio, so the step does not
*   follow the 1/T of a weak-inversion gm: it is a constant current (the bench's bias, mirrored by count of
*   identical units in trim_dac) times a poly resistor (tc1 +0.5e-3/K) times n. The pair current at
*   balance is (I_tail + IA + IB)/2 at every code, so the code moves no other operating point.
*   R_deg l=11.1: 12.0 kOhm; step 2 I_lsb R_deg n = 2 x 49 nA x 12.0 kOhm x 1.2 = 1.41 mV at tt (spec at
*   most 1.5 mV); codes 0 and 31 at -22.5 and +21.1 mV from code 16 (spec at least +-20 mV). Full scale
*   over -40/27/105 C: 43.6/43.6/45.0 mV, so a 10 mV correction moves by 0.3 mV from cold to hot (a
*   current-over-gm trim would move 6 mV).
*
* Stage 1: NMOS pair with poly loads.
*   xmt1 tail nfet_01v8 W=7 L=4 from NB (4.5 uA); with the DAC's 1.55 uA each device carries 3.0 uA at
*     balance. Twice the first cut's current with half its load resistance halved the stage's R_L C_X lag
*     at the same gain: delay 2.6 -> 1.1 ns (tt, 4 mV/ns) in that step.
*   xm1 xm2 nfet_01v8 W=6 L=1: sigma(dVth) = 4.75 mV um / sqrt(W L) = 1.9 mV for the pair, the main part
*     of the untrimmed offset (budget 5 mV sigma); weak inversion. Sources at 0.30 V, tail node at 0.28 V.
*   xrl1 xrl2 R_L l=125 um (125 kOhm): X1/X2 about 0.38 V below VIN, which leaves the second stage's pair
*     its headroom at 1.62 V. Poly loads, not PMOS diodes: pfet_01v8 needs 1.1-1.3 V of Vsg here (no room
*     at 1.62 V), and a pfet_01v8_lvt load would add its 10.9 mV um threshold mismatch at near unity gain;
*     the 125 um resistors match to 0.3%. Gain about 4.
* Capacitive speed-up (the lead on a fast VOUT edge):
*   xcc MIM 22 x 22 um (1.0 pF) from VOUT to IB (M2's source): for edges faster than C x R at IB (about 10 ns)
*     IB follows VOUT, so M2's Vgs grows by what VOUT falls while M1's Vgs falls by the same amount: the pair
*     sees twice the input. At DC it carries nothing (the trip point is untouched).
*   xcs1 MIM 16 x 16 um (0.53 pF) from IA to VSS: holds M1's source on the same edges, so M1 works without
*     its degeneration there (about 1.8 x the DC transconductance). With xcc: 8.7 -> 6.1 ns in the first cut.
*   xctap MIM 20 x 20 um (0.82 pF) on TAP: the edge at IB couples through M2's gate capacitance into TAP
*     (61 kOhm); without it TAP dipped 4 mV on a 4 mV/ns ramp and the delay grew by 0.8 ns. Its 50 ns time
*     constant is far below the trim logic's 1 us per step.
* Stage 2: NMOS pair, lvt PMOS loads with a resistive common-mode average.
*   xmt2a-f tail: 6 NB units (nfet_01v8 W=2 L=4, 6.7 uA), separate devices so that each side's 3 units
*     ratio exactly to xmi1ns below. The current that pulls Y down when the stage steers; the largest share
*     of the budget (14 uA) because it sets the delay most directly (3 -> 5 uA: 4.4 -> 2.0 ns, first cut).
*   xm5 xm6 nfet_01v8 W=2 L=0.5: small for a small X load; their offset counts divided by stage 1's gain.
*   xm7 xm8 pfet_01v8_lvt W=4 L=1, gates on G8, the average of D5 and Y through xra/xrb (200 kOhm each):
*     - at DC the loads are a matched pair with the common mode held (at balance D5 = Y = G8 and the four
*       devices carry half the tail each), so the trip sits where stage 1 is balanced: no fixed-source
*       ratio (PB against NB) enters the trip point. A PB source in place of xm8 gave +9.6 mV of systematic
*       offset (the two mirrors' ratio, their different drain voltages and DIBL).
*     - on an edge G8 stays (R x gate capacitance), so xm8 is a fixed source and Y falls with the full
*       current xm6 gains. A plain mirror (xm8's gate on D5) puts the mirror pole in the fire path; a
*       mirror with a low-passed gate remembers the idle state, in which xm5 carries the whole tail, and
*       holds Y up: 16 ns.
*     - the average keeps Y in its linear range at idle (1.59 V, 0.4 V above the trip level, not at VIN),
*       so the fire needs a small swing. Y moves 19 mV per mV at the input at the trip point.
*     lvt: D5/Y sit 0.6 V (tt) to 0.9 V (ss, -40 C) below VIN, which keeps xm5/xm6 out of triode at 1.62 V.
*     W L = 4 um2: 10.9 mV um / 2 per device, about 1.3 mV at the input through stage 1's gain.
* Output: a current-starved inverter on Y, a latch-assisted starved inverter, then COMP and the gate.
*   xmi1*: lvt PMOS W=1.12 L=1 on Y under a PB-gated starving pfet_01v8 W=4 L=0.5 (some uA, the fire
*     direction), NMOS pull-down under an NB unit (nfet_01v8 W=2 L=4, 1.1 uA). The NMOS starving device
*     bounds the crowbar current to 1.1 uA while Y sits at the trip level (calibration parks the comparator
*     there). The PMOS is a replica of xm7/xm8 (lvt, same L) near their current density, so the
*     inverter's threshold is Y's balanced level: 1.09 uA in W = 1.12 against 3.35 uA in W = 4 (op at tt,
*     INP at the trip), 1.16 x theirs; with it the systematic offset is -0.2 mV
*     at tt, within 0.5 mV from -40 to 105 C (+2.2 mV at ss, -40 C; the search takes it out).
*   xmia*: starved inverter Z1 -> Z2, NB-gated nfet_01v8 W=2 L=0.15 (about 5 uA, also the fire edge's
*     pull-down) and PB-gated pfet_01v8 W=0.42 L=0.15; a minimum NMOS starver (0.6 uA) made Z2's fall the
*     slowest step: 6.2 ns instead of 1.1 ns.
*   xmk*: keeper, a starved inverter from Z2 back onto Z1 (W=0.42 L=8 starvers, about 0.15 uA against
*     I1's 1.1 uA). Without it the parked comparator left Z1 at 1.0 V and Z2 at 0.8 V, and the plain
*     inverters after them drew 10 uA (23 uA in the search's last step, one mismatch sample); with it Z1/Z2
*     latch to the rails and the parked current stays at the rest value. It adds about 0.2 mV of
*     hysteresis at the input (L=4 starvers: 1 mV, and a 0.6 mV shift from -40 to 105 C).
*   xmic*: COMP's own inverter from Z2 (COMP is never forced: the trim logic reads it); sharing I1 and the
*     latch with the COMP_N path makes the calibrated threshold exactly the boost's threshold.
*   xmib*: plain inverter (Z3 = fire); xmna* NAND2 of Z3 and BOOST_EN: COMP_N falls on fire only while
*     BOOST_EN = 1, and xmnbp holds it high otherwise. BOOST_EN = 0 during calibration also opens the
*     NAND's pull-down, so it draws nothing while parked. NMOS W=2 in series, PMOS W=2 for COMP_N's load.
* Input switch (break-before-make), with dummies:
*   CAL_EN -> xmc1 (CALB) -> xmc2 (CALP); two NOR gates cross-coupled through two inverters each make the
*   non-overlapping phases OPP/OPB (operate: VOUT onto G1) and CALX/CALXB (calibrate: TAP onto G1).
*   Transmission gates, nfet_01v8_lvt W=1 L=0.15 with pfet_01v8_lvt W=2 L=0.35: at 0.97 V from 1.62 V
*   standard-threshold devices barely conduct at ss, -40 C; lvt gives about 20 kOhm. Dummies at G1 of half
*   width, source and drain on G1, driven in antiphase, take back the channel charge of each switch.
* BOOST_EN -> xmb1 (BENB) -> xmb2 (BENP).
* Supply at rest (INP = 1.000 V, 30 mV above the trip, 27 C): 12.7 uA, trim_dac's 1.55 uA included (it
*   flows through the pair); spec 14 uA. Delay: see benches/comp_delay.sp.
* Logic inputs, phase generator and output gates: nfet_01v8 W=0.42 L=0.15 (minimum) with pfet_01v8 twice as
*   wide for even edges; they switch at the logic's 1 us steps or drive one gate, so nothing larger is needed.
* Drain/source areas: W x 0.29 um diffusion, perimeter 2(W + 0.29) um, on every device.
.subckt comparator VIN VSS VOUT TAP CAL_EN BOOST_EN NB PB IA IB COMP COMP_N
* --- logic inputs: transistor inverters first
xmc1n CALB CAL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc1p CALB CAL_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc2n CALP CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2p CALP CALB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb1n BENB BOOST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1p BENB BOOST_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb2n BENP BENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2p BENP BENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* --- non-overlapping phases: PCN = NOR(CALB, OPP) -> CALXB, CALX; PON = NOR(CALP, CALX) -> OPB, OPP
xmncna PCN CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmncnb PCN OPP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmncpa NCM CALB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmncpb PCN OPP NCM VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc3n CALXB PCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc3p CALXB PCN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc4n CALX CALXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4p CALX CALXB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnona PON CALP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnonb PON CALX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnopa NOM CALP VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnopb PON CALX NOM VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo3n OPB PON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo3p OPB PON VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo4n OPP OPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo4p OPP OPB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* --- INP switch: operate (VOUT -> G1) and calibrate (TAP -> G1), each with its half-size dummies on G1
xmsopn VOUT OPP G1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsopp VOUT OPB G1 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdopn G1 OPB G1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdopp G1 OPP G1 VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmscn TAP CALX G1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmscp TAP CALXB G1 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdcn G1 CALXB G1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdcp G1 CALX G1 VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- stage 1: degenerated NMOS pair, poly loads (trim enters at IA/IB)
xmt1 T NB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm1 X1 G1 IA VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 X2 TAP IB VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr1 IA T VSS sky130_fd_pr__res_high_po_0p35 l=11.1
xr2 IB T VSS sky130_fd_pr__res_high_po_0p35 l=11.1
xrl1 VIN X1 VSS sky130_fd_pr__res_high_po_0p35 l=125
xrl2 VIN X2 VSS sky130_fd_pr__res_high_po_0p35 l=125
* --- speed-up: VOUT's edge into M2's source, M1's source held; TAP held against the kick
xcc VOUT IB sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcs1 IA VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xctap TAP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* --- stage 2: NMOS pair, lvt loads with the common mode averaged onto G8; Y falls on fire
* tail: 6 NB units
xmt2a T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2b T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2c T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2d T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2e T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2f T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 D5 X2 T2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 Y X1 T2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 D5 G8 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 Y G8 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra D5 G8 VSS sky130_fd_pr__res_high_po_0p35 l=200
xrb Y G8 VSS sky130_fd_pr__res_high_po_0p35 l=200
* --- output inverter on Y, current-starved (replica of xm8 at its current density)
xmi1ps I1P PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi1p Z1 Y I1P VIN sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xmi1n Z1 Y I1N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1ns I1N NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- Z1 -> Z2 (starved, with the keeper) -> COMP and Z3 (fire) -> NAND with BOOST_EN -> COMP_N
xmiaps IAP PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiap Z2 Z1 IAP VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmian Z2 Z1 IAN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmians IAN NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeper: a weak starved inverter from Z2 back onto Z1 (about 0.15 uA against I1's 1.1 uA), so that Z1/Z2
* latch to the rails instead of resting mid-way while the search parks Y on the threshold
xmkps KP PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp Z1 Z2 KP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn Z1 Z2 KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkns KN NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmicn COMP Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmicp COMP Z2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmibn Z3 Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmibp Z3 Z2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnan COMP_N Z3 NDM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnab NDM BENP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnap COMP_N Z3 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbp COMP_N BENP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator
