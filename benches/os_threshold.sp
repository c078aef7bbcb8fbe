os_threshold: overshoot comparator alone, threshold and hysteresis on a slow ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/os_comparator.sp
.param vdd=1.8 rate=1e4 vtop=1.09
.include $ROOT/benches/inc/os_comparator_test.sp

.control
set num_threads=1
save v(vsns) v(os) v(vin) i(vcell) i(vsense)

* threshold on a slow ramp up and down, 10 uV/ns
* Take it from a transient, not a DC sweep: gmin stepping at a sweep point loses the state that OS holds
* through the tail boost, and the hysteresis came out negative.
op
let half = 0.5*v(vin)
set halfv = "$&half"
tran 1n 18.5u
meas tran vup find v(vsns) when v(os)=$halfv rise=1
set vupv = "$&vup"
meas tran vdn find v(vsns) when v(os)=$halfv fall=1
set vdnv = "$&vdn"
let vos_mv = $vupv*1000
let hyst_mv = ($vupv - $vdnv)*1000
echo "vos_mv = $&vos_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end
