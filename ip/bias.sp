* bias: the bench's 1 uA into an NMOS diode (NB), a PMOS diode (PB), the output bleed and BIAS_OK.
* Hand-written. Ports as in the architecture's block table.
*   NB: gate of an nfet_01v8 W=2 L=4 unit that carries 1 uA (source at VSS).
*   PB: gate of a pfet_01v8 W=4 L=4 unit that carries 1 uA (source at VIN).
*   Other blocks mirror these units; a current of k uA is a device of k times the unit width, same L.
* Units sized at L = 4 um so that the mirrors' 1 uA sits in moderate inversion (tables of tools/gmid.py at
* tt: nfet W=2 at 0.5 uA/um gm/ID about 14, pfet W=4 at 0.25 uA/um about 10.5, where a mirror's current
* follows its gate least steeply) and the mirror area (8 to 16 um2) keeps current mismatch near 2% sigma.
* Drain/source areas: W x 0.29 um diffusion, perimeter 2(W + 0.29) um, on every device.
.subckt bias VIN VSS IBIAS VOUT NB PB BIAS_OK
* reference diode: 1 uA from the bench sets NB
xmn0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA copy that biases the PMOS diode
xmn1 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS diode: PB for the PMOS mirrors (1 uA per W=4 L=4 unit)
xmp0 PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bleed: 25 uA from VOUT keeps the native follower biased at no load (follower pole about 0.9 mS / C_L);
* W = 36 (18 units by width) gives 25 uA with its drain at VOUT = 1.0 V (the reference diode sits at 0.68 V;
* channel-length modulation adds the rest); L = 4 like the reference so that the ratio holds over corners
xmbl VOUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
* BIAS_OK: a 2 uA copy (2 units) pulls OKN low against a 0.5 uA long-channel pull-up (two W=0.42 L=10 in
* series: one L=20 device falls in a model bin that ngspice rejects at ss, -40 C); with no bias current
* OKN sits at VIN and BIAS_OK is low, holding the loop (see ea_cs)
xmok OKN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpu1 PUM VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu2 OKN VSS PUM VIN sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output inverter: small, its crossing current only flows while OKN moves
xmi1n BIAS_OK OKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p BIAS_OK OKN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* series resistor from the pin to the diode (about 2 kOhm): keeps a pin transient off NB's first node
xrin IBIAS NB VSS sky130_fd_pr__res_high_po_0p35 l=2
.ends
