* boost: the undershoot path's gate charger. Hand-written.
* COMP_N low (the comparator fires and BOOST_EN is high) closes xmsw: xmlim, a PB mirror, sources I_b into
* GATE. In the same moment xmswr closes a replica branch, xmlr (the same PB mirror at 3/4 of xmlim's width),
* whose current an NMOS mirror (xmnd, xmnc) sinks from CCN (the Rz-Cc node of ea_cs). With CCN held, Cc hangs
* on GATE, so the gate node is C_gate + Cc and CCN must give up Cc / (Cc + C_gate) of I_b (0.78 with Cc = 8
* pF and C_gate near 2.2 pF, see ea_cs): Cc's charge then moves with the gate, OUT1 and the common-source
* stage's current stay where they were, and the lift is kept when the boost releases (the hand-over).
* The CCN sink is a copy of the PMOS that feeds the gate, not an NB mirror, so the ratio holds over corners;
* it is set at 3/4, below 0.78 (0.82 at no load, where the pass array's capacitance is least), because a
* CCN sink larger than that ratio pulls GATE down through Cc.
*   xmlim pfet_01v8 W=60 L=1 from PB: about 93 uA at tt (load_step ibpk); L = 1 for a small drain
*   node, whose charge at VIN dumps into GATE as the switch closes.
*   xmsw, xmswr pfet_01v8 W=20 / 15, L=0.5: switches, fully on at Vsg = VIN when fired; standard threshold,
*   not lvt, since a lvt switch leaked several uA onto GATE at ff, 105 C with Vsg = 0.
*   xmnd, xmnc nfet_01v8 W=10 L=0.5: 1:1 mirror; short L for a fast diode node (it starts from 0 V).
*   xrs: res_high_po_2p85 l=1 (about 260 Ohm at tt) in xmlim's source: a little degeneration, and the sense
*   resistor through which the benches read the boost current, V(VIN) - V(BS) over its resistance; xrsr
*   (l = 1.64, 4/3 of its resistance) degenerates the replica alike, so the 3/4 ratio holds.
.subckt boost VIN VSS GATE CCN COMP_N PB NB
xrs VIN BS VSS sky130_fd_pr__res_high_po_2p85 l=1
xmlim LS PB BS VIN sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmsw GATE COMP_N LS VIN sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrsr VIN BSR VSS sky130_fd_pr__res_high_po_2p85 l=1.64
xmlr LR PB BSR VIN sky130_fd_pr__pfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xmswr ND COMP_N LR VIN sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmnd ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnc CCN ND VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends boost
