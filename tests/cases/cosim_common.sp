* cosim_common: the part of the trim-logic co-simulation decks that they share.
* Included by cosim_seq.sp, cosim_stuck0.sp and cosim_stuck1.sp; each of those draws the
* comparator stand-in that sets node COMPIN, the input of the COMP inverter below.
*
* VIN ramps 0 to vdd in 2 us; RST_N is held low to 12 us and rises in 2 ns; CLK is 1 MHz,
* rising at 0.25 us + k us, 2 ns edges. Both come from PWL sources through 1 kOhm into
* 20 fF (a driver's output resistance into a cell input and its wire).
* The trim logic's outputs drive transistor gates only (the COMP stand-in's gates).
*
* Each including deck loads the kit's models itself (ngspice expands $PDK_ROOT in a .lib line
* of the top deck only, not in an included file).
*
* The .control section measures and prints one line that starts with "COSIM_RESULT"
* and holds key=value pairs; the test reads only that line. A failed measurement leaves
* its value at the sentinel -1, and the deck then prints "COSIM_ERROR ..." and quits with
* exit code 3; a logic that is not running (CAL_EN low during reset: d_cosim could not load
* the library) gives "COSIM_ERROR ..." and exit code 2.

.include ../../benches/inc/trim_logic.sp
.param vdd=1.8
.temp 27

vvin vin 0 pwl(0 0 2u {vdd})

vclk clk_s 0 pwl(0 0 0.249u 0 0.251u {vdd} 0.749u {vdd} 0.751u 0 1u 0) r=0
rclk clk_s clk 1k
cclk clk 0 20f

vrst rst_s 0 pwl(0 0 12u 0 12.002u {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 20f

xlogic vin 0 clk rst_n comp cal_done boost_en cal_en trim4 trim3 trim2 trim1 trim0 trim_logic

* COMP inverter: minimum nfet, pfet twice as wide so that it trips near mid-supply
xcin comp compin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcip comp compin vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* COMP pin: cell input and wire
ccomp comp 0 20f

.control
set num_threads=1
tran 10n 56u

* every value starts at the sentinel -1; a measurement that fails leaves it there
let vin_v = -1
let calen_rst = -1
let boost_rst = -1
let done_rst = -1
let r4 = -1
let r3 = -1
let r2 = -1
let r1 = -1
let r0 = -1
let t_rel = -1
let t_clk1 = -1
let t_clk2 = -1
let t_calen = -1
let t_boost = -1
let t_done = -1
let f4 = -1
let f3 = -1
let f2 = -1
let f1 = -1
let f0 = -1

* supply and the logic-level threshold, from the bench itself
meas tran vin_v find v(vin) at=11u
let vh = 0.5 * vin_v

* reset state, 1 us before reset release
meas tran calen_rst find v(cal_en) at=11u
meas tran boost_rst find v(boost_en) at=11u
meas tran done_rst find v(cal_done) at=11u
meas tran r4 find v(trim4) at=11u
meas tran r3 find v(trim3) at=11u
meas tran r2 find v(trim2) at=11u
meas tran r1 find v(trim1) at=11u
meas tran r0 find v(trim0) at=11u

if calen_rst < vh
  echo "COSIM_ERROR trim logic not running: CAL_EN is low during reset (d_cosim library not loaded?)"
  quit 2
end

* sequence
meas tran t_rel when v(rst_n)=vh rise=1
meas tran t_clk1 when v(clk)=vh rise=13
meas tran t_clk2 when v(clk)=vh rise=14
meas tran t_calen when v(cal_en)=vh fall=1
meas tran t_boost when v(boost_en)=vh rise=1
meas tran t_done when v(cal_done)=vh rise=1

* final code, 6 us after the end of the sequence
meas tran f4 find v(trim4) at=55u
meas tran f3 find v(trim3) at=55u
meas tran f2 find v(trim2) at=55u
meas tran f1 find v(trim1) at=55u
meas tran f0 find v(trim0) at=55u

let missing = 0
if vin_v < 0 | calen_rst < 0 | boost_rst < 0 | done_rst < 0
  let missing = 1
end
if r4 < 0 | r3 < 0 | r2 < 0 | r1 < 0 | r0 < 0
  let missing = 1
end
if t_rel < 0 | t_clk1 < 0 | t_clk2 < 0 | t_calen < 0 | t_boost < 0 | t_done < 0
  let missing = 1
end
if f4 < 0 | f3 < 0 | f2 < 0 | f1 < 0 | f0 < 0
  let missing = 1
end
if missing > 0
  echo "COSIM_ERROR a measurement failed (sequence incomplete or missing edge)"
  quit 3
end

let code_rst = 16*(r4 gt vh) + 8*(r3 gt vh) + 4*(r2 gt vh) + 2*(r1 gt vh) + (r0 gt vh)
let code = 16*(f4 gt vh) + 8*(f3 gt vh) + 4*(f2 gt vh) + 2*(f1 gt vh) + (f0 gt vh)
let calen_rst_b = calen_rst gt vh
let boost_rst_b = boost_rst gt vh
let done_rst_b = done_rst gt vh

* COMP edges between reset release and the fall of CAL_EN (the search window),
* and edges of any TRIM bit after the fall of CAL_EN (the code must hold)
let n = length(time)
let comp_hi = v(comp) gt vh
let in_search = (time gt t_rel) * (time lt t_calen)
let comp_edges = mean(abs(comp_hi[1,n-1] - comp_hi[0,n-2]) * in_search[1,n-1]) * (n - 1)
let after = time gt (t_calen + 0.1u)
let tr_hi = (v(trim4) gt vh) + 2*(v(trim3) gt vh) + 4*(v(trim2) gt vh) + 8*(v(trim1) gt vh) + 16*(v(trim0) gt vh)
let trim_moves = mean((abs(tr_hi[1,n-1] - tr_hi[0,n-2]) gt 0) * after[1,n-1]) * (n - 1)

echo "COSIM_RESULT vin=$&vin_v code_rst=$&code_rst calen_rst=$&calen_rst_b boost_rst=$&boost_rst_b done_rst=$&done_rst_b t_rel=$&t_rel t_clk13=$&t_clk1 t_clk14=$&t_clk2 t_calen=$&t_calen t_boost=$&t_boost t_done=$&t_done code=$&code comp_edges=$&comp_edges trim_moves=$&trim_moves"
quit 0
.endc
