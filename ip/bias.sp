* bias: reference diodes, output bleed and BIAS_OK
.subckt bias VIN VSS IBIAS VOUT NB PB BIAS_OK

* NMOS reference diode, 1 uA unit
* W=2 L=4 puts 1 uA in moderate inversion, and its 8 um2 of gate keeps mirror mismatch near 2%.
xmn0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 uA copy into the PMOS diode
xmn1 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference diode, 1 uA unit W=4 L=4
xmp0 PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output bleed, 25 uA for the follower's no-load pole
* W=36 is 18 units. With its drain at 1.0 V against the diode's 0.68 V, channel-length modulation
* brings 18 uA up to 25 uA. L=4 as the unit, so the ratio holds over corners.
xmbl VOUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58

* BIAS_OK pull-down, 2 uA copy
xmok OKN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIAS_OK pull-up, 0.5 uA from two W=0.42 L=10 in series
* A single L=20 device falls in a model bin that ngspice rejects at ss, -40 C.
xmpu1 PUM VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu2 OKN VSS PUM VIN sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS_OK inverter, minimum size
xmi1n BIAS_OK OKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p BIAS_OK OKN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pin resistor, about 2 kOhm, keeps pin transients off NB
xrin IBIAS NB VSS sky130_fd_pr__res_high_po_0p35 l=2

* estimated wiring, until the block is drawn
cw_nb NB VSS 5f
cw_pb PB VSS 4f
cw_okn OKN VSS 3f
cw_pum PUM VSS 3f
cw_bias_ok BIAS_OK VSS 3f
.ends
