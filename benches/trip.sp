trip: comparator trip point after the start-up calibration, and before it (row 7)
* Plain ngspice deck. Divider, comparator, trim DAC and bias, with the trim logic (rtl/trim_sar.sv,
* Verilator in d_cosim, through benches/inc/trim_logic.sp; build it with make cosim).
* Sources, the trim logic and the mux onto the blocks' logic inputs: benches/inc/trip_sources.sp, shared
* with benches/trip_reuse.sp (VOUT from a source through 100 Ohm; the bias block's 25 uA bleed hangs on it,
* as in the regulator).
* Run 1 (held = 0): the logic drives CAL_EN, BOOST_EN and TRIM; the search ends near 38 us, then VOUT
*   steps to 985 mV and ramps down at 1 mV/us; trip_mv is VOUT where COMP_N falls through VIN/2 (the
*   boost's threshold; COMP's crossing is printed as trip_comp_mv). final_code is the code left by the
*   search, comp_toggles the number of COMP edges while CAL_EN is high, search_ok = 1 if the code is
*   neither 0 nor 31 and COMP toggled; icomp_cal_ua the comparator's supply current (trim DAC's 1.55 uA
*   included) while the last bit is held, inputs on TAP: the starved inverters keep it near the rest value.
* Run 2 (held = 1, after alterparam and reset, same mismatch sample): the logic's outputs are taken off
*   the blocks (1 GOhm) and logic levels are held on them (CAL_EN = 0, BOOST_EN = 1, TRIM = 10000, through
*   10 Ohm); VOUT ramps from 995 to 945 mV at 1 mV/us; trip_untrimmed_mv as trip_mv.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.sp
.include ../ip/ref_divider.sp
.include ../ip/comparator.sp
.include ../ip/trim_dac.sp
.include $ROOT/benches/inc/trim_logic.sp
.param vdd=1.8 held=0
* run 2 holds TRIM = 10000
.param hold4={vdd} hold3=0 hold2=0 hold1=0 hold0=0
.include $ROOT/benches/inc/trip_sources.sp
xbias VIN 0 IBIAS VOUT NB PB BIAS_OK bias
xdiv VREF 0 TAP ref_divider
* the comparator's supply through an ammeter, for its current while the search parks it on the trip point
vic VIN VINC 0
xcmp VINC 0 VOUT TAP CAL_EN BOOST_EN NB PB IA IB COMP COMP_N comparator
xdac VIN 0 NB T4 T3 T2 T1 T0 IA IB trim_dac
* COMP_N's load: the boost switch gates and wire
ccn COMP_N 0 30f
.control
set num_threads=1
save i(vic) v(vout) v(vin) v(comp) v(comp_n) v(cal_en) v(cal_done) v(t4) v(t3) v(t2) v(t1) v(t0)
* ---- run 1: the logic calibrates
tran 20n 75u 0 50n
* the logic must be alive: CAL_EN high in reset
meas tran calen_rst find v(cal_en) at=1.5u
meas tran vin_ss find v(vin) at=1.5u
let half = 0.5*vin_ss
if calen_rst lt half
  echo "error: the trim logic is not running (CAL_EN low in reset): no d_cosim library?"
  quit 2
end
meas tran tcal when v(cal_done)=half rise=1
meas tran b4 find v(t4) at=41u
meas tran b3 find v(t3) at=41u
meas tran b2 find v(t2) at=41u
meas tran b1 find v(t1) at=41u
meas tran b0 find v(t0) at=41u
let final_code = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
* COMP edges while CAL_EN is high, after reset release
let dig = v(comp) gt half
let win = (time gt 2.1u) * (v(cal_en) gt half)
let n = length(dig)
let d0 = dig[0,n-2]
let d1 = dig[1,n-1]
let w1 = win[1,n-1]
let edges = abs(d1 - d0) * w1
let comp_toggles = mean(edges) * (n - 1)
let search_ok = (final_code gt 0) * (final_code lt 31) * (comp_toggles gt 0)
meas tran tfire when v(comp_n)=half fall=1 from=44u
meas tran vtrip find v(vout) at=tfire
meas tran tfc when v(comp)=half rise=1 from=44u
meas tran vtripc find v(vout) at=tfc
let trip_mv = vtrip*1000
let trip_comp_mv = vtripc*1000
let cal_done_us = tcal*1e6
* the comparator's supply current in the last bit's hold (its inputs on TAP, code within 1 LSB of the trip)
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
