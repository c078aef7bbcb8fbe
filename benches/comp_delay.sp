comp_delay: undershoot comparator, threshold crossing to COMP_N on a fast VOUT edge, and its rest current
* Plain ngspice deck. Comparator with bias, divider and trim DAC; logic levels held as the bridges give
* them: CAL_EN = 0, BOOST_EN = 1, TRIM = 10000. VIN {vdd} through 0.5 Ohm; VREF 1.000 V through 1 kOhm;
* IBIAS 1 uA with 10 MOhm across; VOUT from a source through 100 Ohm (the bias block's bleed on it).
* COMP_N's load: 30 fF (a boost PMOS switch gate and wire).
* Figures:
*   iq_comp_ua    the comparator's supply current at rest, VOUT = 1.000 V (trim DAC's current included:
*                 it is drawn through the comparator's input pair)
*   trip_slow_mv  VOUT where COMP_N falls on a DC sweep (the slow-ramp limit); tap_mv for reference
*   delay_4_ns, delay_8_ns   VOUT falls from 1.000 V at 4 and 8 mV/ns (the output's fall on a 10 mA,
*                 100 ns load edge into 100 pF): time from VOUT crossing trip_slow to COMP_N falling
*                 through VIN/2; delay_ns is the larger
*   release_4_ns, release_8_ns   VOUT turns at 940 mV and rises at the same rate: time from VOUT
*                 crossing trip_slow upward to COMP_N rising through VIN/2 (the boost's turn-off)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.sp
.include ../ip/ref_divider.sp
.include ../ip/comparator.sp
.include ../ip/trim_dac.sp
.param vdd=1.8 rate=4e6
.param tf={100n + 0.06/rate} tr={100n + 0.06/rate + 20n} te={100n + 0.12/rate + 20n}
vsup vs 0 {vdd}
rsup vs VIN 0.5
vref vr 0 1.0
rref vr VREF 1k
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg
* VOUT: 1.000 V, then down to 0.940 V at {rate}, 20 ns there, back up at {rate}
vo vo0 0 pwl(0 1.0 100n 1.0 {tf} 0.94 {tr} 0.94 {te} 1.0)
ro vo0 VOUT 100
* logic levels as the bridges give them
vcal CAL_EN 0 0
vben BOOST_EN 0 {vdd}
vt4 T4 0 {vdd}
vt3 T3 0 0
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
xbias VIN 0 IBIAS VOUT NB PB BIAS_OK bias
xdiv VREF 0 TAP ref_divider
* the comparator's supply through an ammeter
vic VIN VINC 0
xcmp VINC 0 VOUT TAP CAL_EN BOOST_EN NB PB IA IB COMP COMP_N comparator
xdac VIN 0 NB T4 T3 T2 T1 T0 IA IB trim_dac
ccn COMP_N 0 30f
.control
set num_threads=1
* ---- rest current and the slow trip point
op
let iq_comp_ua = i(vic)*1e6
let tap_mv = v(tap)*1000
let half = 0.5*v(vin)
set halfv = "$&half"
set iqv = "$&iq_comp_ua"
set tapv = "$&tap_mv"
dc vo 1.01 0.94 -0.0001
meas dc vslow find v(vout) when v(comp_n)=$halfv fall=1
let trip_slow_mv = vslow*1000
set vsl = "$&vslow"
set tsv = "$&trip_slow_mv"
* ---- 4 mV/ns
alterparam rate=4e6
reset
tran 10p 200n
meas tran tx when v(vout)=$vsl fall=1
meas tran tf when v(comp_n)=$halfv fall=1
meas tran ty when v(vout)=$vsl rise=1
meas tran tg when v(comp_n)=$halfv rise=1
let d4 = (tf - tx)*1e9
let r4 = (tg - ty)*1e9
set d4v = "$&d4"
set r4v = "$&r4"
* ---- 8 mV/ns
alterparam rate=8e6
reset
tran 10p 200n
meas tran tx when v(vout)=$vsl fall=1
meas tran tf when v(comp_n)=$halfv fall=1
meas tran ty when v(vout)=$vsl rise=1
meas tran tg when v(comp_n)=$halfv rise=1
let d8 = (tf - tx)*1e9
let r8 = (tg - ty)*1e9
let dmax = d8
if $d4v gt d8
  let dmax = $d4v
end
echo "iq_comp_ua = $iqv"
echo "tap_mv = $tapv"
echo "trip_slow_mv = $tsv"
echo "delay_4_ns = $d4v"
echo "delay_8_ns = $&d8"
echo "delay_ns = $&dmax"
echo "release_4_ns = $r4v"
echo "release_8_ns = $&r8"
let rmax = r8
if $r4v gt r8
  let rmax = $r4v
end
echo "release_ns = $&rmax"
.endc
.end
