* kalm_rail: the whole regulator. Hand-written; wires the nine leaf blocks and carries the estimated wire
* loads of the first cut (GATE 50 fF + 10 fF per pass unit, VOUT 100 fF, OUT1, TAP, COMP_N 10 fF): plain
* capacitors that stand for wiring, not designed parts; they go away for a block once it is drawn.
* Ports:
*   VIN VSS      the 1.62-1.98 V rail and ground
*   VREF IBIAS   the 1.000 V reference and the 1 uA bias current, from outside
*   VOUT         the regulated output (pass device source, bleed)
*   VSNS         the sense line: taken from VOUT at the load; it feeds the error amplifier, the overshoot
*                detector and the comparator (all feedback returns through it; the loop bench breaks it)
*   COMP         the comparator's decision, to the trim logic
*   CAL_EN BOOST_EN TRIM4..TRIM0   from the trim logic (into transistor inverters inside the blocks)
.subckt kalm_rail VIN VSS VREF IBIAS VOUT VSNS COMP CAL_EN BOOST_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbias VIN VSS IBIAS VOUT NB PB BIAS_OK bias
xpass VIN GATE VOUT VSS pass_array
xota VIN VSS VREF VSNS OUT1 NB OVH ea_ota
xcs VIN VSS OUT1 GATE NB PB BIAS_OK CCN VOUT OVH ea_cs
xdet VIN VSS VSNS GATE CCN PB os_detector
xbst VIN VSS GATE CCN COMP_N PB boost
xdiv VREF VSS TAP ref_divider
xcmp VIN VSS VSNS TAP CAL_EN BOOST_EN NB PB IA IB COMP COMP_N comparator
xdac VIN VSS NB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IA IB trim_dac
* estimated wire loads between blocks
* GATE keeps its 50 fF between blocks: the pass array's own wiring is in its extraction.
cwg GATE VSS 50f
cwo VOUT VSS 100f
cw1 OUT1 VSS 10f
cwt TAP VSS 10f
cwc COMP_N VSS 10f
.ends kalm_rail
