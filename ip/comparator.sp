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
*   xm7 xm8 pfet_01v8_lvt W=4 L=1, gates on G8, the average of D5 and Y through xra/xrb (150 kOhm each):
*     - at DC the loads are a matched pair with the common mode held (at balance D5 = Y = G8 and the four
*       devices carry half the tail each), so the trip sits where stage 1 is balanced: no fixed-source
*       ratio (PB against NB) enters the trip point. A PB source in place of xm8 gave +9.6 mV of systematic
*       offset (the two mirrors' ratio, their different drain voltages and DIBL).
*     - on an edge G8 stays (R x gate capacitance), so xm8 is a fixed source and Y falls with the full
*       current xm6 gains. A plain mirror (xm8's gate on D5) puts the mirror pole in the fire path; a
*       mirror with a low-passed gate remembers the idle state, in which xm5 carries the whole tail, and
*       holds Y up: 16 ns.
*     - the average keeps Y in its linear range at idle (0.4 V above the trip level, not at VIN), so the
*       fire needs a small swing. 150 kOhm rather than 200: Y rests nearer the trip level (fire 5.1 ->
*       3.5 ns at tt, 8 mV/ns, in a trial of this output stage).
*     lvt: D5/Y sit 0.6 V (tt) to 0.9 V (ss, -40 C) below VIN, which keeps xm5/xm6 out of triode at 1.62 V.
*     W L = 4 um2: 10.9 mV um / 2 per device, about 1.3 mV at the input through stage 1's gain.
* Output: P1's current against PB units at Z1, through a mirror whose gain is 1 while calibrating and 8 in
*   operation, then plain gates. The wired first cut starved its inverters to 1.1 uA; with 3-5 fF a node
*   that took 6.5-7.2 ns (tt, ff_hot at 1.62 V).
*   xmi1p: lvt PMOS W=1.12 L=1 on Y, the replica of xm8 as before (its threshold is Y's balanced level),
*     under a PB-gated pfet_01v8 W=2 L=0.5 (about 7 uA at most). Its drain DN is a diode xmdn.
*   xmdn and the mirror units xmm*: identical nfet_01v8 W=0.42 L=0.15, small so that DN stays light, each
*     unit cascoded onto Z1. A longer diode (L=0.5) against short units spread the slow trip point over
*     16 mV across the corners (the L ratio moves with process and temperature); equal devices keep it
*     within 4 mV.
*   xmr* pfet_01v8 W=0.42 L=1 from PB (1.2-1.5 uA each) pull Z1 up. Units 1-7 of both sides join only while
*     BOOST_EN is high, through the cascodes xmcb and xmrb gated by BENP/BENB: the mirror and the
*     reference scale by the same count of identical units, so the ratio that sets the threshold is
*     the same in calibration and operation, and Z1's edges carry 8 x 1.2 uA or more in operation.
*     While calibrating, the parked comparator draws one unit through Z1 besides P1's current: 15.7 to
*     17.8 uA in the trip bench's last search step, against 13.0 uA at rest.
*     The cascodes keep Z1's swing off the units' drains, and so off DN and PB.
*   xmi2p: a second replica on D5 (PB starver W=4 L=0.5 behind the BENB switch xmi2sw), in operation only:
*     D5 falls on the release, so it pulls Z1 up without waiting for DN to discharge. At balance it
*     adds one part in nine to the reference, a fraction of a mV at the input.
*   xmk*: keeper, a starved inverter from Z2 back onto Z1 (W=0.42 L=8 starvers, about 0.15 uA): the parked
*     comparator latches Z1/Z2 to the rails, so the gates after them draw nothing.
*   xmian/xmiap: Z2 = NOT Z1, starved by an NB and a PB unit while calibrating (Z1 may rest part-way
*     there) and bypassed by BENP/BENB switches in operation.
*   xmicn/xmicp: COMP = NOT Z1, COMP's own inverter, always starved (the trim logic reads it at 1 us a
*     step; never forced).
*   xmn*: NAND2 of Z2 and BENP: COMP_N falls on fire only while BOOST_EN = 1. W=4 for the boost's gates.
* Input switch (break-before-make), with dummies:
*   CAL_EN -> xmc1 (CALB) -> xmc2 (CALP); two NOR gates cross-coupled through two inverters each make the
*   non-overlapping phases OPP/OPB (operate: VOUT onto G1) and CALX/CALXB (calibrate: TAP onto G1).
*   Transmission gates, nfet_01v8_lvt W=1 L=0.15 with pfet_01v8_lvt W=2 L=0.35: at 0.97 V from 1.62 V
*   standard-threshold devices barely conduct at ss, -40 C; lvt gives about 20 kOhm. Dummies at G1 of half
*   width, source and drain on G1, driven in antiphase, take back the channel charge of each switch.
* BOOST_EN -> xmb1 (BENB) -> xmb2 (BENP).
* Supply at rest (INP = 1.000 V, 30 mV above the trip, 27 C): 13.0 uA, trim_dac's 1.55 uA included (it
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
xra D5 G8 VSS sky130_fd_pr__res_high_po_0p35 l=150
xrb Y G8 VSS sky130_fd_pr__res_high_po_0p35 l=150
* --- output: P1 (replica on Y) into the diode DN, mirrored onto Z1 against PB units
xmi1ps I1P PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1p DN Y I1P VIN sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xmdn DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror and reference units: unit 0 always, units 1-7 in operation
xmm0 MCA DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmm1 MCB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmm2 MCB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmm3 MCB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmm4 MCB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmm5 MCB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmm6 MCB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmm7 MCB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmca Z1 VIN MCA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcb Z1 BENP MCB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr0 RCA PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr1 RCB PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2 RCB PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr3 RCB PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr4 RCB PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr5 RCB PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr6 RCB PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr7 RCB PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmra Z1 VSS RCA VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrb Z1 BENB RCB VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* D5's replica pulls Z1 up on the release, in operation only
xmi2ps I2S PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2sw I2P BENB I2S VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2p Z1 D5 I2P VIN sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
* Z2, the keeper, COMP and the NAND with BOOST_EN
* Z2: starved by an NB unit and a PB unit while calibrating, bypassed in operation
xmian Z2 Z1 ZN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmians ZN NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmianb ZN BENP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiap Z2 Z1 ZP VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmiaps ZP PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiapb ZP BENB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkps KP PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp Z1 Z2 KP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn Z1 Z2 KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkns KN NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* COMP from Z1, always starved: only the trim logic reads it, at 1 us a step
xmicn COMP Z1 CN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmicns CN NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmicp COMP Z1 CP VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmicps CP PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnan COMP_N Z2 NDM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnab NDM BENP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnap COMP_N Z2 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnbp COMP_N BENP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator
