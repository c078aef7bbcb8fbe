os_comparator: overshoot comparator alone, delay both ways and current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/os_comparator.sp
.param vdd=1.8 rate=4e6 vtop=1.085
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
alterparam rate=1e4
alterparam vtop=1.09
reset
tran 1n 18.5u
meas tran vup find v(vsns) when v(os)=$halfv rise=1
set vupv = "$&vup"
meas tran vdn find v(vsns) when v(os)=$halfv fall=1
set vdnv = "$&vdn"
let vos_mv = $vupv*1000
let hyst_mv = ($vupv - $vdnv)*1000
let top = $vupv + 0.04
set topv = "$&top"
echo "vos_mv = $&vos_mv"
echo "hyst_mv = $&hyst_mv"

* turn 40 mV above the threshold
alterparam vtop=$topv

* rest current, then up and down at 4 mV/ns
alterparam rate=4e6
reset
tran 10p 300n
meas tran iq avg i(vcell) from=150n to=200n
meas tran idiv avg i(vsense) from=150n to=200n
meas tran tx when v(vsns)=$vupv rise=1
meas tran td when v(os)=$halfv rise=1
meas tran ty when v(vsns)=$vdnv fall=1
meas tran tu when v(os)=$halfv fall=1
let d4 = (td - tx)*1e9
let r4 = (tu - ty)*1e9
let iq_ua = iq*1e6
let divider_ua = idiv*1e6
echo "iq_ua = $&iq_ua"
echo "divider_ua = $&divider_ua"
set d4v = "$&d4"
set r4v = "$&r4"

* up and down at 8 mV/ns
alterparam rate=8e6
reset
tran 10p 280n
meas tran tx when v(vsns)=$vupv rise=1
meas tran td when v(os)=$halfv rise=1
meas tran ty when v(vsns)=$vdnv fall=1
meas tran tu when v(os)=$halfv fall=1
let d8 = (td - tx)*1e9
let r8 = (tu - ty)*1e9

let dmax = d8
if $d4v gt d8
  let dmax = $d4v
end
let rmax = r8
if $r4v gt r8
  let rmax = $r4v
end
echo "delay_4_ns = $d4v"
echo "delay_8_ns = $&d8"
echo "delay_ns = $&dmax"
echo "release_4_ns = $r4v"
echo "release_8_ns = $&r8"
echo "release_ns = $&rmax"
.endc
.end
