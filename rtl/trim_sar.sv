// Start-up trim search

module trim_sar #(
    parameter int WAIT_START = 16,  // cycles from reset release to bit 4's set, >= 1
    parameter int WAIT_BIT   = 2,   // hold cycles between a set and its decide, >= 2
                                    // (the synchroniser's latency)
    parameter int WAIT_BOOST = 2    // cycles from CAL_EN falling to BOOST_EN, >= 1
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       COMP,
    output logic [4:0] TRIM,
    output logic       CAL_EN,
    output logic       BOOST_EN,
    output logic       CAL_DONE,
    output logic       COMP_TOGGLED
);

  // One counter serves the three waits, wide enough for the longest.
  localparam int WMAX = (WAIT_START > WAIT_BIT)
                      ? ((WAIT_START > WAIT_BOOST) ? WAIT_START : WAIT_BOOST)
                      : ((WAIT_BIT > WAIT_BOOST) ? WAIT_BIT : WAIT_BOOST);
  localparam int CW = $clog2(WMAX + 1);

  typedef enum logic [2:0] {
    S_WAIT   = 3'd0,  // start-up wait
    S_SET    = 3'd1,  // set the bit under test
    S_HOLD   = 3'd2,  // let the comparator and the synchroniser settle
    S_DECIDE = 3'd3,  // keep or clear the bit under test
    S_BOOST  = 3'd4,  // CAL_EN is low, wait before BOOST_EN
    S_DONE   = 3'd5   // trim final, hold until reset
  } state_t;

  state_t          state, state_nx;
  logic [CW-1:0]   cnt, cnt_nx;
  logic [2:0]      bit_sel, bit_sel_nx;   // bit under test, 4 down to 0
  logic [4:0]      trim_nx;
  logic            cal_en_nx, boost_en_nx, cal_done_nx, toggled_nx;
  logic            comp_m, comp_s, comp_p; // synchroniser flops, previous sample

  // Two-flop synchroniser: COMP comes from the analog comparator, not from CLK.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      comp_m <= 1'b0;
      comp_s <= 1'b0;
      comp_p <= 1'b0;
    end else begin
      comp_m <= COMP;
      comp_s <= comp_m;
      comp_p <= comp_s;
    end
  end

  // Next-state logic.
  always_comb begin
    state_nx    = state;
    cnt_nx      = cnt;
    bit_sel_nx  = bit_sel;
    trim_nx     = TRIM;
    cal_en_nx   = CAL_EN;
    boost_en_nx = BOOST_EN;
    cal_done_nx = CAL_DONE;
    toggled_nx  = COMP_TOGGLED;

    case (state)
      S_WAIT: begin
        if (cnt == CW'(WAIT_START - 1)) begin
          cnt_nx   = '0;
          state_nx = S_SET;
        end else begin
          cnt_nx = cnt + 1'b1;
        end
      end

      S_SET: begin
        trim_nx[bit_sel] = 1'b1;
        state_nx         = S_HOLD;
      end

      S_HOLD: begin
        if (cnt == CW'(WAIT_BIT - 1)) begin
          cnt_nx   = '0;
          state_nx = S_DECIDE;
        end else begin
          cnt_nx = cnt + 1'b1;
        end
      end

      S_DECIDE: begin
        // Decide from comp_s: it holds COMP as sampled on the first hold edge, one full period after
        // the set, so the comparator has settled and the sample has had a period to resolve.
        // COMP = 1: trip point too high, the bit comes off; COMP = 0: it stays.
        trim_nx[bit_sel] = ~comp_s;
        if (bit_sel == 3'd0) begin
          cal_en_nx = 1'b0;
          state_nx  = S_BOOST;
        end else begin
          bit_sel_nx = bit_sel - 1'b1;
          state_nx   = S_SET;
        end
      end

      S_BOOST: begin
        if (cnt == CW'(WAIT_BOOST - 1)) begin
          cnt_nx      = '0;
          boost_en_nx = 1'b1;
          cal_done_nx = 1'b1;
          state_nx    = S_DONE;
        end else begin
          cnt_nx = cnt + 1'b1;
        end
      end

      S_DONE: ;

      // Unused encodings (an upset state register): end the calibration with the code
      // as it stands rather than leave the comparator on the threshold tap.
      default: begin
        cal_en_nx   = 1'b0;
        boost_en_nx = 1'b1;
        cal_done_nx = 1'b1;
        state_nx    = S_DONE;
      end
    endcase

    // The search runs from the first set to the last decide; a change of the
    // synchronised COMP seen in that window marks a search that found an edge.
    if ((state == S_SET || state == S_HOLD || state == S_DECIDE) && (comp_s != comp_p))
      toggled_nx = 1'b1;
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state        <= S_WAIT;
      cnt          <= '0;
      bit_sel      <= 3'd4;
      TRIM         <= 5'b10000;
      CAL_EN       <= 1'b1;
      BOOST_EN     <= 1'b0;
      CAL_DONE     <= 1'b0;
      COMP_TOGGLED <= 1'b0;
    end else begin
      state        <= state_nx;
      cnt          <= cnt_nx;
      bit_sel      <= bit_sel_nx;
      TRIM         <= trim_nx;
      CAL_EN       <= cal_en_nx;
      BOOST_EN     <= boost_en_nx;
      CAL_DONE     <= cal_done_nx;
      COMP_TOGGLED <= toggled_nx;
    end
  end

endmodule
