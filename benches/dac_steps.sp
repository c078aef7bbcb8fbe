dac_steps: trim DAC alone, steered current IB - IA at every code and its step linearity
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/trim_dac.sp
.param vdd=1.8 slot=4u

* supply and 1 uA into the bias block's unit diode
vsup vs 0 {vdd}
rsup vs VIN 0.5
ibias VIN NB 1u
xmbias NB NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IA and IB at the comparator's source level
via IA 0 0.3
vib IB 0 0.3

* count codes 0 to 31, one a slot
vt4 l4 0 pulse(0 {vdd} {16*slot} 1n 1n {16*slot-1n} {32*slot})
vt3 l3 0 pulse(0 {vdd} {8*slot} 1n 1n {8*slot-1n} {16*slot})
vt2 l2 0 pulse(0 {vdd} {4*slot} 1n 1n {4*slot-1n} {8*slot})
vt1 l1 0 pulse(0 {vdd} {2*slot} 1n 1n {2*slot-1n} {4*slot})
vt0 l0 0 pulse(0 {vdd} {slot} 1n 1n {slot-1n} {2*slot})
rt4 l4 T4 1k
rt3 l3 T3 1k
rt2 l2 T2 1k
rt1 l1 T1 1k
rt0 l0 T0 1k

* trim DAC
xdut VIN 0 NB T4 T3 T2 T1 T0 IA IB trim_dac

* Use Gear integration: with the trapezoidal rule the holding sources' currents ring by +-0.4 uA.
.options method=gear

.control
set num_threads=1
tran 20n 128u
let steered = vector(32)
let k = 0

* read each code at its slot's end
* The sinks draw current out of the holding sources, so ia - ib reads IB - IA.
while k < 32
  let tread = (k + 0.9)*4u
  meas tran ia find i(via) at=$&tread
  meas tran ib find i(vib) at=$&tread
  let steered[k] = ia - ib
  let k = k + 1
end

* worst step against the nominal one
let span = steered[31] - steered[0]
let nominal = span/31
let worst = 0
let k = 1
while k < 32
  let dev = abs((steered[k] - steered[k-1])/nominal - 1)
  if dev > worst
    let worst = dev
  end
  let k = k + 1
end

* print the figures
let step_na = nominal*1e9
let lsb_na = nominal*0.5e9
let span_na = span*1e9
echo "dnl_lsb = $&worst"
echo "step_na = $&step_na"
echo "lsb_na = $&lsb_na"
echo "span_na = $&span_na"
.endc
.end
