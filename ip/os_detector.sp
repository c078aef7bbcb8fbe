* os_detector: current-mode overshoot detector. Hand-written.
* C2 couples VOUT's rise into a diode-biased low-impedance node D; D's current is mirrored x6 (by width) onto
* GATE (this mirror is also the common-source stage's standing sink) and, beyond a dead zone, copied into
* CCN (the Rz-Cc node of ea_cs), so that Cc's charge follows the gate and OUT1 stays where it was.
*   D idles at 0.52 uA (op at tt; from PB: pfet_01v8 W=4 L=4 is 1 uA, W=4 L=8 here); nfet_01v8 diode
*   W=2 L=2: L = 2 so that the mirrors hold their ratio while their drains sit anywhere from 0.1 to 1.5 V
*   (L = 1 gave 1.5x the ratio at 1.4 V, DIBL).
*   C2 = 3 pF MIM (w = l = 38 um). The detector's small-signal loop (VOUT, C2, D, mirror, GATE, follower)
*   has a mid-band gain of k C2 / C_gate,eff and D's pole sits at gm_D / C2; their product is fixed by the
*   gate sink's idle current. k = 6 (gate mirror W=12 over the diode's W=2) with 0.52 uA in D keeps the
*   regulation loop's smallest phase margin at 47.4 deg (ss_cold, 100 uA, 100 pF; loop_ac broken in the
*   sense line) while the 10 -> 0 mA edge still pulls the gate down (overshoot 111 mV at tt, 100 pF);
*   k = 12 with 0.33 uA gave 33 deg there.
*   Gate sink xmg: W=12 L=2, 3.9 uA at idle with its drain at 0.9 V (detector bench, tt; DIBL lifts it
*   above 6 x D): the sink of ea_cs's stage with xmsk there.
* Dead zone on the CCN copy: xmc (2 x the diode by width, 1.24 uA at idle, drain near VIN) draws from
*   node P, which xmp0 (PB mirror, 3 uA when saturated, more than twice xmc's idle) feeds; only the excess
*   of xmc over 3 uA flows through the diode xmpd and is copied x4 by xmpc (W 32 over 8) into CCN.
*   Detector bench at tt: 0.6 uA into CCN against 13.5 uA from GATE at +100 mV, 10.9 against 20.5 uA at
*   +150 mV; Cc / (Cc + C_gate), about 0.78, is reached only beyond that.
*   At idle and for small signals xmpd is off, so no standing current enters CCN (a standing current there
*   would be an offset of I / gm_ota at the output).
.subckt os_detector VIN VSS VOUT GATE CCN PB
xc2 VOUT D sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xmbd D PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg GATE D VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmc P D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 P PB VIN VIN sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpd P P VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc CCN P VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends os_detector
