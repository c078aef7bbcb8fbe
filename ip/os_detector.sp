* os_detector: current-mode overshoot detector. Hand-written.
* C2 couples VOUT's rise into a diode-biased low-impedance node D; D's current is mirrored x10 onto GATE
* (this mirror is also the common-source stage's standing sink) and, beyond a dead zone, copied into CCN
* (the Rz-Cc node of ea_cs), so that Cc's charge follows the gate and OUT1 stays where it was.
*   D idles at 0.5 uA (from PB: pfet_01v8 W=4 L=4 is 1 uA; W=1.6 here gives 0.5 uA, narrow-width effect);
*   nfet_01v8 diode W=2 L=2: L = 2 so that the mirrors hold their ratio while their drains sit anywhere
*   from 0.1 to 1.5 V (L = 1 gave 1.5x the ratio at 1.4 V, DIBL); D's capacitance (about 0.1 pF with the
*   mirror gates) against its 1/gm (about 70 kOhm at idle, falling as the current grows) answers in ns.
*   C2 = 1 pF MIM (w = l = 22 um): on a 2 mV/ns rise it puts 2 uA into D, 16 uA onto GATE.
*   Gate sink xmg: W=12 L=2, 6 x the diode by width, 4.4 uA at idle with its drain on the gate (0.73 V at
*   tt; DIBL adds the rest): the sink of ea_cs's stage with xmsk there. C2 on a 2 mV/ns rise: 2 uA into D,
*   more than 12 uA onto GATE.
* Dead zone on the CCN copy: xmc (4 x the diode, 2 uA at idle) draws from node P, which xmp0 (PB mirror,
*   4 uA, twice xmc's idle) feeds; only the excess of xmc over 4 uA flows through the diode xmpd and is
*   copied x2 by xmpc into CCN (about Cc / (Cc + C_gate) of the gate sink once the detector is well on).
*   At idle and for small signals xmpd is off, so no standing current enters CCN (a standing current there
*   would be an offset of I / gm_ota at the output).
.subckt os_detector VIN VSS VOUT GATE CCN PB
xc2 VOUT D sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xmbd D PB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg GATE D VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmc P D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 P PB VIN VIN sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpd P P VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc CCN P VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends os_detector
