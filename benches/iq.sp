iq: kalm-rail quiescent current at no load, in the operating state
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

* regulator at no load
xdut VIN 0 VREF IBIAS VOUT VOUT COMP CAL_EN BOOST_EN T4 T3 T2 T1 T0 kalm_rail
cl VOUT 0 {cload}

* comparator copy on its own supply, for its share
* vsc feeds the comparator alone, vsb its bias, divider and trim DAC copies. INP is on this regulator's
* VOUT, as in the operating state.
vsc vsc 0 {vdd}
rsc vsc VINC 0.5
vsb vsb 0 {vdd}
rsb vsb VINB 0.5
ibias2 VINB IB2 1u
ribias2 VINB IB2 10meg
xb2 VINB 0 IB2 BL2 NB2 PB2 OK2 bias
vbl2 BL2 0 1.0
vref2 vr2 0 1.0
rref2 vr2 VREF2 1k
xdv2 VREF2 0 TAP2 ref_divider
xc2 VINC 0 VOUT TAP2 CAL_EN BOOST_EN NB2 PB2 IA2 IB2B COMP2 COMPN2 comparator
xd2 VINB 0 NB2 T4 T3 T2 T1 T0 IA2 IB2B trim_dac
cc2 COMPN2 0 30f

* overshoot comparator copy on its own supply, its divider on a 1.000 V source, for its share
* The cut and its output sink are switched off at rest and draw only leakage.
vso vso 0 {vdd}
rso vso VINO 0.5
vsn2 SNS2 0 1.0
xo2 VINO 0 SNS2 TAP2 NB2 PB2 BOOST_EN OS2 OSN2 os_comparator

.control
set num_threads=1
* Take the current from a transient, not from op: a failed operating point would leave the comparator's
* latches metastable.
tran 10n 20u

* average over 10 to 20 us
* The bias source and its 10 MOhm hang on VIN, so I(IBIAS) is already in I(VIN).
let isup = -i(vsup) - i(vref)
meas tran iavg avg isup from=10u to=20u
meas tran icavg avg i(vsc) from=10u to=20u
meas tran ioavg avg i(vso) from=10u to=20u
meas tran idavg avg i(vsn2) from=10u to=20u
let iq_ua = iavg*1e6
let comp_share_ua = -icavg*1e6
let os_share_ua = -(ioavg + idavg)*1e6
echo "iq_ua = $&iq_ua"
echo "comp_share_ua = $&comp_share_ua"
echo "os_share_ua = $&os_share_ua"
.endc
.end
