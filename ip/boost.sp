* boost: charge-bounded gate charger of the undershoot path
.subckt boost VIN VSS GATE CCN COMP_N PB

* gate feed: a bucket of charge behind a PB-mirrored limiter
* Rb = res_high_po_0p35 l=1 (about 2 kOhm at tt) refills the 20 pF bucket in about 40 ns; a firing
* draws the bucket down until the limiter's Vsg collapses, so one firing delivers a bounded charge however
* long the comparator holds COMP_N low (without the bucket the gate over-lifted by 40-50 mV)
xrs VIN BS VSS sky130_fd_pr__res_high_po_0p35 l=1
xcbk BS VSS sky130_fd_pr__cap_mim_m3_1 w=98.5 l=98.5
* limiter from PB while the bucket is full; L = 1 keeps the drain node small, whose charge still
* leads each firing (sense-resistor peaks of 250-375 uA in load_step)
xmlim LS PB BS VIN sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
* switch, standard threshold: a low-threshold switch leaked uA onto GATE at ff, 105 C
xmsw SG COMP_N LS VIN sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* sense resistor, about 260 Ohm at tt: the benches read the boost current as V(SG) - V(GATE) over it
xrsg SG GATE VSS sky130_fd_pr__res_high_po_2p85 l=1

* hand-over replica at 3/4 of the feed: bucket, limiter and switch all scaled
xrsr VIN BSR VSS sky130_fd_pr__res_high_po_0p35 l=1.33
xcbkr BSR VSS sky130_fd_pr__cap_mim_m3_1 w=85.3 l=85.3
xmlr LR PB BSR VIN sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xmswr ND COMP_N LR VIN sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* PB held against the switches' kick, about 1 pF: drawn without it the limiter's PB dipped 76 mV at
* a firing (5 fF from COMP_N) and the peak current rose from 90 to 120 uA
xcpb PB VIN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* CCN sink, 1:1 mirror of the replica; 3/4 sits under Cc / (Cc + C_gate), which would pull GATE down
xmnd ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnc CCN ND VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends boost
