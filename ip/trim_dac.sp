* trim_dac: the comparator's 5-bit offset trim, offset binary (code 16 = balanced). Hand-written.
* Each bit is an NMOS current sink steered to IA (bit = 0) or IB (bit = 1); IA and IB are the source nodes
* of the comparator's input pair, each behind its degeneration resistor there (see comparator.sp): the trim
* is the drop (IB - IA) x R_deg across those resistors, a voltage in the input path, so the pair's gm is out
* of the ratio and the input-referred step is 2 I_lsb R_deg n (n about 1.2, body effect): a current mirrored
* from the bench's bias times a poly resistor, not a current over a weak-inversion gm (which moves by
* 378/233 from -40 to 105 C). A higher code moves current from IA to IB and raises the trip point.
*   IB - IA = 2 (code - 16) I_lsb: a fixed LSB sink on IA makes IA = IB at code 16; codes 0..31 give
*   -32..+30 I_lsb. IA + IB = 32 I_lsb at every code.
* Sinks: series stacks of the NB unit (nfet_01v8 W=2 L=4, 1 uA at NB), never a narrower, wider or shorter
*   device: k units in series carry about 1/k of the unit, k stacks in parallel k times one, so every ratio
*   is a count of identical devices. A device of another W or L shifts its threshold against the unit's
*   (narrow-width, roll-off), and in weak inversion that shift is a current ratio exp(dVth / n Ut), which
*   moves with temperature. (Single W=4 and W=8 devices for bits 3 and 4 gave 1.11 and 1.18 times the
*   current per unit width at tt: 2.3 LSB of error at the MSB.)
*   bit0: 20 in series; bit1: 10 in series; bit2: 5 in series; bit3: 2 parallel stacks of 5; bit4: 4
*   parallel stacks of 5; fixed LSB on IA: 20 in series. A stack of k gives about 0.88/k of the unit at
*   tt, the same for every k, so the bits keep their binary ratio: I_lsb about 49 nA with the bench's bias
*   (1.11 uA in NB), IA + IB = 1.55 uA (spec at most 2 uA). Stack ratio and poly resistor drift against
*   each other: the comparator's full scale is 43.6/43.6/45.0 mV at -40/27/105 C.
*   Each bit has 40 to 160 um2 of gate (sigma(dVth) 0.3-0.5 mV): the MSB against the rest within about
*   0.2 LSB (sigma).
* Steering switches nfet_01v8 W=0.5 L=0.5: IA/IB sit near 0.3 V; Vgs of the on switch is VIN minus that, far
*   above threshold, and its drop is negligible at these currents. The off switch has Vgs near -0.3 V, so
*   it leaks pA even at ff, 105 C. L = 0.5 keeps small the gate charge that a code change puts on the pair's
*   source.
* Inputs: TRIMk from the logic's bridges into a transistor inverter (TkB), then a second one (TkP); TkP
*   closes the IB switch, TkB the IA switch. Minimum-size CMOS; no static current at logic levels.
* Drain/source areas: W x 0.29 um diffusion, perimeter 2(W + 0.29) um, on every device (the inner nodes
*   of a stack included).
.subckt trim_dac VIN VSS NB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IA IB
* TRIM4 buffer: two inverters
xmi4an T4B TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4ap T4B TRIM4 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi4bn T4P T4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4bp T4P T4B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* TRIM3 buffer: two inverters
xmi3an T3B TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3ap T3B TRIM3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi3bn T3P T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3bp T3P T3B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* TRIM2 buffer: two inverters
xmi2an T2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2ap T2B TRIM2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2bn T2P T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2bp T2P T2B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* TRIM1 buffer: two inverters
xmi1an T1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1ap T1B TRIM1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi1bn T1P T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1bp T1P T1B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* TRIM0 buffer: two inverters
xmi0an T0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi0ap T0B TRIM0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi0bn T0P T0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi0bp T0P T0B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 4: 800 nA, 4 parallel stacks of 5 devices W=2 L=4 from the top node C4 down to VSS
xms4_00 C4 NB C4_01 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_01 C4_01 NB C4_02 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_02 C4_02 NB C4_03 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_03 C4_03 NB C4_04 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_04 C4_04 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_10 C4 NB C4_11 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_11 C4_11 NB C4_12 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_12 C4_12 NB C4_13 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_13 C4_13 NB C4_14 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_14 C4_14 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_20 C4 NB C4_21 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_21 C4_21 NB C4_22 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_22 C4_22 NB C4_23 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_23 C4_23 NB C4_24 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_24 C4_24 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_30 C4 NB C4_31 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_31 C4_31 NB C4_32 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_32 C4_32 NB C4_33 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_33 C4_33 NB C4_34 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4_34 C4_34 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 4 steering: to IB when TRIM4 = 1, to IA when 0
xmw4b IB T4P C4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmw4a IA T4B C4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 3: 400 nA, 2 parallel stacks of 5 devices W=2 L=4 from the top node C3 down to VSS
xms3_00 C3 NB C3_01 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3_01 C3_01 NB C3_02 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3_02 C3_02 NB C3_03 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3_03 C3_03 NB C3_04 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3_04 C3_04 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3_10 C3 NB C3_11 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3_11 C3_11 NB C3_12 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3_12 C3_12 NB C3_13 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3_13 C3_13 NB C3_14 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3_14 C3_14 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 3 steering: to IB when TRIM3 = 1, to IA when 0
xmw3b IB T3P C3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmw3a IA T3B C3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 2: 200 nA, 5 devices W=2 L=4 in series from the top node C2 down to VSS
xms2_0 C2 NB C2_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2_1 C2_1 NB C2_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2_2 C2_2 NB C2_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2_3 C2_3 NB C2_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2_4 C2_4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2 steering: to IB when TRIM2 = 1, to IA when 0
xmw2b IB T2P C2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmw2a IA T2B C2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 1: 100 nA, 10 devices W=2 L=4 in series from the top node C1 down to VSS
xms1_0 C1 NB C1_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1_1 C1_1 NB C1_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1_2 C1_2 NB C1_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1_3 C1_3 NB C1_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1_4 C1_4 NB C1_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1_5 C1_5 NB C1_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1_6 C1_6 NB C1_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1_7 C1_7 NB C1_8 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1_8 C1_8 NB C1_9 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1_9 C1_9 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1 steering: to IB when TRIM1 = 1, to IA when 0
xmw1b IB T1P C1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmw1a IA T1B C1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 0: 50 nA, 20 devices W=2 L=4 in series from the top node C0 down to VSS
xms0_0 C0 NB C0_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_1 C0_1 NB C0_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_2 C0_2 NB C0_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_3 C0_3 NB C0_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_4 C0_4 NB C0_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_5 C0_5 NB C0_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_6 C0_6 NB C0_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_7 C0_7 NB C0_8 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_8 C0_8 NB C0_9 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_9 C0_9 NB C0_10 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_10 C0_10 NB C0_11 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_11 C0_11 NB C0_12 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_12 C0_12 NB C0_13 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_13 C0_13 NB C0_14 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_14 C0_14 NB C0_15 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_15 C0_15 NB C0_16 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_16 C0_16 NB C0_17 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_17 C0_17 NB C0_18 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_18 C0_18 NB C0_19 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0_19 C0_19 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 0 steering: to IB when TRIM0 = 1, to IA when 0
xmw0b IB T0P C0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmw0a IA T0B C0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* fixed LSB on IA (balances code 16): 20 devices W=2 L=4 in series, drain straight on IA
xmsf_0 IA NB CF_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_1 CF_1 NB CF_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_2 CF_2 NB CF_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_3 CF_3 NB CF_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_4 CF_4 NB CF_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_5 CF_5 NB CF_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_6 CF_6 NB CF_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_7 CF_7 NB CF_8 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_8 CF_8 NB CF_9 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_9 CF_9 NB CF_10 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_10 CF_10 NB CF_11 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_11 CF_11 NB CF_12 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_12 CF_12 NB CF_13 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_13 CF_13 NB CF_14 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_14 CF_14 NB CF_15 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_15 CF_15 NB CF_16 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_16 CF_16 NB CF_17 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_17 CF_17 NB CF_18 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_18 CF_18 NB CF_19 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsf_19 CF_19 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends trim_dac
