* ea_ota: five-transistor error amplifier, NMOS pair, PMOS mirror load, supplied from VIN.
* Hand-written. VOUT on the mirror's diode side (non-inverting input), VREF on the output side: VOUT up ->
* OUT1 up -> the common-source PMOS (ea_cs) lets the gate fall -> VOUT down.
* Sizes from gm/ID sweeps (tools/gmid.py tables; checked by hand sweeps at tt, 27 C):
*   pair nfet_01v8 W=2 L=8 at 1 uA: gm/ID = 10.3 /V, gm = 10.3 uS; with Cc = 8 pF (ea_cs) the loop's
*   unity-gain frequency gm/(2 pi Cc) = 205 kHz at tt, above the 150 kHz floor that PSR at 1 kHz needs.
*   Area 16 um2 a device keeps the pair's threshold mismatch near 1.2 mV sigma.
*   load pfet_01v8_lvt W=4 L=4 at 1 uA: Vsg = 0.66 V (the standard pfet_01v8 needs 1.18 V, which would
*   push the pair into triode at VIN = 1.62 V); L = 4 for output resistance and mirror matching.
*   tail: 2 units of the NB reference (nfet_01v8 W=2 L=4 per uA), 2 uA.
* Junction areas: W x 0.29 um diffusion, perimeter 2(W + 0.29) um.
.subckt ea_ota VIN VSS VREF VOUT OUT1 NB OVH
xm1 D1 VOUT TL VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 OUT1 VREF TL VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 D1 D1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 OUT1 D1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 TL NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3c OVH D1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmjn OVH NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.7 as=0.7 pd=5.38 ps=5.38
.ends ea_ota
