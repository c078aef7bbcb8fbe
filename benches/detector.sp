detector: the overshoot detector alone, its pull-down current against the output's rise
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.sp
.include ../ip/os_detector.sp
.param vdd=1.8 vg=0.9

* supply and bias
vsup vs 0 {vdd}
rsup vs VIN 0.5
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg

* rises of 25, 50, 100 and 150 mV in 100 ns
* Each holds 3 us and returns over 10 us, too slowly to bias the diode node off for the next rise.
vout VOUT 0 pwl(0 1.0 5u 1.0 5.1u 1.025 8u 1.025 18u 1.0 20u 1.0 20.1u 1.05 23u 1.05 33u 1.0
+ 35u 1.0 35.1u 1.1 38u 1.1 48u 1.0 50u 1.0 50.1u 1.15 53u 1.15 63u 1.0 65u 1.0)

* gate near its 10 mA level, CCN at 1.0 V
vgate GATE 0 {vg}
vccn CCN 0 1.0

* bias and detector
xbias VIN 0 IBIAS VOUT NB PB BIAS_OK bias
xdet VIN 0 VOUT GATE CCN PB os_detector

.control
set num_threads=1
save v(vout) i(vgate) i(vccn)
tran 1n 65u 0 5n

* currents sunk from GATE and sourced into CCN
* ngspice counts a source's current from its + node through it, so the sink from GATE reads negative.
let ig = -i(vgate)
let ic = i(vccn)

* rest, then the peak of each rise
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

* charge from GATE within the 100 mV edge
meas tran q100 integ ig from=35u to=35.1u

* print the figures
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
