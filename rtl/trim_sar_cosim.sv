// Trim logic for d_cosim

// vlnggen maps the d_cosim ports by Verilator's port order, which does not follow the declaration order
// with several scalar ports, so one input and one output vector fix it. The shim puts the first bit of each
// XSPICE port list on the vector's MSB. Simulation wrapper only, not synthesised.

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
