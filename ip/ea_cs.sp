* ea_cs: gate driver with Miller compensation, start-up hold and overshoot sink
.subckt ea_cs VIN VSS OUT1 GATE NB BIAS_OK CCN VOUT OVH

* common-source stage, 5 uA set by the gate's sinks (xmsk here, the detector's mirror there)
* lvt at the OTA mirror's current density (W/L 5 x 1 uA), so OUT1 idles where the mirror does;
* gm 43 uS at tt (op run)
xm6 GATE OUT1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* standing sink, one NB unit
xmsk GATE NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation OUT1 - Rz - CCN - Cc - GATE; CCN is a port so that the boost and the detector move Cc's
* charge without passing Rz
* Cc 8 pF: gm_ota / (2 pi Cc) = 225 kHz at tt
xcc CCN GATE sky130_fd_pr__cap_mim_m3_1 w=62.3 l=62.3
* Rz about 31 kOhm: at 50 kOhm the zero held the loop gain above 1 into the MHz range, where the
* detector's path crosses (43 deg at ss, -40 C, 1.98 V, 100 uA, 100 pF); 31 kOhm gives 54.8 deg there (CI run)
xrz OUT1 CCN VSS sky130_fd_pr__res_high_po_0p35 l=30
* 5 pF from OUT1 to VIN slows OUT1's pull by CCN when a fast event moves the gate, so the stage
* does not undo the detector's pull or the boost's lift; it also holds the stage's Vsg against VIN ripple
xc1 OUT1 VIN sky130_fd_pr__cap_mim_m3_1 w=49.3 l=49.3

* start-up hold until BIAS_OK: GATE to VSS, OUT1 to VIN
xmin HOLD BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip HOLD BIAS_OK VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W = 4 overrides the 5 uA stage
xmhg GATE HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* overrides the OTA's 2 uA
xmho OUT1 BIAS_OK VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* overshoot sink, on while OVH (output about 15 mV above VREF, from ea_ota) is high
* The follower can only source, so with the gate pulled down the output fell at the bleed's 25 uA alone
* while the loop wound the gate 185 mV below its no-load level (ff, 105 C, 500 pF); the sink takes the
* output back into band before the loop winds up. W = 2: a few hundred uA, off (pA) at rest.
xmwn VOUT OVH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wiring
cw_hold HOLD VSS 3f
.ends ea_cs
