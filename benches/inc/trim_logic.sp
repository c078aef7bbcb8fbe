* trim_logic: the trim search in d_cosim

* model card, written by mk/cosim.mk beside the library
* d_cosim opens its library by the path written in the card and expands no variable in it, so the card
* holds the absolute path and is included relative to this file. ngspice tries a relative include from
* the working directory first: a run folder whose ../../build/cosim holds another clone's card takes that.
.include ../../build/cosim/trim_sar_cosim.mod

.subckt trim_logic VIN VSS CLK RST_N COMP CAL_DONE BOOST_EN CAL_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
* VIN only names the supply domain: the Verilator model draws no current

* inputs to logic states, 0.4 and 0.6 of vdd
* Between the thresholds the bridge reports unknown, which the shim ignores, so a slow input sees
* hysteresis.
aclk  [%vd(CLK VSS)]   [clk_d]  trim_logic_in
arst  [%vd(RST_N VSS)] [rst_d]  trim_logic_in
acomp [%vd(COMP VSS)]  [comp_d] trim_logic_in
.model trim_logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}

* search, rtl/trim_sar.sv
* The first bit of each list is the MSB of the wrapper's vector, {COMP, RST_N, CLK} in and
* {CAL_DONE, BOOST_EN, CAL_EN, TRIM[4:0]} out. A library that fails to load only warns and leaves every output low, so each bench checks that CAL_EN
* is high in reset.
acos [comp_d rst_d clk_d] [done_d boost_d calen_d t4_d t3_d t2_d t1_d t0_d] trim_sar_cosim

* outputs to 0 and vdd, 1 ns edges
* The high level is the bench's vdd, not VIN, so it sits above VIN while the supply ramps. Drive only
* the gates of the blocks' input inverters with these outputs.
aout [done_d boost_d calen_d t4_d t3_d t2_d t1_d t0_d]
+    [CAL_DONE BOOST_EN CAL_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0] trim_logic_out
.model trim_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+    t_rise=1n t_fall=1n
.ends trim_logic
