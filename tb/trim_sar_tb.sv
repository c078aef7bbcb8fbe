// Trim search bench

`timescale 1ns / 1ps

module trim_sar_tb;

  // comparator model
  localparam real TAP_MV    = 970.0;
  localparam real STEP_MV   = 1.41;
  localparam real NOISE_MV  = 0.35;     // peak of uniform input noise, a quarter step
  localparam real GUARD_MV  = 0.01;     // rounding guard
  localparam real SETTLE_NS = 300.0;
  localparam real UPDATE_NS = 40.0;
  localparam real SWING_MV  = 40.0;     // far beyond the trim range

  // clock; sequence in CLK edges after reset release
  localparam real HALF_NS        = 500.0;
  localparam real STOP_NS        = 40000.0;
  localparam int  FIRST_SET_EDGE = 17;
  localparam int  CAL_END_EDGE   = 36;
  localparam int  DONE_EDGE      = 38;
  localparam int  LAST_EDGE      = 46;

  logic       CLK;
  logic       RST_N;
  logic       COMP;
  logic [4:0] TRIM;
  logic       CAL_EN;
  logic       BOOST_EN;
  logic       CAL_DONE;
  logic       COMP_TOGGLED;
  logic [8:0] outputs;

  logic        clock_run;
  logic        chatter;
  real         offset_mv;
  realtime     settled_at;
  int unsigned noise_state;

  real search_offset;
  int  search_errors;
  int  errors_printed;
  int  checks;
  int  failures;
  int  ideal_hits[32];
  int  checks_before;
  int  failures_before;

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

  // Gather the outputs in one vector: Icarus 13's $isunknown misreads some concatenations.
  assign outputs = {TRIM, CAL_EN, BOOST_EN, CAL_DONE, COMP_TOGGLED};

  // 1 MHz clock, stoppable
  initial
    forever begin
      #(HALF_NS);
      if (clock_run) CLK = ~CLK;
    end

  // Draw noise from an LCG rather than $urandom, so that both simulators see one sequence
  function automatic real noise_mv();
    noise_state = noise_state * 32'd1664525 + 32'd1013904223;
    return (real'(noise_state >> 8) / 16777216.0 - 0.5) * 2.0 * NOISE_MV;
  endfunction

  function automatic real trip_mv(input logic [4:0] code);
    return TAP_MV + offset_mv + (real'(code) - 16.0) * STEP_MV;
  endfunction

  // Restart settling on every code change. The wait sits in a loop because Verilator 5.046
  // left settled_at at 0 when this was an always @(TRIM).
  initial
    forever begin
      @(TRIM);
      settled_at = $realtime + SETTLE_NS;
    end

  // Comparator, holding its decision while it settles. Its updates sit 13 ns off the 40 ns
  // grid so that none meets a CLK edge, where each simulator would order the sample its own way.
  initial begin
    #13;
    forever begin
      if (chatter) COMP = ~COMP;
      else if ($realtime >= settled_at) COMP = (TAP_MV + noise_mv() < trip_mv(TRIM));
      #(UPDATE_NS);
    end
  end

  // Count a failed check
  function automatic void fail(input string message);
    search_errors++;
    if (errors_printed < 40)
      $display("error: %s (offset %0.2f mV, at %0.3f us)", message, search_offset,
               $realtime / 1000.0);
    errors_printed++;
  endfunction

  function automatic void expect_reset_state(input string when);
    if (TRIM !== 5'b10000 || CAL_EN !== 1'b1 || BOOST_EN !== 1'b0 || CAL_DONE !== 1'b0
        || COMP_TOGGLED !== 1'b0)
      fail($sformatf("%s: TRIM %b CAL_EN %b BOOST_EN %b CAL_DONE %b COMP_TOGGLED %b, not the reset state",
                     when, TRIM, CAL_EN, BOOST_EN, CAL_DONE, COMP_TOGGLED));
  endfunction

  function automatic int ideal_code(input real offset);
    real code;
    code = $floor(16.0 - offset / STEP_MV + 0.5);
    if (code < 0.0) return 0;
    if (code > 31.0) return 31;
    return $rtoi(code);
  endfunction

  // Reset over three edges
  task automatic reset_pulse(input logic stop_clock);
    RST_N = 1'b0;
    #1;
    expect_reset_state("reset asserted");
    repeat (3) @(posedge CLK);
    #1;
    expect_reset_state("reset held");

    if (stop_clock) clock_run = 1'b0;
    #249;
    RST_N = 1'b1;
  endtask

  // Stop CLK with COMP chattering
  task automatic hold_clock(input logic stop_low);
    logic [8:0] held;

    if (stop_low) begin
      @(negedge CLK);
      #1;
    end
    clock_run = 1'b0;
    held = outputs;
    chatter = 1'b1;

    repeat ($rtoi(STOP_NS / 1000.0)) begin
      #1000;
      if (outputs !== held)
        fail($sformatf("outputs moved with CLK stopped %s", stop_low ? "low" : "high"));
      if (CAL_DONE !== 1'b0 || BOOST_EN !== 1'b0)
        fail("CAL_DONE or BOOST_EN high with CLK stopped before the end of the search");
    end

    // Restart once COMP has settled
    chatter = 1'b0;
    #100;
    clock_run = 1'b1;
  endtask

  // One search, with a reset in mid-search or a CLK stop. A stop_edge of 0 stops CLK before
  // the first edge; the search after a mid-search reset runs at offset_after.
  task automatic run_search(input real offset, input int reset_edge, input real offset_after,
                            input int stop_edge, input logic stop_low);
    logic [4:0] expected;
    logic [4:0] final_code;
    logic [2:0] bit_index;
    int         phase;
    int         ideal;
    real        margin;

    search_offset = offset;
    search_errors = 0;
    offset_mv     = offset;
    reset_pulse(stop_edge == 0);

    if (reset_edge > 0) begin
      repeat (reset_edge) @(posedge CLK);
      #300;
      search_offset = offset_after;
      offset_mv     = offset_after;
      reset_pulse(1'b0);
    end

    if (stop_edge == 0) begin
      hold_clock(1'b0);
      expect_reset_state("CLK absent after reset release");
    end

    expected = 5'b10000;
    for (int k = 1; k <= LAST_EDGE; k++) begin
      @(posedge CLK);
      #1;

      // Expected code. Within the noise of the threshold either decision is right.
      if (k >= FIRST_SET_EDGE && k <= CAL_END_EDGE) begin
        bit_index = 3'(4 - (k - FIRST_SET_EDGE) / 4);
        phase     = (k - FIRST_SET_EDGE) % 4;
        if (phase == 0) expected[bit_index] = 1'b1;
        if (phase == 3) begin
          margin = search_offset + (real'(expected) - 16.0) * STEP_MV;
          if (margin > NOISE_MV + GUARD_MV) expected[bit_index] = 1'b0;
          else if (margin >= -(NOISE_MV + GUARD_MV)) expected[bit_index] = TRIM[bit_index];
        end
      end

      if ($isunknown(outputs))
        fail($sformatf("unknown output after edge %0d", k));
      // Report a wrong code once, then follow the logic's own
      if (TRIM !== expected) begin
        fail($sformatf("TRIM %b after edge %0d, expected %b", TRIM, k, expected));
        expected = TRIM;
      end

      // Check the hand-over order
      if (CAL_EN !== (k < CAL_END_EDGE))
        fail($sformatf("CAL_EN %b after edge %0d", CAL_EN, k));
      if (BOOST_EN !== (k >= DONE_EDGE))
        fail($sformatf("BOOST_EN %b after edge %0d", BOOST_EN, k));
      if (CAL_DONE !== (k >= DONE_EDGE))
        fail($sformatf("CAL_DONE %b after edge %0d", CAL_DONE, k));
      if (CAL_EN === 1'b1 && (BOOST_EN !== 1'b0 || CAL_DONE !== 1'b0))
        fail($sformatf("BOOST_EN or CAL_DONE high while CAL_EN is high, edge %0d", k));

      // Swing COMP once the code is final
      if (k == CAL_END_EDGE) offset_mv = COMP ? -SWING_MV : SWING_MV;

      if (k == stop_edge) hold_clock(stop_low);
    end

    // Check against the nearest code
    final_code = TRIM;
    ideal      = ideal_code(search_offset);
    if (int'(final_code) > ideal + 1 || int'(final_code) < ideal - 1)
      fail($sformatf("final code %0d, ideal %0d", final_code, ideal));
    ideal_hits[ideal]++;

    // Check COMP_TOGGLED
    if (final_code > 5'd0 && final_code < 5'd31 && COMP_TOGGLED !== 1'b1)
      fail($sformatf("COMP_TOGGLED clear after a search that ended at code %0d", final_code));
    if ((search_offset > 16.0 * STEP_MV + NOISE_MV + GUARD_MV
         || search_offset < -15.0 * STEP_MV - NOISE_MV - GUARD_MV) && COMP_TOGGLED !== 1'b0)
      fail("COMP_TOGGLED set though COMP never moved");

    checks++;
    if (search_errors > 0) failures++;
  endtask

  // Stop a hung run
  initial begin
    #20ms;
    $display("error: bench still running at 20 ms");
    $fatal(1, "trim_sar_tb: time limit");
  end

  initial begin
    CLK         = 1'b0;
    RST_N       = 1'b1;
    COMP        = 1'b0;
    clock_run   = 1'b1;
    chatter     = 1'b0;
    offset_mv   = 0.0;
    settled_at  = 0.0;
    noise_state = 32'd1;
    checks      = 0;
    failures    = 0;
    foreach (ideal_hits[i]) ideal_hits[i] = 0;

    // Let the first reset be a falling edge in both simulators
    #100;

    // Sweep the offset across the trim range and about 4 mV beyond each end
    for (int i = -50; i <= 54; i++) run_search(0.5 * i, 0, 0.0, -1, 1'b0);
    $display("offset sweep: %0d searches, %0d failed", checks, failures);
    checks_before   = checks;
    failures_before = failures;

    // Reset in mid-search: wait, set, hold, decide, between CAL_EN and BOOST_EN, done
    run_search(-7.3, 5, 11.2, -1, 1'b0);
    run_search(3.1, 17, -3.1, -1, 1'b0);
    run_search(12.6, 19, -16.9, -1, 1'b0);
    run_search(-15.2, 22, 6.4, -1, 1'b0);
    run_search(0.4, 28, -0.4, -1, 1'b0);
    run_search(9.9, 33, -20.1, -1, 1'b0);
    run_search(-20.1, 35, 19.8, -1, 1'b0);
    run_search(18.8, 36, 2.7, -1, 1'b0);
    run_search(-2.2, 37, -12.5, -1, 1'b0);
    run_search(5.0, 40, -5.0, -1, 1'b0);
    $display("resets in mid-search: %0d searches, %0d failed", checks - checks_before,
             failures - failures_before);
    checks_before   = checks;
    failures_before = failures;

    // Stop CLK: absent after reset release, then mid-search at both levels
    run_search(5.5, 0, 0.0, 0, 1'b0);
    run_search(-11.0, 0, -11.0, 10, 1'b1);
    run_search(14.2, 0, 14.2, 18, 1'b0);
    run_search(-4.7, 0, -4.7, 23, 1'b1);
    run_search(21.0, 0, 21.0, 31, 1'b0);
    run_search(-18.4, 0, -18.4, 35, 1'b1);
    run_search(1.9, 0, 1.9, 36, 1'b0);
    run_search(-9.6, 0, -9.6, 37, 1'b1);
    $display("CLK stops: %0d searches, %0d failed", checks - checks_before,
             failures - failures_before);

    // Check code coverage
    foreach (ideal_hits[i])
      if (ideal_hits[i] == 0) begin
        $display("error: code %0d was the ideal code of no search", i);
        failures++;
      end

    if (errors_printed > 40) $display("(%0d more errors not printed)", errors_printed - 40);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
