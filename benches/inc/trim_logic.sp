* trim_logic: the trim SAR (rtl/trim_sar.sv) as a Verilator model in ngspice's d_cosim,
* for the analog benches. Build it first: make -f mk/cosim.mk cosim (or make cosim).
*
* Path of the shared library (found on ngspice-45 by test, ROOT=/work/main ngspice -b deck):
* - d_cosim passes simulation="..." to dlopen() as written. A relative path works only
*   when ngspice runs in the directory it is relative to.
* - ngspice does not expand variables in a .model string: simulation="$ROOT/build/..."
*   makes d_cosim try to open the literal "$ROOT/build/..." (then NGSPICELIBDIR/$ROOT/...).
* - A failed load is not a fatal error. d_cosim prints "d_cosim failed to load
*   simulation binary", its outputs stay low and the transient runs to the end, so
*   every bench checks that CAL_EN is high during reset (it is low if the logic is dead).
* - ngspice does expand an environment variable at the start of an .include or .lib path,
*   as in ".include $ROOT/benches/inc/trim_logic.sp" (not one in the middle of a path).
*   A relative .include path is tried first from the working directory, then from the
*   directory of the file that holds the .include.
* So mk/cosim.mk writes the model card next to the library, build/cosim/trim_sar_cosim.mod,
* with the .so's absolute path in it, and this file includes the card by a path relative
* to itself. That resolves from any working directory, with or without $ROOT; the one
* trap is the working-directory-first lookup: a run from a directory whose ../../build/cosim
* holds another clone's card would take that clone's library. A bench that runs away from
* the project includes this file as $ROOT/benches/inc/trim_logic.sp, with ROOT in the
* environment (or written in by the sign-off tool). Before the build the card is missing,
* and ngspice stops with "Could not find include file" and exit code 1.
*
* Port order of the d_cosim instance: the first bit of each list is the MSB of the
* wrapper's vector (rtl/trim_sar_cosim.sv): din = {COMP, RST_N, CLK} and
* dout = {CAL_DONE, BOOST_EN, CAL_EN, TRIM[4:0]}.
*
* Inputs: adc_bridge on each pin against VSS, 0.4 vdd and 0.6 vdd. Between the two the
* bridge gives "unknown", which the Verilator shim ignores, so the logic keeps the last
* level: a slow input sees 0.6 vdd rising and 0.4 vdd falling, like a gate with hysteresis.
* The bridges draw no current, so whatever drives the pins sets the edges.
* Outputs: dac_bridge, 0 / vdd with 1 ns edges, vdd/2 while unknown, against node 0 (the
* benches tie VSS to 0). The levels are from the parameter vdd, not from VIN, so while VIN
* ramps from 0 at power-up an output that is high sits above VIN. That is harmless only
* because these outputs drive the gates of transistor inverters inside the analog blocks,
* never a block input (a source, a drain, a well, a switch) directly; keep it that way.
* vdd is the bench's global .param (1.62-1.98 V); there is no default here, a bench
* without it stops on the undefined parameter.
*
* Timing: the logic has no delays and is stepped by input events only (d_cosim calls
* Verilator after each input change: CLK edges, the asynchronous RST_N and COMP), so no
* clock of its own is needed. Outputs follow the triggering event after the d_cosim
* delay of 1 ns (set in the card) and the bridge's 1 ns edge. At t = 0 the logic sees
* RST_N low and takes its reset state (Verilator runs with --x-initial-edge, see the
* makefile fragment), so CAL_EN is high from the start.

.include ../../build/cosim/trim_sar_cosim.mod

.subckt trim_logic VIN VSS CLK RST_N COMP CAL_DONE BOOST_EN CAL_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
* VIN only names the logic's supply domain: the Verilator model draws no current from it
* inputs: VIN-domain CMOS levels to logic states, thresholds 0.4 / 0.6 of vdd
aclk  [%vd(CLK VSS)]   [clk_d]  trim_logic_in
arst  [%vd(RST_N VSS)] [rst_d]  trim_logic_in
acomp [%vd(COMP VSS)]  [comp_d] trim_logic_in
.model trim_logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
* the search itself: rtl/trim_sar.sv in rtl/trim_sar_cosim.sv
acos [comp_d rst_d clk_d] [done_d boost_d calen_d t4_d t3_d t2_d t1_d t0_d] trim_sar_cosim
* outputs: logic states to 0 / vdd, 1 ns edges, for inverter gates only
aout [done_d boost_d calen_d t4_d t3_d t2_d t1_d t0_d]
+    [CAL_DONE BOOST_EN CAL_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0] trim_logic_out
.model trim_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+    t_rise=1n t_fall=1n
.ends trim_logic
