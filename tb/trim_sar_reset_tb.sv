// Trim logic reset test

`timescale 1ns / 1ps

module trim_sar_reset_tb;

  localparam real HALF_NS = 500.0;

  logic CLK;
  logic RST_N;
  logic COMP;

  // Nets, not variables, so that an undriven output reads z
  wire [4:0] TRIM;
  wire       CAL_EN;
  wire       BOOST_EN;
  wire       CAL_DONE;
  wire       COMP_TOGGLED;
  wire [8:0] outputs = {TRIM, CAL_EN, BOOST_EN, CAL_DONE, COMP_TOGGLED};

  logic [8:0] unknown_seen;
  int         samples;

  trim_sar dut (
      .CLK         (CLK),
      .RST_N       (RST_N),
      .COMP        (COMP),
      .TRIM        (TRIM),
      .CAL_EN      (CAL_EN),
      .BOOST_EN    (BOOST_EN),
      .CAL_DONE    (CAL_DONE),
      .COMP_TOGGLED(COMP_TOGGLED)
  );

  function automatic string output_name(input int i);
    case (i)
      0:       return "COMP_TOGGLED";
      1:       return "CAL_DONE";
      2:       return "BOOST_EN";
      3:       return "CAL_EN";
      default: return $sformatf("TRIM[%0d]", i - 4);
    endcase
  endfunction

  // Record each output bit that reads x or z
  task automatic sample(input string when);
    samples++;
    for (int i = 0; i < 9; i++)
      if ($isunknown(outputs[i]) && !unknown_seen[i]) begin
        unknown_seen[i] = 1'b1;
        $display("error: %s reads %b %s", output_name(i), outputs[i], when);
      end
  endtask

  task automatic clock_cycles(input int count, input string when);
    repeat (count) begin
      #(HALF_NS) CLK = 1'b1;
      #1 sample(when);
      #(HALF_NS - 1.0) CLK = 1'b0;
      #1 sample(when);
    end
  endtask

  initial begin
    unknown_seen = '0;
    samples      = 0;

    // Power up with every input unknown, then assert reset with CLK idle
    CLK   = 1'bx;
    RST_N = 1'bx;
    COMP  = 1'bx;
    #100 CLK = 1'b0;
    #100 RST_N = 1'b0;
    #1 sample("just after reset is asserted, CLK idle");
    #5000 sample("with reset held and CLK idle for 5 us");

    // Clock the held reset with COMP unknown
    clock_cycles(8, "with reset held, CLK running, COMP unknown");

    // Hold reset through an unknown CLK
    CLK = 1'bx;
    #1000 sample("with reset held, CLK unknown");
    CLK = 1'b0;

    // Release reset and run a whole search with COMP toggling
    #250 RST_N = 1'b1;
    COMP = 1'b0;
    repeat (12) begin
      clock_cycles(4, "during the first search");
      COMP = ~COMP;
    end

    // Assert reset after the search, release it with CLK idle, then search again
    #250 RST_N = 1'b0;
    #1 sample("just after reset is asserted after a search");
    clock_cycles(4, "with reset held after a search");
    #250 RST_N = 1'b1;
    #10000 sample("after reset release with CLK idle for 10 us");
    clock_cycles(25, "during the second search");

    // Assert reset in mid-search with COMP unknown
    #250 RST_N = 1'b0;
    COMP = 1'bx;
    #1 sample("just after reset is asserted in mid-search");
    clock_cycles(8, "with reset held after a mid-search assertion, COMP unknown");

    // Release reset and run a third search to its end
    #250 RST_N = 1'b1;
    COMP = 1'b1;
    clock_cycles(24, "during the third search");
    COMP = 1'b0;
    clock_cycles(24, "at the end of the third search");

    $display("reset test: %0d samples of 9 outputs", samples);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish(0);
  end

endmodule
