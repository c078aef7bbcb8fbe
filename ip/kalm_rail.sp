* kalm_rail: the whole regulator
* VSNS is the sense line, tied to VOUT at the load: every feedback path returns through it, and the loop
* bench breaks it there.
.subckt kalm_rail VIN VSS VREF IBIAS VOUT VSNS COMP CAL_EN BOOST_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbias VIN VSS IBIAS VOUT NB PB BIAS_OK bias
xpass VIN GATE VOUT VSS pass_array
xota VIN VSS VREF VSNS OUT1 NB OVH ea_ota
xcs VIN VSS OUT1 GATE NB BIAS_OK CCN VOUT OVH ea_cs
xdet VIN VSS VSNS GATE CCN PB os_detector
xbst VIN VSS GATE CCN COMP_N PB boost
xdiv VREF VSS TAP ref_divider
xcmp VIN VSS VSNS TAP CAL_EN BOOST_EN NB PB IA IB COMP COMP_N comparator
xdac VIN VSS NB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IA IB trim_dac
xosc VIN VSS VSNS TAP NB PB BOOST_EN OS OS_N os_comparator
xcut VIN VSS GATE VOUT CCN NB PB OS OS_N cut
* estimated wiring between blocks (each drawn block carries its own in its extraction)
cwg GATE VSS 50f
cwo VOUT VSS 100f
cw1 OUT1 VSS 10f
cwt TAP VSS 10f
cwc COMP_N VSS 10f
cwos OS VSS 10f
cwon OS_N VSS 10f
.ends kalm_rail
