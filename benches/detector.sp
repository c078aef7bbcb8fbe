detector: the overshoot detector alone, its pull-down current against the output's rise
* Plain ngspice deck. bias (1 uA from a 10 MOhm-shunted source) and os_detector, with GATE held at {vg}
* (near the pass gate at 10 mA) and CCN at 1.0 V by sources, so that their currents are the detector's
* outputs. VOUT rises from 1.000 V by 25, 50, 100 and 150 mV, each in 100 ns (the load step's edge), holds
* 3 us, and returns in 10 us (too slowly to bias the diode node off for the next step).
* Figures: det_gate_idle_ua, det_ccn_idle_ua (currents into the detector at rest), det_gate_<N>mv_ua and
* det_ccn_<N>mv_ua (their peaks during and after each rise of N mV), det_q_gate_100mv_pc (the charge taken
* from GATE within the 100 ns of the 100 mV rise).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.sp
.include ../ip/os_detector.sp
.param vdd=1.8 vg=0.9
vsup vs 0 {vdd}
rsup vs VIN 0.5
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg
* 1.000 V, then the four rises at 5, 20, 35, 50 us, each back down over 10 us from 3 us after its start
vout VOUT 0 pwl(0 1.0 5u 1.0 5.1u 1.025 8u 1.025 18u 1.0 20u 1.0 20.1u 1.05 23u 1.05 33u 1.0
+ 35u 1.0 35.1u 1.1 38u 1.1 48u 1.0 50u 1.0 50.1u 1.15 53u 1.15 63u 1.0 65u 1.0)
vgate GATE 0 {vg}
vccn CCN 0 1.0
xbias VIN 0 IBIAS VOUT NB PB BIAS_OK bias
xdet VIN 0 VOUT GATE CCN PB os_detector
.control
set num_threads=1
save v(vout) i(vgate) i(vccn)
tran 1n 65u 0 5n
* ngspice counts a source's current positive from its + node through the source to its - node: the
* detector sinking current from GATE draws it out of vgate's + node (i(vgate) < 0); current that the
* detector sources into CCN flows into vccn's + node (i(vccn) > 0)
let ig = -i(vgate)
let ic = i(vccn)
meas tran gi avg ig from=4u to=5u
meas tran ci avg ic from=4u to=5u
meas tran g25 max ig from=5u to=8u
meas tran g50 max ig from=20u to=23u
meas tran g100 max ig from=35u to=38u
meas tran g150 max ig from=50u to=53u
meas tran c25 max ic from=5u to=8u
meas tran c50 max ic from=20u to=23u
meas tran c100 max ic from=35u to=38u
meas tran c150 max ic from=50u to=53u
meas tran q100 integ ig from=35u to=35.1u
let det_gate_idle_ua = gi*1e6
let det_ccn_idle_ua = ci*1e6
let det_gate_25mv_ua = g25*1e6
let det_gate_50mv_ua = g50*1e6
let det_gate_100mv_ua = g100*1e6
let det_gate_150mv_ua = g150*1e6
let det_ccn_25mv_ua = c25*1e6
let det_ccn_50mv_ua = c50*1e6
let det_ccn_100mv_ua = c100*1e6
let det_ccn_150mv_ua = c150*1e6
let det_q_gate_100mv_pc = q100*1e12
echo "det_gate_idle_ua = $&det_gate_idle_ua"
echo "det_ccn_idle_ua = $&det_ccn_idle_ua"
echo "det_gate_25mv_ua = $&det_gate_25mv_ua"
echo "det_gate_50mv_ua = $&det_gate_50mv_ua"
echo "det_gate_100mv_ua = $&det_gate_100mv_ua"
echo "det_gate_150mv_ua = $&det_gate_150mv_ua"
echo "det_ccn_25mv_ua = $&det_ccn_25mv_ua"
echo "det_ccn_50mv_ua = $&det_ccn_50mv_ua"
echo "det_ccn_100mv_ua = $&det_ccn_100mv_ua"
echo "det_ccn_150mv_ua = $&det_ccn_150mv_ua"
echo "det_q_gate_100mv_pc = $&det_q_gate_100mv_pc"
.endc
.end
