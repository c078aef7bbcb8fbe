* cosim_seq: the trim logic in d_cosim against a comparator stand-in whose answer follows TRIM.
* Made-up comparator: the trip point is too high (COMP = 1) when TRIM > 10110, so the search
* must end on 10110 (decisions 0 1 0 0 1 for bits 4 to 0) and COMP changes during it.
* The stand-in is one static CMOS gate, X = NOT(T4 AND (T3 OR (T2 AND T1 AND T0))), then an RC
* of 200 ns for the comparator's resolving time, then the common deck's COMP inverter:
* COMP = NOT X. A logic that decided on COMP sampled before the bit under test settled
* would end on another code.

.control
* runs before the common deck's .control, which sets it again before its transient
set num_threads=1
.endc

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cosim_common.sp

* pull-down: T4 in series with (T3 parallel with the stack T2-T1-T0); minimum nfets,
* speed is of no concern here (the RC below is slower)
xn4 x trim4 n1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3 n1 trim3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 n1 trim2 n2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 n2 trim1 n3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn0 n3 trim0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-up, the dual: T4 parallel with (T3 in series with (T2 | T1 | T0 in parallel));
* pfets twice the nfet width for similar drive
xp4 x trim4 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp3 x trim3 p1 vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 p1 trim2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1 p1 trim1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp0 p1 trim0 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* comparator resolving time: 200 kOhm into 1 pF, 200 ns; COMP settles well within the
* one clock period the logic allows between setting a bit and sampling COMP
rdly x compin 200k
cdly compin 0 1p

.end
