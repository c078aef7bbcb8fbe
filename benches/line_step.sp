line_step: supply steps across the input range at 10 mA, after calibration
* Calibration ends near 38 us; VIN rises from vlow to vhigh at 50 us and falls back at 70 us, each in tedge.
* Every deviation is taken against the output's mean over the 0.5 us before its edge.
* With dip = 1 the supply stays at vdd and dips instead: down to 1.2 V from 50 us in 1 us, 5 us low, back in
* 1 us. The output is then taken against 1.000 V, and the boost's firings are counted after its first entry
* into 1.000 V +-1 % once the supply is back.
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
.param vdd=1.8 cload=100p iload=10m
.param vlow=1.62 vhigh=1.98 tedge=1u dip=0
.param vstart={dip > 0 ? vdd : vlow} vend={dip > 0 ? vdd : vhigh} depth={dip > 0 ? vdd - 1.2 : 0}

* supply steps, reference, bias, clock and reset
* The supply spans the input range whatever the corner's vdd; the clock and the logic levels keep vdd.
vsup vs vd pwl(0 {vstart} 50u {vstart} {50u+tedge} {vend} 70u {vend} {70u+tedge} {vstart})
vdip vd 0 pwl(0 0 50u 0 51u {-depth} 56u {-depth} 57u 0)
vflag df 0 {dip}
vtedge tf 0 {tedge}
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
iload VOUT 0 {iload}

* a copy of the boost's sense resistor, read at this corner
xrcal rc 0 0 sky130_fd_pr__res_high_po_2p85 l=1
ircal 0 rc 100u
.control
set num_threads=1
save v(vout) v(vin) v(cal_en) v(cal_done) v(xdut.gate) v(xdut.xbst.sg) v(rc) v(df) v(tf)
tran 5n 90u 0 5n

* check the logic is alive and done before the first edge
meas tran calen_rst find v(cal_en) at=0.9u
meas tran vin_ss find v(vin) at=0.9u
let half = 0.5*vin_ss
if calen_rst < half
  echo "error: the trim logic is not running (CAL_EN low in reset): no d_cosim library?"
  quit 2
end
meas tran tcal when v(cal_done)=half rise=1
if tcal gt 49u
  echo "error: calibration not done before the first supply edge"
  quit 2
end

* settled output at each supply
meas tran v0u avg v(vout) from=49.5u to=50u
meas tran v0d avg v(vout) from=69.5u to=70u
meas tran vinu avg v(vin) from=49.5u to=50u
meas tran vind avg v(vin) from=69.5u to=70u

* deviations: rise on the rising edge, droop on the falling edge
meas tran vmaxu max v(vout) from=50u to=70u
meas tran vminu min v(vout) from=50u to=70u
meas tran vmaxd max v(vout) from=70u to=90u
meas tran vmind min v(vout) from=70u to=90u
let line_up_mv = 1000*(vmaxu - v0u)
let line_dn_mv = 1000*(v0d - vmind)
let line_peak_mv = 1000*max(max(vmaxu - v0u, v0u - vminu), max(vmaxd - v0d, v0d - vmind))
let line_edge_peak_mv = 1000*max(max(vmaxu, vmaxd) - 1.0, 1.0 - min(vminu, vmind))
let line_reg_mv_v = 0
if abs(vind - vinu) > 0.1
  let line_reg_mv_v = 1000*(v0d - v0u)/(vind - vinu)
end
let vout_low_mv = 1000*v0u
let vout_high_mv = 1000*v0d

* boost charge and firings on each edge, conduction above 1 % of the run's peak and 1 uA
let rsense = v(rc)/100u
let ib = (v(xdut.xbst.sg) - v(xdut.gate))/rsense
meas tran qb integ ib from=50u to=90u
let boost_charge_pc = qb*1e12
meas tran ibpk max ib from=40u to=90u
let thr = 0.01*ibpk
if thr < 1u
  let thr = 1u
end
let on = ib gt thr
let n = length(on)
let tt1 = time[1,n-1]
let ups = (on[1,n-1] - on[0,n-2]) gt 0.5
let upw = ups*(tt1 ge 50u)*(tt1 lt 70u)
let dnw = ups*(tt1 ge 70u)*(tt1 lt 90u)
let boost_firings_up = mean(upw)*length(upw)
let boost_firings_dn = mean(dnw)*length(dnw)

* first entry into 1.000 V +-1 % after each supply edge has ended, and the boost's firings from there
let e = abs(v(vout) - 1.0) - 0.01
meas tran dflag find v(df) at=1u
meas tran tedge_s find v(tf) at=1u
let tend_up = 50u + tedge_s
let tend_dn = 70u + tedge_s
set tupv = "$&tend_up"
set tdnv = "$&tend_dn"
meas tran eup find e at=$tupv
meas tran edn find e at=$tdnv
let tinu = 0
if eup le 0
  let tinu = tend_up
else
  meas tran tinu when e=0 fall=1 from=$tupv to=70u
end
let tind = 0
if edn le 0
  let tind = tend_dn
else
  meas tran tind when e=0 fall=1 from=$tdnv to=90u
end
let line_entered = (tinu gt 0)*(tind gt 0)
let xu = ups*(tt1 ge tinu)*(tt1 lt 70u)
let xd = ups*(tt1 ge tind)*(tt1 lt 90u)
let line_late_firings = mean(xu)*length(xu) + mean(xd)*length(xd)
let line_entry_up_us = (tinu - tend_up)*1e6
let line_entry_dn_us = (tind - tend_dn)*1e6

* the supply steps' figures, in step mode
if dflag < 0.5
  echo "vout_low_mv = $&vout_low_mv"
  echo "vout_high_mv = $&vout_high_mv"
  echo "line_up_mv = $&line_up_mv"
  echo "line_dn_mv = $&line_dn_mv"
  echo "line_peak_mv = $&line_peak_mv"
  echo "line_edge_peak_mv = $&line_edge_peak_mv"
  echo "line_reg_mv_v = $&line_reg_mv_v"
  echo "boost_charge_pc = $&boost_charge_pc"
  echo "boost_firings_up = $&boost_firings_up"
  echo "boost_firings_dn = $&boost_firings_dn"
  if line_entered gt 0
    echo "line_entry_up_us = $&line_entry_up_us"
    echo "line_entry_dn_us = $&line_entry_dn_us"
    echo "line_late_firings = $&line_late_firings"
  else
    echo "note: the output did not come back into 1.000 V +-1% after a supply edge: no line_late_firings"
  end
end

* supply dip: the output against 1.000 V, and the boost's firings after its first entry into the band
if dflag > 0.5
  meas tran dmax max v(vout) from=50u to=90u
  meas tran dmin min v(vout) from=50u to=90u
  let dip_peak_mv = 1000*max(dmax - 1.0, 1.0 - dmin)
  let tin = 0
  meas tran est find e at=57u
  if est le 0
    let tin = 57u
  else
    meas tran tin when e=0 fall=1 from=57u
  end
  if tin gt 0
    let x = ups*(tt1 ge tin)*(tt1 lt 90u)
    let dip_late_firings = mean(x)*length(x)
    let dip_entry_us = (tin - 57u)*1e6
    echo "dip_entry_us = $&dip_entry_us"
    echo "dip_late_firings = $&dip_late_firings"
  else
    echo "note: the output did not come back into 1.000 V +-1% after the dip: no dip_late_firings"
  end
  echo "dip_peak_mv = $&dip_peak_mv"
end
.endc
.end
