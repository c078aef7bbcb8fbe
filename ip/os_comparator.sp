* Overshoot comparator
.subckt os_comparator VIN VSS VSNS TAP NB PB ARM OS OS_N

* divider: 1 unit above DIV, 13 below, V_OS = TAP x 14/13, 1.0 MOhm from VSNS
xrt VSNS DIV VSS sky130_fd_pr__res_high_po_0p35 l=72
xrb1 DIV D1 VSS sky130_fd_pr__res_high_po_0p35 l=72
xrb2 D1 D2 VSS sky130_fd_pr__res_high_po_0p35 l=72
xrb3 D2 D3 VSS sky130_fd_pr__res_high_po_0p35 l=72
xrb4 D3 D4 VSS sky130_fd_pr__res_high_po_0p35 l=72
xrb5 D4 D5 VSS sky130_fd_pr__res_high_po_0p35 l=72
xrb6 D5 D6 VSS sky130_fd_pr__res_high_po_0p35 l=72
xrb7 D6 D7 VSS sky130_fd_pr__res_high_po_0p35 l=72
xrb8 D7 D8 VSS sky130_fd_pr__res_high_po_0p35 l=72
xrb9 D8 D9 VSS sky130_fd_pr__res_high_po_0p35 l=72
xrb10 D9 D10 VSS sky130_fd_pr__res_high_po_0p35 l=72
xrb11 D10 D11 VSS sky130_fd_pr__res_high_po_0p35 l=72
xrb12 D11 D12 VSS sky130_fd_pr__res_high_po_0p35 l=72
xrb13 D12 VSS VSS sky130_fd_pr__res_high_po_0p35 l=72

* compensation: C_top = 13 x (C_bottom + the pair's gate + DIV's wiring), edges reach DIV undelayed
* The extraction adds 37 fF from DIV to VSNS on the top side and 16 fF to ground on the bottom side.
xct DIV VSNS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb DIV VSS sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 42 fF, with 16 fF of wiring and the gate

* tail
xmt T NB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 2.25 NB units, 2.8 uA of the 3 uA

* tail boost while OS is high, so X climbs back fast on release
* It moves the release point a little with the stage's finite gain, which is the hysteresis: 1.3 mV at
* ss_cold to 3.6 mV at ff_hot (1.9 to 4.2 mV extracted). An OS-switched sink on Z glitched OS at ff_hot.
xmtb T OS TB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtc TB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 NB unit

* pair
xm1 X DIV T VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 um2, less drain on X than 4 / 1.5
xm2 D TAP T VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mirror
xm5 D D VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on X; L = 1 took 12 ns
xm6 X D VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage: a copy of xm6 against 1.5 NB units, so it trips where X crosses D
* The sink is half a unit above the copy's share of the tail: xm7 sees more drain voltage than xm6, and at
* ff_hot its DIBL tripped it 5 mV early.
xm7 Z X VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tail's length

* OS_N = NAND(Z, ARM), minimum gates on Z
xmna OS_N Z NA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb NA ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa OS_N Z VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb OS_N ARM VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OS
xmon OS OS_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 10 um of NMOS gate and 20 fF
xmop OS OS_N VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends os_comparator
