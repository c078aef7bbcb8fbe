* boost: charge-bounded gate charger of the undershoot path
.subckt boost VIN VSS GATE CCN COMP_N PB

* gate feed: a bucket of charge behind a PB-mirrored limiter
* 15 pF bucket behind about 4 kOhm (refilled in about 60 ns): one firing lifts the gate at least to its 10 mA
* level, past it at 500 pF, and the bucket's fall bounds it; 10 pF fell short at ff, 1.62 V and fired again
xrs VIN BS VSS sky130_fd_pr__res_high_po_0p35 l=2
xcbk BS VSS sky130_fd_pr__cap_mim_m3_1 w=85.3 l=85.3
* limiter from PB while the bucket is full, W = 200: with the CCN share at 0.9 the gate moves at
* I (1 - 0.9) / C_gate, so the current is doubled to keep row 2's undershoot; L = 1 keeps LS small
xmlim LS PB BS VIN sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
* switch, standard threshold: a low-threshold switch leaked uA onto GATE at ff, 105 C
xmsw SG COMP_N LS VIN sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* sense resistor, about 260 Ohm at tt: the benches read the boost current as V(SG) - V(GATE) over it
xrsg SG GATE VSS sky130_fd_pr__res_high_po_2p85 l=1

* hand-over replica at 3/4 of the feed: bucket, limiter and switch all scaled
xrsr VIN BSR VSS sky130_fd_pr__res_high_po_0p35 l=2.67
xcbkr BSR VSS sky130_fd_pr__cap_mim_m3_1 w=73.9 l=73.9
xmlr LR PB BSR VIN sky130_fd_pr__pfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
xmswr ND COMP_N LR VIN sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* PB held against the switches' kick, about 1 pF: drawn without it the limiter's PB dipped 76 mV at
* a firing (5 fF from COMP_N) and the peak current rose from 90 to 120 uA
xcpb PB VIN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* CCN sink, x1.2 mirror of the replica: 0.9 of the feed, Cc / (Cc + C_gate) with the output following
* the gate, so CCN stays at OUT1 and the lift holds; at 0.75 CCN rose with the gate, fell back through Rz
* after each firing and dragged the gate down, and the boost fired again after the output had recovered
xmnd ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnc CCN ND VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends boost
