pass_headroom: the pass array alone, gate voltage that carries 10 mA into 1.000 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/pass_array.sp
.param vdd=1.8

* supply, output held at 1.000 V, swept gate
vsup vs 0 {vdd}
rsup vs VIN 0.5
vo VOUT 0 1.0
vg GATE 0 1.0
xdut VIN GATE VOUT 0 pass_array

.control
set num_threads=1
dc vg 0.6 1.8 0.0005

* gate and input pin at 10 mA
let iout = i(vo)
meas dc vg10 find v(gate) when iout=10m cross=1
meas dc vin10 find v(vin) when iout=10m cross=1

* print the figures
let headroom_mv = (vin10 - vg10)*1000
let vgs_mv = (vg10 - 1.0)*1000
echo "headroom_mv = $&headroom_mv"
echo "vgs_mv = $&vgs_mv"
.endc
.end
