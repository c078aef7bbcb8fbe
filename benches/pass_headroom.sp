pass_headroom: the pass array alone, gate voltage that carries 10 mA into 1.000 V
* Plain ngspice deck. VIN {vdd} through 0.5 Ohm; VOUT held at 1.000 V by a source; the gate swept until
* the array delivers 10 mA into VOUT. Figures: headroom_mv (VIN at the array's pin less the gate at 10 mA),
* vgs_mv (gate less VOUT there).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/pass_array.sp
.param vdd=1.8
vsup vs 0 {vdd}
rsup vs VIN 0.5
vo VOUT 0 1.0
vg GATE 0 1.0
xdut VIN GATE VOUT 0 pass_array
.control
set num_threads=1
* sweep the gate through the 10 mA point
dc vg 0.6 1.8 0.0005
let iout = i(vo)
meas dc vg10 find v(gate) when iout=10m cross=1
meas dc vin10 find v(vin) when iout=10m cross=1
let headroom_mv = (vin10 - vg10)*1000
let vgs_mv = (vg10 - 1.0)*1000
echo "headroom_mv = $&headroom_mv"
echo "vgs_mv = $&vgs_mv"
.endc
.end
