startup: kalm-rail power-up with the trim logic in d_cosim
* Plain ngspice deck. The whole regulator and its trim logic (rtl/trim_sar.sv, Verilator in d_cosim, through
* benches/inc/trim_logic.sp; build it with make cosim). VIN ramps 0 -> {vdd} in 10 us (through 0.5 Ohm);
* VREF (1 kOhm) and the 1 uA bias (10 MOhm across) ramp with it; CLK 1 MHz and RST_N (released at 12 us)
* with 2 ns edges through 1 kOhm; the load {iload} is a resistor, 1.000 V / iload.
* Figures: vout_final_mv at 120 us (main_vout_tt, main_vout); settle_us, the time from the start of the
* ramp until VOUT stays within 1% of its final value; cal_done_us (row 6); vout_peak_mv over the whole
* run and vout_peak_after_cal_mv after CAL_DONE, with boost_q_after_cal_pc, the boost's charge after
* CAL_DONE (DR7, DR8); ical_ua, the supply current (load taken out) while the comparator sits on its trip point during
* calibration (DR6); final_code, the trim code left by the search.
* Cases of the design review, set by parameters (at their defaults none of them acts, and the run is the one above):
*   vref_delay: VREF starts its 10 us ramp this late (DR7, VREF arriving after the supply and the bias);
*   clk_run = 0: CLK never toggles, so the logic stays in its reset state after RST_N (DR9): the output must
*   still regulate with the boost off; cal_done_seen prints 0 and the figures after CAL_DONE are not printed;
*   istep_cal: a load step 0 -> istep_cal (100 ns edge) at tstep_cal, while the search runs (DR9, boost off),
*   printing cal_step_undershoot_mv, the output's mean over the 0.5 us before the step minus its minimum
*   over the 10 us after it (printed only when there is a step).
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
.include ../ip/kalm_rail.sp
.include $ROOT/benches/inc/trim_logic.sp
.param vdd=1.8 cload=100p iload=0
.param vref_delay=0 clk_run=1 istep_cal=0 tstep_cal=30u
* the step's time as a vector for the .control block
.csparam tstep_cal_v={tstep_cal}
.csparam istep_cal_v={istep_cal}
.param rload={iload > 0 ? 1.0/iload : 1e12}
vsup vs 0 pwl(0 0 10u {vdd})
rsup vs VIN 0.5
vref vr 0 pwl(0 0 {vref_delay} 0 {vref_delay+10u} 1.0)
rref vr VREF 1k
ibias VIN IBIAS pwl(0 0 10u 1u)
ribias VIN IBIAS 10meg
vclk ck 0 pulse(0 {vdd*clk_run} 0.5u 2n 2n 0.498u 1u)
rclk ck CLK 1k
vrst rs 0 pwl(0 0 12u 0 12.002u {vdd})
rrst rs RST_N 1k
xlogic VIN 0 CLK RST_N COMP CAL_DONE BOOST_EN CAL_EN T4 T3 T2 T1 T0 trim_logic
xdut VIN 0 VREF IBIAS VOUT VOUT COMP CAL_EN BOOST_EN T4 T3 T2 T1 T0 kalm_rail
cl VOUT 0 {cload}
* the load resistor, through an ammeter so that its current can be taken out of the supply current
vil VOUT LD 0
rl LD 0 {rload}
* the load step during calibration (DR9), onto VOUT through an ammeter
vistc VOUT LC 0
istc LC 0 pwl(0 0 {tstep_cal} 0 {tstep_cal+100n} {istep_cal})
xrcal rc 0 0 sky130_fd_pr__res_high_po_2p85 l=1
ircal 0 rc 100u
.control
set num_threads=1
save i(vil) i(vistc) v(vout) v(vin) v(cal_done) v(cal_en) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.xbst.bs) v(rc) i(vsup) i(vref)
tran 10n 120u 0 20n uic
* the logic must be alive: CAL_EN high in reset
meas tran calen_rst find v(cal_en) at=11u
meas tran vin_ss find v(vin) at=11u
let half = 0.5*vin_ss
if calen_rst < half
  echo "error: the trim logic is not running (CAL_EN low in reset): no d_cosim library?"
  quit 2
end
meas tran vfin avg v(vout) from=119u to=120u
let e = abs(v(vout) - vfin) - 0.01*vfin
meas tran tset when e=0 cross=last
meas tran vpk max v(vout) from=0 to=120u
* CAL_DONE may never rise (CLK stopped): then the figures after it are not printed
meas tran cdmax max v(cal_done) from=0 to=120u
let cal_done_seen = cdmax gt half
let rsense = v(rc)/100u
let ib = (v(vin) - v(xdut.xbst.bs))/rsense
* supply current with the load resistor and the calibration-time load step taken out
let isup = -i(vsup) - i(vref) - i(vil) - i(vistc)
meas tran ical avg isup from=20u to=46u
meas tran b4 find v(t4) at=119u
meas tran b3 find v(t3) at=119u
meas tran b2 find v(t2) at=119u
meas tran b1 find v(t1) at=119u
meas tran b0 find v(t0) at=119u
let final_code = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
* the load step during calibration: the output before it against its lowest point after it
let tsb = tstep_cal_v - 0.5u
let tse = tstep_cal_v + 10u
meas tran vcpre avg v(vout) from=$&tsb to=$&tstep_cal_v
meas tran vcmin min v(vout) from=$&tstep_cal_v to=$&tse
let cal_step_undershoot_mv = 1000*(vcpre - vcmin)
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
