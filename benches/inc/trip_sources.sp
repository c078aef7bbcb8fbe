* trip_sources: the sources, trim logic and logic-input mux shared by benches/trip.sp and
* benches/trip_reuse.sp. Hand-written. Included after the blocks and benches/inc/trim_logic.sp; the deck
* sets vdd and held, and hold4..hold0, the trim code held on the DAC in the runs with held = 1.
* VIN {vdd} through 0.5 Ohm; VREF 1.000 V through 1 kOhm; IBIAS 1 uA with 10 MOhm across; CLK 1 MHz and
* RST_N (released at 2 us) with 2 ns edges into the logic's bridges; VOUT from a source through 100 Ohm.
* held = 0: the logic drives CAL_EN, BOOST_EN and TRIM (through 10 Ohm; the hold sources through 1 GOhm),
*   VOUT 1.000 V, then 0.985 V at 42-44 us and down to 0.955 V at 74 us.
* held = 1: the logic's outputs are taken off (1 GOhm) and CAL_EN = 0, BOOST_EN = 1 and hold4..hold0
*   are held on the blocks (through 10 Ohm); VOUT 1.000 V, then 0.995 V at 2-3 us and down to 0.945 V at
*   53 us (1 mV/us).
* The mux resistors sit on logic inputs (gates of the blocks' input inverters), never between analog blocks.
.param rlog={held > 0 ? 1e9 : 10} rhold={held > 0 ? 10 : 1e9}
.param t1={held > 0 ? 2u : 42u} t2={held > 0 ? 3u : 44u} v2={held > 0 ? 0.995 : 0.985}
.param t3={held > 0 ? 53u : 74u} v3={held > 0 ? 0.945 : 0.955}
vsup vs 0 {vdd}
rsup vs VIN 0.5
vref vr 0 1.0
rref vr VREF 1k
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg
vclk ck 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclk ck CLK 1k
vrst rs 0 pwl(0 0 2u 0 2.002u {vdd})
rrst rs RST_N 1k
vo vo0 0 pwl(0 1.0 {t1} 1.0 {t2} {v2} {t3} {v3})
ro vo0 VOUT 100
xlogic VIN 0 CLK RST_N COMP CAL_DONE LBEN LCAL L4 L3 L2 L1 L0 trim_logic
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
