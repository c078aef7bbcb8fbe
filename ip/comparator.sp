* comparator: undershoot comparator, two continuous-time stages, trimmed at start-up
* COMP = 1 when INP is below the trip point; COMP_N = NOT(fire AND BOOST_EN) drives the boost's switches.
* The trim is a voltage, n (IB - IA) R_deg across the pair's degeneration, so its step does not follow the
* 1/T of a weak-inversion gm (step 1.41 mV at tt, full scale 43.6-45.0 mV from -40 to 105 C).
.subckt comparator VIN VSS VOUT TAP CAL_EN BOOST_EN NB PB IA IB COMP COMP_N
* logic inputs, each into a transistor inverter first
xmc1n CALB CAL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc1p CALB CAL_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc2n CALP CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2p CALP CALB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb1n BENB BOOST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1p BENB BOOST_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb2n BENP BENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2p BENP BENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* non-overlapping phases: PCN = NOR(CALB, OPP) -> CALXB, CALX; PON = NOR(CALP, CALX) -> OPB, OPP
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
* INP switch, break-before-make: VOUT or TAP onto G1, half-size dummies take back the channel charge
* lvt transmission gates: standard devices barely conduct at 0.97 V from 1.62 V at ss, -40 C
xmsopn VOUT OPP G1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsopp VOUT OPB G1 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdopn G1 OPB G1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdopp G1 OPP G1 VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmscn TAP CALX G1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmscp TAP CALXB G1 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdcn G1 CALXB G1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdcp G1 CALX G1 VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 1: degenerated NMOS pair, poly loads
* tail 4.5 uA (W=7 L=4 from NB), 3.0 uA a side with the DAC's 1.55 uA; pair W=6 L=1, 1.9 mV sigma;
* R_deg l=11.1 (12.0 kOhm) sets the trim step; loads l=125 (125 kOhm) leave stage 2 its headroom at 1.62 V
xmt1 T NB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm1 X1 G1 IA VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 X2 TAP IB VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr1 IA T VSS sky130_fd_pr__res_high_po_0p35 l=11.1
xr2 IB T VSS sky130_fd_pr__res_high_po_0p35 l=11.1
xrl1 VIN X1 VSS sky130_fd_pr__res_high_po_0p35 l=125
xrl2 VIN X2 VSS sky130_fd_pr__res_high_po_0p35 l=125
* speed-up: VOUT's edge into M2's source (0.6 pF; at 1 pF the output's fall from an overshoot read as a dip
* and refired the boost after a slow, cold 500 pF edge), M1's source held (0.53 pF), TAP held against the
* kick (0.82 pF, 50 ns on the divider's 61 kOhm, far below the search's 1 us a step)
xcc VOUT IB sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xcs1 IA VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xctap TAP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* stage 2: NMOS pair, lvt loads whose common mode is averaged onto G8, so the trip sits where stage 1
* balances and on an edge xm8 acts as a fixed source; tail six NB units (6.7 uA), the delay's main lever
* tail: 6 NB units
xmt2a T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2b T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2c T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2d T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2e T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2f T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 D5 X2 T2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 Y X1 T2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loads at L = 0.35, the first inverter's length, so that inverter stays their replica with half the
* gate area on Y that L = 1 needed
xm7 D5 G8 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm8 Y G8 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
xra D5 G8 VSS sky130_fd_pr__res_high_po_0p35 l=200
xrb Y G8 VSS sky130_fd_pr__res_high_po_0p35 l=200
* first inverter on Y: lvt replicas of xm8 (6.28 um in all, near its current density) against 16 NB units
* (17.6 uA), so its threshold is Y's balanced level and each edge carries 17.6 uA; the same circuit
* calibrates, so the trim holds in operation (parked crowbar 17.6 uA for about 40 us)
xmi1ps I1P PB VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmi1p Z1 Y I1P VIN sky130_fd_pr__pfet_01v8_lvt w=1.57 l=0.35 ad=0.4553 as=0.4553 pd=3.72 ps=3.72
xmi1pb Z1 Y VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4.71 l=0.35 ad=1.366 as=1.366 pd=10 ps=10
xmi1n Z1 Y I1N VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* starvers four NB units wide each, drawn as short fingers beside xmi1n so I1N stays small
xmi1ns0 I1N NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi1ns1 I1N NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi1ns2 I1N NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi1ns3 I1N NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Z1 -> Z2 (starved, with the keeper) -> COMP and Z3 (fire) -> NAND with BOOST_EN -> COMP_N
* COMP has its own inverter and is never forced: the trim logic reads it
xmiaps IAP PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiap Z2 Z1 IAP VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmian Z2 Z1 IAN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmians IAN NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* starvers bypassed in operation: this gate sets no threshold, and the keeper holds Z1 while parked
xmiab IAN BENP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiapb IAP BENB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* keeper: a weak starved inverter from Z2 back onto Z1 (about 0.6 uA, 1/30 of I1's 17.6 uA), so that
* Z1/Z2 latch to the rails instead of resting mid-way while the search parks Y on the threshold
xmkps KP PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmkp Z1 Z2 KP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn Z1 Z2 KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkns KN NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmicn COMP Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmicp COMP Z2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmibn Z3 Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmibp Z3 Z2 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnan COMP_N Z3 NDM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnab NDM BENP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnap COMP_N Z3 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbp COMP_N BENP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator
