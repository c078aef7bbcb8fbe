load_step: 0 -> istep -> 0 load steps with 100 ns edges after calibration, or a burst of pulses
* Calibration ends near 38 us; the steps come at 50 us and 70 us. Every figure is taken against the output's
* mean over the 0.5 us before its edge, and the window of an edge runs to the next edge.
* boost_late_ns counts all boost conduction (above 1 % of the run's peak and 1 uA) from the output's first
* entry into 1.000 V +-1 % after the edge has ended; an edge whose output never enters the band prints none.
* With burst set to an amplitude and istep to 0, a burst comes from 50 us instead: eight pulses of 0.3 us, eight of
* 1 us and four of 2.5 us, on and off alike, 100 ns edges. Its peak and dip are taken against 1.000 V, and
* the boost's firings are counted per edge and after the output's first entry into the band.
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
.param vdd=1.8 cload=100p istep=10m burst=0

* supply, reference, bias, clock and reset
vsup vs 0 {vdd}
rsup vs VIN 0.5
vref vr 0 1.0
rref vr VREF 1k
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg
vclk ck 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclk ck CLK 1k
vrst rs 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rs RST_N 1k

* trim logic and the regulator
xlogic VIN 0 CLK RST_N COMP CAL_DONE BOOST_EN CAL_EN T4 T3 T2 T1 T0 trim_logic
xdut VIN 0 VREF IBIAS VOUT VOUT COMP CAL_EN BOOST_EN T4 T3 T2 T1 T0 kalm_rail

* load
cl VOUT 0 {cload}
iload VOUT 0 pwl(0 0 50u 0 50.1u {istep} 70u {istep} 70.1u 0)
iburst1 VOUT 0 pulse(0 {burst} 50u 100n 100n 200n 600n 8)
iburst2 VOUT 0 pulse(0 {burst} 54.8u 100n 100n 900n 2u 8)
iburst3 VOUT 0 pulse(0 {burst} 70.8u 100n 100n 2.4u 5u 4)
vburst bm 0 {burst}

* a copy of the boost's sense resistor, read at this corner
xrcal rc 0 0 sky130_fd_pr__res_high_po_2p85 l=1
ircal 0 rc 100u
.control
set num_threads=1
save v(vout) v(vin) v(cal_en) v(cal_done) v(xdut.gate) v(xdut.xbst.sg) v(rc) v(bm)
tran 2n 100u 0 2n
meas tran calen_rst find v(cal_en) at=0.9u
meas tran vin_ss find v(vin) at=0.9u
let half = 0.5*vin_ss
if calen_rst < half
  echo "error: the trim logic is not running (CAL_EN low in reset): no d_cosim library?"
  quit 2
end
meas tran tcal when v(cal_done)=half rise=1
if tcal gt 49u
  echo "error: calibration not done before the first load edge"
  quit 2
end
let rsense = v(rc)/100u
let ib = (v(xdut.xbst.sg) - v(xdut.gate))/rsense
meas tran ibpk max ib from=40u to=90u
let thr = 0.01*ibpk
if thr < 1u
  let thr = 1u
end
let on = ib gt thr
meas tran bm find v(bm) at=1u
if bm < 1u
* before each edge
meas tran v0u avg v(vout) from=49.5u to=50u
meas tran v0d avg v(vout) from=69.5u to=70u
* edge up: 50 us .. 70 us; edge down: 70 us .. 90 us
meas tran vminu min v(vout) from=50u to=70u
meas tran vmaxu max v(vout) from=50u to=70u
meas tran vmind min v(vout) from=70u to=90u
meas tran vmaxd max v(vout) from=70u to=90u
let us_u = v0u - vminu
let us_d = v0d - vmind
let os_u = vmaxu - v0u
let os_d = vmaxd - v0d
let undershoot_mv = 1000*max(us_u, us_d)
let overshoot_mv = 1000*max(os_u, os_d)
* the output's recovery after each edge: its first entry into 1.000 V +-1% once the edge has ended and
* the output has left the band (with 500 pF the droop can still be on its way down when the edge ends)
let e = abs(v(vout) - 1.0) - 0.01
let late_ok = 1
* a failed meas keeps the value set before it: never left -> from the edge's end; never entered -> no figure
let tlvu = 0
let tlvd = 0
let tinu = 1
let tind = 1
meas tran tlvu when e=0 rise=1 from=50u to=70u
if tlvu lt 50.1u
  let tstu = 50.1u
else
  let tstu = tlvu
end
meas tran eu0 find e at=tstu
if eu0 le 0
  let tinu = tstu
else
  meas tran tinu when e=0 fall=1 from=tstu
  if tinu gt 69.99u
    let late_ok = 0
  end
end
meas tran tlvd when e=0 rise=1 from=70u to=90u
if tlvd lt 70.1u
  let tstd = 70.1u
else
  let tstd = tlvd
end
meas tran ed0 find e at=tstd
if ed0 le 0
  let tind = tstd
else
  meas tran tind when e=0 fall=1 from=tstd
  if tind gt 89.99u
    let late_ok = 0
  end
end
meas tran lateu integ on from=tinu to=70u
meas tran lated integ on from=tind to=90u
* firings: rising edges of the conduction flag within each window
let n = length(on)
let tt1 = time[1,n-1]
let ups = (on[1,n-1] - on[0,n-2]) gt 0.5
let wu = (tt1 ge 50u) * (tt1 lt 70u)
let wd = (tt1 ge 70u) * (tt1 lt 90u)
let upw = ups*wu
let fu = mean(upw)*length(upw)
let dnw = ups*wd
let fd = mean(dnw)*length(dnw)
meas tran qu integ ib from=50u to=70u
meas tran qd integ ib from=70u to=90u
meas tran g1u find v(xdut.gate) at=51.1u
meas tran g1d find v(xdut.gate) at=71.1u
meas tran gbd avg v(xdut.gate) from=69.5u to=70u
meas tran ged find v(xdut.gate) at=70.1u
let gate_pull_dn_mv = 1000*(gbd - ged)
* windup after the falling edge: the gate's lowest point against its no-load level before the rising edge
meas tran gnl avg v(xdut.gate) from=49.5u to=50u
meas tran gmind min v(xdut.gate) from=70u to=90u
let gate_windup_dn_mv = 1000*(gnl - gmind)
* over-lift after the rising edge: the output 1 us after the edge's end against its level before it
meas tran v1u find v(vout) at=51.1u
let vout_1us_up_mv = 1000*(v1u - v0u)
let overshoot_up_mv = 1000*os_u
let boost_firings_up = fu
let boost_firings_dn = fd
let boost_charge_up_pc = qu*1e12
let boost_charge_dn_pc = qd*1e12
let gate_1us_up_v = g1u
let gate_1us_dn_v = g1d
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
if late_ok
  let boost_late_ns = (lateu + lated)*1e9
  let entry_up_ns = (tinu - 50.1u)*1e9
  let entry_dn_ns = (tind - 70.1u)*1e9
  echo "boost_late_ns = $&boost_late_ns"
  echo "entry_up_ns = $&entry_up_ns"
  echo "entry_dn_ns = $&entry_dn_ns"
else
  echo "note: the output did not enter 1.000 V +-1% after an edge: no boost_late_ns"
end
echo "boost_firings_up = $&boost_firings_up"
echo "boost_firings_dn = $&boost_firings_dn"
echo "boost_charge_up_pc = $&boost_charge_up_pc"
echo "boost_charge_dn_pc = $&boost_charge_dn_pc"
echo "gate_1us_up_v = $&gate_1us_up_v"
echo "gate_1us_dn_v = $&gate_1us_dn_v"
echo "gate_pull_dn_mv = $&gate_pull_dn_mv"
echo "gate_windup_dn_mv = $&gate_windup_dn_mv"
echo "vout_1us_up_mv = $&vout_1us_up_mv"
echo "overshoot_up_mv = $&overshoot_up_mv"
if fu gt 0.5
  let boost_q_per_firing_pc = boost_charge_up_pc/fu
  echo "boost_q_per_firing_pc = $&boost_q_per_firing_pc"
else
  echo "boost_q_per_firing_pc = 0"
end
else
let n = length(on)
let tt1 = time[1,n-1]
let ups = (on[1,n-1] - on[0,n-2]) gt 0.5
* burst: peak and dip against 1.000 V, the gate's lowest point against its no-load level
meas tran bmax max v(vout) from=50u to=100u
meas tran bmin min v(vout) from=50u to=100u
meas tran gnl avg v(xdut.gate) from=49.5u to=50u
meas tran gmin min v(xdut.gate) from=50u to=100u
let burst_peak_mv = 1000*(bmax - 1.0)
let burst_dip_mv = 1000*(1.0 - bmin)
let burst_gate_windup_mv = 1000*(gnl - gmin)
* the boost's firings on each edge, and after the output's first entry into the band
compose edges values 50.0u 50.3u 50.6u 50.9u 51.2u 51.5u 51.8u 52.1u 52.4u 52.7u 53.0u 53.3u 53.6u 53.9u 54.2u 54.5u 54.8u 55.8u 56.8u 57.8u 58.8u 59.8u 60.8u 61.8u 62.8u 63.8u 64.8u 65.8u 66.8u 67.8u 68.8u 69.8u 70.8u 73.3u 75.8u 78.3u 80.8u 83.3u 85.8u 88.3u 100.0u
let e = abs(v(vout) - 1.0) - 0.01
let bmost = 0
let late = 0
let unrecovered = 0
let i = 0
while i < 40
  let t0 = edges[i]
  let t1 = edges[i+1]
  let tend = t0 + 100n
  let w = (tt1 ge t0)*(tt1 lt t1)
  let x = ups*w
  let nb = mean(x)*length(x)
  if nb > bmost
    let bmost = nb
  end
  * first entry into the band after the edge's end
  let tlv = 0
  meas tran tlv when e=0 rise=1 from=$&t0 to=$&t1
  if tlv lt tend
    let tst = tend
  else
    let tst = tlv
  end
  meas tran est find e at=$&tst
  let tin = 1
  if est le 0
    let tin = tst
  else
    meas tran tin when e=0 fall=1 from=$&tst to=$&t1
  end
  if tin lt t1
    let w = (tt1 ge tin)*(tt1 lt t1)
    let x = ups*w
    let late = late + mean(x)*length(x)
  else
    let unrecovered = unrecovered + 1
  end
  let i = i + 1
end
let burst_boost_firings = bmost
let burst_late_firings = late
let burst_unrecovered_edges = unrecovered
echo "burst_peak_mv = $&burst_peak_mv"
echo "burst_dip_mv = $&burst_dip_mv"
echo "burst_gate_windup_mv = $&burst_gate_windup_mv"
echo "burst_boost_firings = $&burst_boost_firings"
echo "burst_late_firings = $&burst_late_firings"
echo "burst_unrecovered_edges = $&burst_unrecovered_edges"
end
.endc
.end
