// trim_sar_cosim: trim_sar packed for the ngspice d_cosim code model.
// Simulation wrapper only, not synthesised.
//
// vlnggen maps the d_cosim instance's ports by Verilator's port order, which
// does not follow the declaration order when there are several scalar ports.
// One input vector and one output vector fix the order. The d_cosim shim maps
// the first bit of each XSPICE port list to the vector's MSB:
//   d_in  [COMP RST_N CLK]                                  = din[2:0]
//   d_out [CAL_DONE BOOST_EN CAL_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0] = dout[7:0]
// COMP_TOGGLED is left open: the analog benches count COMP edges themselves.

module trim_sar_cosim (
    input  logic [2:0] din,   // {COMP, RST_N, CLK}
    output logic [7:0] dout   // {CAL_DONE, BOOST_EN, CAL_EN, TRIM[4:0]}
);

  logic [4:0] trim;
  logic       cal_en, boost_en, cal_done;

  trim_sar u_sar (
      .CLK         (din[0]),
      .RST_N       (din[1]),
      .COMP        (din[2]),
      .TRIM        (trim),
      .CAL_EN      (cal_en),
      .BOOST_EN    (boost_en),
      .CAL_DONE    (cal_done),
      /* verilator lint_off PINCONNECTEMPTY */
      .COMP_TOGGLED()
      /* verilator lint_on PINCONNECTEMPTY */
  );

  assign dout = {cal_done, boost_en, cal_en, trim};

endmodule
