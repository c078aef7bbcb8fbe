startup: kalm-rail power-up with the trim logic in d_cosim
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
.include $ROOT/benches/inc/trim_logic.sp
.param vdd=1.8 cload=100p iload=0

* review cases, idle at their defaults
* vref_delay starts VREF's ramp late, clk_run = 0 stops CLK, and istep_cal steps the load by that much
* at tstep_cal while the search runs.
.param vref_delay=0 clk_run=1 istep_cal=0 tstep_cal=30u
.csparam tstep_cal_v={tstep_cal}
.csparam istep_cal_v={istep_cal}
.param rload={iload > 0 ? 1.0/iload : 1e12}

* supply, reference and bias ramps
vsup vs 0 pwl(0 0 10u {vdd})
rsup vs VIN 0.5
vref vr 0 pwl(0 0 {vref_delay} 0 {vref_delay+10u} 1.0)
rref vr VREF 1k
ibias VIN IBIAS pwl(0 0 10u 1u)
ribias VIN IBIAS 10meg

* clock and reset
vclk ck 0 pulse(0 {vdd*clk_run} 0.5u 2n 2n 0.498u 1u)
rclk ck CLK 1k
vrst rs 0 pwl(0 0 12u 0 12.002u {vdd})
rrst rs RST_N 1k

* trim logic and regulator
xlogic VIN 0 CLK RST_N COMP CAL_DONE BOOST_EN CAL_EN T4 T3 T2 T1 T0 trim_logic
xdut VIN 0 VREF IBIAS VOUT VOUT COMP CAL_EN BOOST_EN T4 T3 T2 T1 T0 kalm_rail
cl VOUT 0 {cload}

* load resistor through an ammeter
vil VOUT LD 0
rl LD 0 {rload}

* load step during calibration, through an ammeter
vistc VOUT LC 0
istc LC 0 pwl(0 0 {tstep_cal} 0 {tstep_cal+100n} {istep_cal})

* copy of the boost's sense resistor, read at this corner
xrcal rc 0 0 sky130_fd_pr__res_high_po_2p85 l=1
ircal 0 rc 100u

.control
set num_threads=1
save i(vil) i(vistc) v(vout) v(vin) v(cal_done) v(cal_en) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.xbst.sg) v(xdut.gate) v(rc) i(vsup) i(vref)
tran 10n 120u 0 20n uic

* check the logic is alive
* A d_cosim library that fails to load only warns and leaves CAL_EN low in reset.
meas tran calen_rst find v(cal_en) at=11u
meas tran vin_ss find v(vin) at=11u
let half = 0.5*vin_ss
if calen_rst < half
  echo "error: the trim logic is not running (CAL_EN low in reset): no d_cosim library?"
  quit 2
end

* final value, settling and peak
meas tran vfin avg v(vout) from=119u to=120u
let e = abs(v(vout) - vfin) - 0.01*vfin
meas tran tset when e=0 cross=last
meas tran vpk max v(vout) from=0 to=120u

* find whether CAL_DONE rose
* With CLK stopped it never does, and the figures after CAL_DONE are not printed.
meas tran cdmax max v(cal_done) from=0 to=120u
let cal_done_seen = cdmax gt half
let rsense = v(rc)/100u
let ib = (v(xdut.xbst.sg) - v(xdut.gate))/rsense

* supply current while calibrating, loads taken out
let isup = -i(vsup) - i(vref) - i(vil) - i(vistc)
meas tran ical avg isup from=20u to=46u

* final trim code
meas tran b4 find v(t4) at=119u
meas tran b3 find v(t3) at=119u
meas tran b2 find v(t2) at=119u
meas tran b1 find v(t1) at=119u
meas tran b0 find v(t0) at=119u
let final_code = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)

* undershoot of the step during calibration
let tsb = tstep_cal_v - 0.5u
let tse = tstep_cal_v + 10u
meas tran vcpre avg v(vout) from=$&tsb to=$&tstep_cal_v
meas tran vcmin min v(vout) from=$&tstep_cal_v to=$&tse
let cal_step_undershoot_mv = 1000*(vcpre - vcmin)

* print the figures
let vout_final_mv = vfin*1000
let settle_us = tset*1e6
let vout_peak_mv = vpk*1000
let ical_ua = ical*1e6
echo "vout_final_mv = $&vout_final_mv"
echo "settle_us = $&settle_us"
echo "vout_peak_mv = $&vout_peak_mv"
echo "ical_ua = $&ical_ua"
echo "final_code = $&final_code"
if istep_cal_v gt 0
  echo "cal_step_undershoot_mv = $&cal_step_undershoot_mv"
end
echo "cal_done_seen = $&cal_done_seen"

* figures after CAL_DONE
if cal_done_seen
  meas tran tcal when v(cal_done)=0.9 rise=1
  meas tran vpkc max v(vout) from=tcal to=120u
  meas tran qb integ ib from=tcal to=120u
  let cal_done_us = tcal*1e6
  let vout_peak_after_cal_mv = vpkc*1000
  let boost_q_after_cal_pc = qb*1e12
  echo "cal_done_us = $&cal_done_us"
  echo "vout_peak_after_cal_mv = $&vout_peak_after_cal_mv"
  echo "boost_q_after_cal_pc = $&boost_q_after_cal_pc"
end
.endc
.end
