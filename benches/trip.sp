trip: comparator trip point after the start-up calibration, and before it (row 7)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.sp
.include ../ip/ref_divider.sp
.include ../ip/comparator.sp
.include ../ip/trim_dac.sp
.include $ROOT/benches/inc/trim_logic.sp
.param vdd=1.8 held=0

* code held in the second run
.param hold4={vdd} hold3=0 hold2=0 hold1=0 hold0=0
.include $ROOT/benches/inc/trip_sources.sp

* bias and divider
* The bias block's 25 uA bleed hangs on VOUT, as in the regulator.
xbias VIN 0 IBIAS VOUT NB PB BIAS_OK bias
xdiv VREF 0 TAP ref_divider

* comparator, its supply through an ammeter
vic VIN VINC 0
xcmp VINC 0 VOUT TAP CAL_EN BOOST_EN NB PB IA IB COMP COMP_N comparator

* trim DAC
xdac VIN 0 NB T4 T3 T2 T1 T0 IA IB trim_dac

* boost switch gates and wire on COMP_N
ccn COMP_N 0 30f

.control
set num_threads=1
save i(vic) v(vout) v(vin) v(comp) v(comp_n) v(cal_en) v(cal_done) v(t4) v(t3) v(t2) v(t1) v(t0)

* ---- run 1: the logic calibrates, then VOUT ramps down at 1 mV/us
tran 20n 75u 0 50n

* check the logic is alive
* A d_cosim library that fails to load only warns and leaves CAL_EN low in reset.
meas tran calen_rst find v(cal_en) at=1.5u
meas tran vin_ss find v(vin) at=1.5u
let half = 0.5*vin_ss
if calen_rst lt half
  echo "error: the trim logic is not running (CAL_EN low in reset): no d_cosim library?"
  quit 2
end

* final trim code
meas tran tcal when v(cal_done)=half rise=1
meas tran b4 find v(t4) at=41u
meas tran b3 find v(t3) at=41u
meas tran b2 find v(t2) at=41u
meas tran b1 find v(t1) at=41u
meas tran b0 find v(t0) at=41u
let final_code = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)

* count COMP edges while calibrating
let dig = v(comp) gt half
let win = (time gt 2.1u) * (v(cal_en) gt half)
let n = length(dig)
let d0 = dig[0,n-2]
let d1 = dig[1,n-1]
let w1 = win[1,n-1]
let edges = abs(d1 - d0) * w1
let comp_toggles = mean(edges) * (n - 1)
let search_ok = (final_code gt 0) * (final_code lt 31) * (comp_toggles gt 0)

* trip at COMP_N, the boost's threshold, and at COMP
meas tran tfire when v(comp_n)=half fall=1 from=44u
meas tran vtrip find v(vout) at=tfire
meas tran tfc when v(comp)=half rise=1 from=44u
meas tran vtripc find v(vout) at=tfc
let trip_mv = vtrip*1000
let trip_comp_mv = vtripc*1000
let cal_done_us = tcal*1e6

* comparator current in the last bit's hold, inputs on TAP
meas tran icmp avg i(vic) from=34.6u to=37.4u
let icomp_cal_ua = icmp*1e6
echo "trip_mv = $&trip_mv"
echo "trip_comp_mv = $&trip_comp_mv"
echo "final_code = $&final_code"
echo "comp_toggles = $&comp_toggles"
echo "search_ok = $&search_ok"
echo "cal_done_us = $&cal_done_us"
echo "icomp_cal_ua = $&icomp_cal_ua"

* ---- run 2: the same sample, TRIM = 10000 held
alterparam held=1
reset
tran 20n 54u 0 50n
let half2 = 0.5*v(vin)[0]
meas tran tfu when v(comp_n)=half2 fall=1 from=3u
meas tran vtripu find v(vout) at=tfu
let trip_untrimmed_mv = vtripu*1000
echo "trip_untrimmed_mv = $&trip_untrimmed_mv"
.endc
.end
