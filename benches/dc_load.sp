dc_load: kalm-rail output over 0 to 10 mA before trim, and the pass gate's headroom
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.sp
.include ../ip/pass_array.sp
.include ../ip/ea_ota.sp
.include ../ip/ea_cs.sp
.include ../ip/os_detector.sp
.include ../ip/boost.sp
.include ../ip/ref_divider.sp
.include ../ip/comparator.sp
.include ../ip/trim_dac.sp
.include ../ip/os_comparator.sp
.include ../ip/cut.sp
.include ../ip/kalm_rail.sp
.param vdd=1.8 cload=100p

* supply, reference and bias
vsup vs 0 {vdd}
rsup vs VIN 0.5
vref vr 0 1.0
rref vr VREF 1k
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg

* hold CAL_EN = 0, BOOST_EN = 1, TRIM = 10000
vlo lo 0 0
vhi hi 0 {vdd}
rcal lo CAL_EN 1k
rben hi BOOST_EN 1k
rt4 hi T4 1k
rt3 lo T3 1k
rt2 lo T2 1k
rt1 lo T1 1k
rt0 lo T0 1k

* regulator, sense line tied to the output at the load
xdut VIN 0 VREF IBIAS VOUT VOUT COMP CAL_EN BOOST_EN T4 T3 T2 T1 T0 kalm_rail
cl VOUT 0 {cload}
iload VOUT 0 0

* copy of the boost's sense resistor, read at this corner
xrcal rc 0 0 sky130_fd_pr__res_high_po_2p85 l=1
ircal 0 rc 100u

.control
set num_threads=1
dc iload 0 10m 0.5m

* boost current from its sense resistor's drop
let rsense = v(rc)/100u
let ib = abs(v(xdut.xbst.sg) - v(xdut.gate))/rsense
meas dc vmin min v(vout)
meas dc vmax max v(vout)
meas dc ibmax max ib

* read the gate at 10 mA, the last point
let nlast = length(v(vout)) - 1
let vg10 = v(xdut.gate)[nlast]
let vin10 = v(vin)[nlast]

* print the figures
let vout_min_mv = vmin*1000
let vout_max_mv = vmax*1000
let boost_ua = ibmax*1e6
let gate_headroom_mv = (vin10 - vg10)*1000
echo "vout_min_mv = $&vout_min_mv"
echo "vout_max_mv = $&vout_max_mv"
echo "boost_ua = $&boost_ua"
echo "gate_headroom_mv = $&gate_headroom_mv"
.endc
.end
