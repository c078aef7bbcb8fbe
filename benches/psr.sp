psr: kalm-rail supply rejection at 10 mA
* Plain ngspice deck. The whole regulator in the operating state (TRIM = 10000, CAL_EN = 0, BOOST_EN = 1 as
* logic levels), 10 mA load, {cload}; AC of 1 V on the supply (behind its 0.5 Ohm). The logic levels ride
* on VIN (their high level follows the supply) so the input inverters see no supply-to-input signal.
* Figures: psr_1k_db, psr_1m_db (row 4): -20 log10 |v(VOUT) / v(VIN source)|.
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
.param vdd=1.8 cload=100p
* supply through 0.5 Ohm; reference through 1 kOhm; 1 uA bias with 10 MOhm across
vsup vs 0 dc {vdd} ac 1
rsup vs VIN 0.5
vref vr 0 1.0
rref vr VREF 1k
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg
* logic levels: CAL_EN = 0, BOOST_EN = 1, TRIM = 10000
vlo lo 0 0
rhi vs hi 1
rcal lo CAL_EN 1k
rben hi BOOST_EN 1k
rt4 hi T4 1k
rt3 lo T3 1k
rt2 lo T2 1k
rt1 lo T1 1k
rt0 lo T0 1k
xdut VIN 0 VREF IBIAS VOUT VOUT COMP CAL_EN BOOST_EN T4 T3 T2 T1 T0 kalm_rail
cl VOUT 0 {cload}
iload VOUT 0 10m
.control
set num_threads=1
op
ac dec 20 100 100meg
let psr = -db(v(vout)/v(vs))
meas ac psr_1k_db find psr at=1k
meas ac psr_1m_db find psr at=1meg
echo "psr_1k_db = $&psr_1k_db"
echo "psr_1m_db = $&psr_1m_db"
.endc
.end
