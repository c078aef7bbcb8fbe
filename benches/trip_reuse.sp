trip_reuse: a trim code found cold, used hot without a reset, and the reverse (review case for row 7)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.sp
.include ../ip/ref_divider.sp
.include ../ip/comparator.sp
.include ../ip/trim_dac.sp
.include $ROOT/benches/inc/trim_logic.sp
.param vdd=1.8 held=0

* code held in the measuring runs, set by alter vh4..vh0
.param hold4=0 hold3=0 hold2=0 hold1=0 hold0=0
.include $ROOT/benches/inc/trip_sources.sp

* bias, divider, comparator and trim DAC
xbias VIN 0 IBIAS VOUT NB PB BIAS_OK bias
xdiv VREF 0 TAP ref_divider
xcmp VIN 0 VOUT TAP CAL_EN BOOST_EN NB PB IA IB COMP COMP_N comparator
xdac VIN 0 NB T4 T3 T2 T1 T0 IA IB trim_dac

* boost switch gates and wire on COMP_N
ccn COMP_N 0 30f

.control
set num_threads=1
save v(vout) v(vin) v(comp) v(comp_n) v(cal_en) v(t4) v(t3) v(t2) v(t1) v(t0) v(nb)
* Carry values from run to run in shell variables: each tran opens a new plot.

* ---- run 1: calibrate at -40 C
option temp=-40
tran 20n 41u 0 50n

* check the logic is alive
* A d_cosim library that fails to load only warns and leaves CAL_EN low in reset.
meas tran calen_rst find v(cal_en) at=1.5u
meas tran vin_ss find v(vin) at=1.5u
let half = 0.5*vin_ss
if calen_rst lt half
  echo "error: the trim logic is not running (CAL_EN low in reset): no d_cosim library?"
  quit 2
end
set halfv = "$&half"

* keep the bias gate and the cold code
meas tran nbc find v(nb) at=40u
let nb_cold_mv = nbc*1000
set nbcm = "$&nb_cold_mv"
meas tran c4 find v(t4) at=40.5u
meas tran c3 find v(t3) at=40.5u
meas tran c2 find v(t2) at=40.5u
meas tran c1 find v(t1) at=40.5u
meas tran c0 find v(t0) at=40.5u
let code_cold = 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
set codec = "$&code_cold"
let h4 = (c4 gt half)*2*half
let h3 = (c3 gt half)*2*half
let h2 = (c2 gt half)*2*half
let h1 = (c1 gt half)*2*half
let h0 = (c0 gt half)*2*half
set h4c = "$&h4"
set h3c = "$&h3"
set h2c = "$&h2"
set h1c = "$&h1"
set h0c = "$&h0"

* ---- run 3: calibrate at 105 C
* Reset before setting the temperature: reset restores the deck's own.
reset
option temp=105
tran 20n 41u 0 50n

* keep the bias gate and the hot code
meas tran nbh find v(nb) at=40u
let nb_hot_mv = nbh*1000
set nbhm = "$&nb_hot_mv"
meas tran d4 find v(t4) at=40.5u
meas tran d3 find v(t3) at=40.5u
meas tran d2 find v(t2) at=40.5u
meas tran d1 find v(t1) at=40.5u
meas tran d0 find v(t0) at=40.5u
let code_hot = 16*(d4 gt $halfv) + 8*(d3 gt $halfv) + 4*(d2 gt $halfv) + 2*(d1 gt $halfv) + (d0 gt $halfv)
set codeh = "$&code_hot"
let h4 = (d4 gt $halfv)*2*$halfv
let h3 = (d3 gt $halfv)*2*$halfv
let h2 = (d2 gt $halfv)*2*$halfv
let h1 = (d1 gt $halfv)*2*$halfv
let h0 = (d0 gt $halfv)*2*$halfv
set h4h = "$&h4"
set h3h = "$&h3"
set h2h = "$&h2"
set h1h = "$&h1"
set h0h = "$&h0"

* ---- run 2: 105 C, the cold code held
alterparam held=1
reset
option temp=105
alter vh4 dc=$h4c
alter vh3 dc=$h3c
alter vh2 dc=$h2c
alter vh1 dc=$h1c
alter vh0 dc=$h0c
tran 20n 54u 0 50n
meas tran ta when v(comp_n)=$halfv fall=1 from=3u
meas tran va find v(vout) at=ta
let trip_cold_code_hot_mv = va*1000
set r2 = "$&trip_cold_code_hot_mv"

* ---- 105 C, the hot code, beside run 2
alter vh4 dc=$h4h
alter vh3 dc=$h3h
alter vh2 dc=$h2h
alter vh1 dc=$h1h
alter vh0 dc=$h0h
tran 20n 54u 0 50n
meas tran tb when v(comp_n)=$halfv fall=1 from=3u
meas tran vb find v(vout) at=tb
let trip_hot_mv = vb*1000
set r2r = "$&trip_hot_mv"

* ---- run 4: -40 C, the hot code held
option temp=-40
tran 20n 54u 0 50n
meas tran tc when v(comp_n)=$halfv fall=1 from=3u
meas tran vc find v(vout) at=tc
let trip_hot_code_cold_mv = vc*1000
set r4 = "$&trip_hot_code_cold_mv"

* ---- -40 C, the cold code, beside run 4
alter vh4 dc=$h4c
alter vh3 dc=$h3c
alter vh2 dc=$h2c
alter vh1 dc=$h1c
alter vh0 dc=$h0c
tran 20n 54u 0 50n
meas tran td when v(comp_n)=$halfv fall=1 from=3u
meas tran vd find v(vout) at=td
let trip_cold_mv = vd*1000

* print the figures
echo "code_cold = $codec"
echo "code_hot = $codeh"
echo "trip_cold_code_hot_mv = $r2"
echo "trip_hot_mv = $r2r"
echo "trip_hot_code_cold_mv = $r4"
echo "trip_cold_mv = $&trip_cold_mv"
echo "nb_cold_mv = $nbcm"
echo "nb_hot_mv = $nbhm"
.endc
.end
