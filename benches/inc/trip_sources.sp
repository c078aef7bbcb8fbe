* trip_sources: sources and trim logic of the trip benches

* timing of the two kinds of run
* held = 0 lets the logic calibrate, then VOUT steps to 0.985 V and ramps down at 1 mV/us. held = 1
* takes the logic's outputs off through 1 GOhm, holds CAL_EN = 0, BOOST_EN = 1 and hold4..hold0 through
* 10 Ohm, and ramps VOUT from 0.995 V at 1 mV/us.
.param rlog={held > 0 ? 1e9 : 10} rhold={held > 0 ? 10 : 1e9}
.param t1={held > 0 ? 2u : 42u} t2={held > 0 ? 3u : 44u} v2={held > 0 ? 0.995 : 0.985}
.param t3={held > 0 ? 53u : 74u} v3={held > 0 ? 0.945 : 0.955}

* supply, reference and bias
vsup vs 0 {vdd}
rsup vs VIN 0.5
vref vr 0 1.0
rref vr VREF 1k
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg

* clock and reset
vclk ck 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclk ck CLK 1k
vrst rs 0 pwl(0 0 2u 0 2.002u {vdd})
rrst rs RST_N 1k

* comparator input ramp
vo vo0 0 pwl(0 1.0 {t1} 1.0 {t2} {v2} {t3} {v3})
ro vo0 VOUT 100

* trim logic
xlogic VIN 0 CLK RST_N COMP CAL_DONE LBEN LCAL L4 L3 L2 L1 L0 trim_logic

* select logic or held levels
* These resistors sit on logic inputs, the gates of the blocks' input inverters, never between analog
* blocks.
rmc LCAL CAL_EN {rlog}
rmb LBEN BOOST_EN {rlog}
rm4 L4 T4 {rlog}
rm3 L3 T3 {rlog}
rm2 L2 T2 {rlog}
rm1 L1 T1 {rlog}
rm0 L0 T0 {rlog}
vhc hc 0 0
vhb hb 0 {vdd}
vh4 h4 0 {hold4}
vh3 h3 0 {hold3}
vh2 h2 0 {hold2}
vh1 h1 0 {hold1}
vh0 h0 0 {hold0}
rhc hc CAL_EN {rhold}
rhb hb BOOST_EN {rhold}
rh4 h4 T4 {rhold}
rh3 h3 T3 {rhold}
rh2 h2 T2 {rhold}
rh1 h1 T1 {rhold}
rh0 h0 T0 {rhold}
