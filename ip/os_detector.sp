* os_detector: current-mode overshoot detector
.subckt os_detector VIN VSS VOUT GATE CCN PB

* coupling: C2 3 pF from VOUT into the diode node D
* The detector's own loop (VOUT, C2, D, gate mirror, GATE, follower) crosses near
* k gm_D / (2 pi C_gate); k = 6 at 0.52 uA in D keeps it below the follower's pole at 100 uA
* (k = 12 at 0.33 uA gave 33 deg of phase margin)
xc2 VOUT D sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* D's idle, 0.52 uA from PB (op run at tt)
xmbd D PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode, L = 2 so the mirrors hold their ratio with drains from 0.1 to 1.5 V (L = 1 gave 1.5 x at 1.4 V)
xmd D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate sink, x6: 3.9 uA at rest (the common-source stage's main sink), exponential in the overshoot
xmg GATE D VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* hand-over into CCN behind a dead zone
* xmc (x2, 1.24 uA at rest) draws on a 3 uA feed; only its excess flows through xmpd and is copied x4
* into CCN, so no standing current enters CCN (it would be an output offset of I / gm_ota)
xmc P D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 P PB VIN VIN sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpd P P VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* standard threshold: a lvt copy leaked 8 nA into CCN at rest
xmpc CCN P VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* estimated wiring
cw_d D VSS 5f
cw_p P VSS 3f
.ends os_detector
