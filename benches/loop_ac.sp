loop_ac: loop gain of kalm-rail broken in the sense line, Tian's two injections
* The break sits in VSNS, which alone feeds the error amplifier, the overshoot detector and the comparator,
* so the main loop and the detector's own path open together. T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2)).
* pm_deg is the smallest margin over every unity-gain crossing, each interpolated between AC points.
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
.param vdd=1.8 cload=100p iload=0
* supply through 0.5 Ohm; reference through 1 kOhm; 1 uA bias with 10 MOhm across
vsup vs 0 {vdd}
rsup vs VIN 0.5
vref vr 0 1.0
rref vr VREF 1k
ibias VIN IBIAS 1u
ribias VIN IBIAS 10meg
* logic levels: CAL_EN = 0, BOOST_EN = 1, TRIM = 10000
vlo lo 0 0
vhi hi 0 {vdd}
rcal lo CAL_EN 1k
rben hi BOOST_EN 1k
rt4 hi T4 1k
rt3 lo T3 1k
rt2 lo T2 1k
rt1 lo T1 1k
rt0 lo T0 1k
xdut VIN 0 VREF IBIAS VOUT VSNS COMP CAL_EN BOOST_EN T4 T3 T2 T1 T0 kalm_rail
cl VOUT 0 {cload}
iload VOUT 0 {iload}
* the break: VOUT -> probe -> VSNS (the probe is the bench's, outside the IP)
vinj VOUT VSNS dc 0 ac 0
iinj 0 VOUT dc 0 ac 0
.control
set num_threads=1
op
alter vinj acmag=1
alter iinj acmag=0
ac dec 50 10 100meg
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 10 100meg
let v1 = ac1.v(vout)
let i1 = ac1.i(vinj)
let v2 = ac2.v(vout)
let i2 = ac2.i(vinj)
let tl = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let mag = db(tl)
let ph = 180/pi*cph(tl)
let f = real(frequency)
let n = length(mag)
let k = 1
let pm_min = 1000
let f_pm = 0
let f_first = 0
let ncross = 0
let gm_min = 1000
let ngm = 0
while k < n
  let a = mag[k-1]
  let b = mag[k]
  if ((a >= 0) and (b < 0)) or ((a < 0) and (b >= 0))
*   the crossing lies between the two points: frequency and phase interpolated linearly in dB against
*   log f (taking the later point alone would read the frequency up to one step, 4.7 %, high)
    let fr = a/(a - b)
    let fx = exp(ln(f[k-1]) + fr*(ln(f[k]) - ln(f[k-1])))
    let p = ph[k-1] + fr*(ph[k] - ph[k-1])
    while p > 180
      let p = p - 360
    end
    while p le -180
      let p = p + 360
    end
    let pmk = 180 - abs(p)
    if ncross = 0
      let f_first = fx
    end
    let ncross = ncross + 1
    if pmk < pm_min
      let pm_min = pmk
      let f_pm = fx
    end
  end
  let pa = ph[k-1]
  let pb = ph[k]
  let ma = floor((pa + 180)/360)
  let mb = floor((pb + 180)/360)
  if ma ne mb
*   |T| where the phase crosses -180 degrees (mod 360), interpolated between the two points alike
    let pbd = 360*max(ma, mb) - 180
    let fg = (pbd - pa)/(pb - pa)
    let mx = a + fg*(b - a)
    if mx < 0
      let ngm = ngm + 1
      if -mx < gm_min
        let gm_min = -mx
      end
    end
  end
  let k = k + 1
end
let pm_deg = pm_min
let ugf_hz = f_pm
let crossings = ncross
let dc_gain_db = mag[0]
if ncross > 0
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
  let ugf_first_hz = f_first
  echo "ugf_first_hz = $&ugf_first_hz"
else
  echo "error: loop_ac found no unity-gain crossing"
end
echo "crossings = $&crossings"
echo "dc_gain_db = $&dc_gain_db"
if ngm > 0
  let gain_margin_db = gm_min
  echo "gain_margin_db = $&gain_margin_db"
end
.endc
.end
