boost_off: boost alone with COMP_N high, its current into the pass gate over the gate's range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/boost.sp
.param vdd=1.8

* supply
vsup vs 0 {vdd}
rsup vs VIN 0.5

* bias diode, the bias block's unit at 1 uA
ipb PB 0 1u
xmpb PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMP_N high from a minimum inverter, as the comparator drives it
vlo lo 0 0
rlo lo FIRE 1k
xmdn COMP_N FIRE 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp COMP_N FIRE VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CCN held, gate swept to VIN - 100 mV
vccn CCN 0 0.9
vg GATE 0 0.5
xdut VIN 0 GATE CCN COMP_N PB boost

.control
set num_threads=1
op
let vtop = v(vin) - 0.1
dc vg 0.5 $&vtop 0.01

* largest currents into GATE and out of CCN
let ig = abs(i(vg))
let ic = abs(i(vccn))
meas dc igmax max ig
meas dc icmax max ic

* print the figures
let leak_ua = igmax*1e6
let ccn_ua = icmax*1e6
echo "leak_ua = $&leak_ua"
echo "ccn_ua = $&ccn_ua"
.endc
.end
