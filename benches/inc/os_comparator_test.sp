* os_comparator_test: sources and loads of the overshoot comparator benches

.param tr={200n + (vtop - 1.0)/rate} tf={200n + 2*(vtop - 1.0)/rate}
vsup vs 0 {vdd}
rsup vs VSUP 0.5
vcell VSUP VIN 0

* bias: 1 uA into an NMOS diode, PB from an NB unit into a PMOS diode
ibias VSUP NB 1u
ribias VSUP NB 10meg
xnb NB NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbn PB NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb PB PB VSUP VSUP sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAP: 0.970 V through the divider's source resistance, held by the undershoot comparator's 0.82 pF
vtap tp 0 0.97
rtap tp TAP 61k
ctap TAP 0 0.82p

* VSNS: 1.000 V, up at {rate} to {vtop}, straight back down at the same rate
vsn sn0 0 pwl(0 1.0 200n 1.0 {tr} {vtop} {tf} 1.0)
rsn sn0 sn1 100
vsense sn1 VSNS 0

varm ARM 0 {vdd}

xdut VIN 0 VSNS TAP NB PB ARM OS OS_N os_comparator

* loads: the cut's and the sink's NMOS gates on OS, a PMOS gate on OS_N
xlos 0 OS 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
clos OS 0 20f
xlon VSUP OS_N VSUP VSUP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
clon OS_N 0 10f
