comp_trigger: undershoot comparator alone, threshold crossing to COMP_N falling into the boost's gates
* Plain ngspice deck. The comparator is the only block: NB from a 1 uA NMOS diode, PB from a PMOS diode
* fed by an NB unit, IA and IB each sunk by NB-mirrored stacks of the trim DAC's code-16 value (16 LSB),
* TAP from 0.970 V through 61 kOhm (the divider's source resistance), VOUT from a source through 100 Ohm.
* CAL_EN = 0 and BOOST_EN = 1 as logic levels. COMP_N drives the boost switch and its replica (pfet_01v8
* W=20 L=0.5 and W=15 L=0.5, source and drain on VIN) and 10 fF.
* Figures: trip_mv (VOUT where COMP_N falls on a slow DC sweep), delay_4_ns and delay_8_ns (VOUT falls from
* 1.000 V at 4 and 8 mV/ns; VOUT crossing trip_mv to COMP_N falling through VIN/2), delay_ns the larger,
* release_4_ns and release_8_ns (VOUT turns at 940 mV and rises at the same rate; crossing to COMP_N rising).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/comparator.sp
.param vdd=1.8 rate=4e6
.param tf={100n + 0.06/rate} tr={100n + 0.06/rate + 20n} te={100n + 0.12/rate + 20n}
vsup vs 0 {vdd}
rsup vs VIN 0.5

* bias: 1 uA into an NMOS diode, 10 MOhm across the source; PB from an NB unit
ibias VIN NB 1u
ribias VIN NB 10meg
xnb NB NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbn PB NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IA: 4 parallel stacks of 5 NB units, the trim DAC's 16 LSB
xsa00 IA NB Sa0_1 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa01 Sa0_1 NB Sa0_2 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa02 Sa0_2 NB Sa0_3 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa03 Sa0_3 NB Sa0_4 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa04 Sa0_4 NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa10 IA NB Sa1_1 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa11 Sa1_1 NB Sa1_2 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa12 Sa1_2 NB Sa1_3 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa13 Sa1_3 NB Sa1_4 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa14 Sa1_4 NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa20 IA NB Sa2_1 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa21 Sa2_1 NB Sa2_2 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa22 Sa2_2 NB Sa2_3 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa23 Sa2_3 NB Sa2_4 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa24 Sa2_4 NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa30 IA NB Sa3_1 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa31 Sa3_1 NB Sa3_2 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa32 Sa3_2 NB Sa3_3 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa33 Sa3_3 NB Sa3_4 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa34 Sa3_4 NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IB: 4 parallel stacks of 5 NB units, the trim DAC's 16 LSB
xsb00 IB NB Sb0_1 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb01 Sb0_1 NB Sb0_2 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb02 Sb0_2 NB Sb0_3 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb03 Sb0_3 NB Sb0_4 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb04 Sb0_4 NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb10 IB NB Sb1_1 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb11 Sb1_1 NB Sb1_2 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb12 Sb1_2 NB Sb1_3 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb13 Sb1_3 NB Sb1_4 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb14 Sb1_4 NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb20 IB NB Sb2_1 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb21 Sb2_1 NB Sb2_2 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb22 Sb2_2 NB Sb2_3 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb23 Sb2_3 NB Sb2_4 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb24 Sb2_4 NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb30 IB NB Sb3_1 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb31 Sb3_1 NB Sb3_2 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb32 Sb3_2 NB Sb3_3 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb33 Sb3_3 NB Sb3_4 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb34 Sb3_4 NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold: 0.970 V through the divider's source resistance
vtap tp 0 0.97
rtap tp TAP 61k

* VOUT: 1.000 V, then down to 0.940 V at {rate}, 20 ns there, back up at {rate}
vo vo0 0 pwl(0 1.0 100n 1.0 {tf} 0.94 {tr} 0.94 {te} 1.0)
ro vo0 VOUT 100

* logic levels
vcal CAL_EN 0 0
vben BOOST_EN 0 {vdd}

xcmp VIN 0 VOUT TAP CAL_EN BOOST_EN NB PB IA IB COMP COMP_N comparator

* COMP_N's load: the boost switch, its replica, and wire
xsw VIN COMP_N VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswr VIN COMP_N VIN VIN sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
ccn COMP_N 0 10f

.control
set num_threads=1
save v(vout) v(vin) v(comp_n)

* slow trip point
op
let half = 0.5*v(vin)
set halfv = "$&half"
dc vo 1.01 0.94 -0.0001
meas dc vslow find v(vout) when v(comp_n)=$halfv fall=1
let trip_mv = vslow*1000
set vsl = "$&vslow"
set tripv = "$&trip_mv"

* fall and rise at 4 mV/ns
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

* fall and rise at 8 mV/ns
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

echo "trip_mv = $tripv"
echo "delay_4_ns = $d4v"
echo "delay_8_ns = $&d8"
echo "delay_ns = $&dmax"
echo "release_4_ns = $r4v"
echo "release_8_ns = $&r8"
.endc
.end
