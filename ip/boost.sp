* boost: the undershoot path's gate charger. Hand-written.
* COMP_N low (the comparator fires and BOOST_EN is high) closes xmsw: xmlim, a PB mirror, sources I_b into
* GATE. In the same moment FIRE (COMP_N inverted here) closes xmnsw: xmnl, an NB mirror, sinks I_c from CCN
* (the Rz-Cc node of ea_cs). With CCN held, Cc hangs on GATE, so the gate node is C_gate + Cc and I_c is
* Cc / (Cc + C_gate) of I_b: Cc's charge moves with the gate and OUT1, with the common-source stage's
* current, stays where it was; the lift is kept when the boost releases (the hand-over).
*   xmlim pfet_01v8 W=40 L=1 from PB: about 80 uA at tt (see doc/design-notes.md for the sweep); L = 1 for a
*   small drain node (its charge at VIN dumps into GATE as the switch closes).
*   xmsw pfet_01v8 W=20 L=0.5: a switch, fully on at Vsg = VIN when fired; standard threshold, not lvt,
*   since a lvt switch leaked several uA onto GATE at ff, 105 C with Vsg = 0 (held the no-load gate up).
*   xmnl nfet_01v8 W=40 L=1 from NB, xmnsw nfet_01v8 W=10 L=0.15 switch.
.subckt boost VIN VSS GATE CCN COMP_N PB NB
xmlim LS PB VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmsw GATE COMP_N LS VIN sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmfn FIRE COMP_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfp FIRE COMP_N VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnsw CCN FIRE NS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnl NS NB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends boost
