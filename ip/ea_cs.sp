* ea_cs: common-source PMOS second stage driving the pass gate, Miller compensation Cc with Rz, and the
* start-up hold. Hand-written.
* Compensation: OUT1 - Rz - CCN - Cc - GATE. Rz sits on the OUT1 side, so CCN (the Rz-Cc node) is an inner
* port: the boost and the overshoot detector put their hand-over charge (Cc times the gate's jump) straight
* into CCN, not through Rz, so that OUT1 and this stage's current stay where they were.
*   Cc = 8 pF MIM (w = l = 62.3 um at 2.06 fF/um2): gm_ota / (2 pi Cc) = 205 kHz at tt (floor 150 kHz).
*   The loop itself crosses lower, 138-151 kHz at tt (loop_ac), as the follower passes less than all of
*   the gate's swing to VOUT (body effect); the floor on the loop's crossing is missed and listed.
*   Rz: the rule 1/gm_cs + 1/(2 pi 280 kHz Cc) = 95 kOhm puts a left-half-plane zero on the no-load follower
*   pole (25 uA bleed into 500 pF, 250-290 kHz), but at 100 uA and 100 pF, where that pole has moved to
*   ~5 MHz, the zero lifted |T| back above 1 into the MHz range (phase margin 38.6 deg at tt). Rz =
*   res_high_po_0p35 l = 50 um, 50.7 kOhm at tt (op run), moves the zero, 1/(2 pi Cc (Rz - 1/gm_cs)),
*   to about 0.74 MHz: 63.0 deg there at tt, 63.2 deg at ff_hot, no load, 500 pF, and 47.4 deg at
*   ss_cold, 100 uA, 100 pF, the worst (loop_ac, crossings interpolated).
* Stage: pfet_01v8_lvt W=20 L=4 at 5 uA, the same current density as the OTA's mirror load (W=4 L=4 at
*   1 uA), so the OTA's output sits where its mirror does (no systematic offset); gm = 42 uS, gate pole
*   gm_cs / C_gate near 3 MHz: C_gate about 2.2 pF, the pass array's 1.3-1.9 pF (AC run at tt, VOUT held,
*   0 to 10 mA) with 0.35 pF of wire, more with the drains on GATE. The sink is 1 uA here (xmsk) plus
*   the detector's 4 uA mirror on GATE (os_detector).
* Start-up hold (until BIAS_OK rises, from the bias block; never from RST_N): xmhg pulls GATE to VSS and
*   xmho pulls OUT1 to VIN, so that GATE does not ride up with VIN through Cc before bias and VREF arrive.
*   BIAS_OK is inverted here (xmi*) to HOLD.
.subckt ea_cs VIN VSS OUT1 GATE NB PB BIAS_OK CCN VOUT OVH
xm6 GATE OUT1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmsk GATE NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc CCN GATE sky130_fd_pr__cap_mim_m3_1 w=62.3 l=62.3
xrz OUT1 CCN VSS sky130_fd_pr__res_high_po_0p35 l=30
* hold: HOLD = not BIAS_OK
xmin HOLD BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip HOLD BIAS_OK VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* GATE to VSS while held: W = 4 um pulls the gate well below the follower's threshold against the 5 uA stage
xmhg GATE HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* OUT1 to VIN while held: keeps the stage off, overriding the OTA's 2 uA
xmho OUT1 BIAS_OK VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* overshoot sink
xmwn VOUT OVH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1 OUT1 VIN sky130_fd_pr__cap_mim_m3_1 w=49.3 l=49.3
.ends ea_cs
