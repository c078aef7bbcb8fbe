* ea_ota: five-transistor error amplifier with an output-high flag
.subckt ea_ota VIN VSS VREF VOUT OUT1 NB OVH

* input pair, VOUT on the diode side: VOUT up, OUT1 up, gate down
* gm/ID 10 at 1 uA, gm 11.3 uS at tt (op run); 16 um2 a device, 1.2 mV sigma
xm1 D1 VOUT TL VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 OUT1 VREF TL VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load, lvt: Vsg 0.66 V leaves the pair out of triode at 1.62 V (a standard pfet needs 1.18 V)
* W = L = 8: 1.4 mV sigma a device, which held the output's offset sigma near 3 mV at W = L = 4
xm3 D1 D1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 OUT1 D1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, two NB units
xm5 TL NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output-high flag: a copy of the VOUT side's current against 1.2 times half the tail
* OVH rises when VOUT is about 15 mV above VREF and drives ea_cs's overshoot sink; at rest it sits near
* VSS (0.12 V at tt, op run), so it takes no part in the small-signal loop
xm3c OVH D1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmjn OVH NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.7 as=0.7 pd=5.38 ps=5.38

* estimated wiring
cw_d1 D1 VSS 4f
cw_tl TL VSS 3f
.ends ea_ota
