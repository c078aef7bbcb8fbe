psr: kalm-rail supply rejection at 10 mA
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

* supply with 1 V of AC, reference and bias
vsup vs 0 dc {vdd} ac 1
rsup vs VIN 0.5
vref vr 0 1.0
rref vr VREF 1k
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg

* hold CAL_EN = 0, BOOST_EN = 1, TRIM = 10000
* The high level is taken from the supply source, so the blocks' input inverters see no ripple between
* their input and their supply.
vlo lo 0 0
rhi vs hi 1
rcal lo CAL_EN 1k
rben hi BOOST_EN 1k
rt4 hi T4 1k
rt3 lo T3 1k
rt2 lo T2 1k
rt1 lo T1 1k
rt0 lo T0 1k

* regulator at 10 mA
xdut VIN 0 VREF IBIAS VOUT VOUT COMP CAL_EN BOOST_EN T4 T3 T2 T1 T0 kalm_rail
cl VOUT 0 {cload}
iload VOUT 0 10m

.control
set num_threads=1
op
ac dec 20 100 100meg

* output against the supply source
let psr = -db(v(vout)/v(vs))
meas ac psr_1k_db find psr at=1k
meas ac psr_1m_db find psr at=1meg
echo "psr_1k_db = $&psr_1k_db"
echo "psr_1m_db = $&psr_1m_db"
.endc
.end
