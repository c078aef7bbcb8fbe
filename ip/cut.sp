* Cut and output sink
.subckt cut VIN VSS GATE VOUT CCN NB PB OS OS_N

* gate sink while OS, three NB units, 3.4-3.8 uA
* A bang-bang cut stays clear of the boost when I x t_release is well under (C_gate + Cc) x 50 mV: 3.6 uA
* over the drawn comparator's 15 ns is 0.05 pC against 0.45 pC. Ten units made the boost and the cut
* fire each other at 500 pF.
xmsg GATE OS SG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcg SG NB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three units, L of the unit

* CCN source, 2.1-2.4 uA, so that Cc's charge moves with the gate
* Without it the stage took the cut back through Rz and the two chattered. It is 0.6-0.7 of the gate sink,
* not the 0.9 of its sizing: the PB copy gives 0.84 uA a unit at CCN, the NB sink 1.2 uA a unit.
xmsc CCN OS_N SC VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L = 0.5: at 0.15 its leak at 105 C set the output 0.9 mV low
xmcc SC PB VIN VIN sky130_fd_pr__pfet_01v8 w=10.8 l=4 ad=3.13 as=3.13 pd=22.38 ps=22.38 $ 2.7 PB units

* output sink while OS, 150-180 uA, off at rest
* The follower only sources: with the gate cut the output falls on the 25 uA bleed alone.
xmso VOUT OS SO VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmco SO NB VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ short L multiplies the unit

* estimated wiring, until the block is drawn
cw_sg SG VSS 3f
cw_sc SC VSS 3f
cw_so SO VSS 5f
.ends cut
