module moisa_seq (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       restart,
  input  logic       hold_request,
  input  logic       ref_lost,
  input  logic       slow,
  input  logic       acquired,
  input  logic       reacquire,
  input  logic       realign,
  input  logic       kept,
  input  logic       park,
  input  logic       band_down,
  input  logic       band_up,
  output logic [2:0] state,
  output logic [5:0] coarse,
  output logic [5:0] coarse_d,
  output logic       div_rst_n,
  output logic       bias_bypass,
  output logic       rerun,
  output logic [2:0] action,
  output logic [9:0] trial_fine,
  output logic [4:0] centre_msb,
  output logic       fail
);

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] BAND    = 3'd2;
  localparam logic [2:0] FINE    = 3'd3;
  localparam logic [2:0] ALIGN   = 3'd4;
  localparam logic [2:0] ACQUIRE = 3'd5;
  localparam logic [2:0] TRACK   = 3'd6;
  localparam logic [2:0] HOLD    = 3'd7;

  // actions for the code registers
  localparam logic [2:0] KEEP          = 3'd0;
  localparam logic [2:0] BAND_START    = 3'd1;
  localparam logic [2:0] TRIAL         = 3'd2;
  localparam logic [2:0] CENTRE        = 3'd3;
  localparam logic [2:0] ALIGN_START   = 3'd4;
  localparam logic [2:0] ACQUIRE_START = 3'd5;
  localparam logic [2:0] HOLD_START    = 3'd6;
  localparam logic [2:0] RUN           = 3'd7;

  // The filter resistor is bypassed for the first cycles of BIAS, and the rest lets the step
  // from the capacitor's leakage settle before BAND measures the oscillator.
  localparam logic [7:0] BIAS_BYPASS = 8'd16;
  localparam logic [7:0] BIAS_LAST   = 8'd95;
  // A window holds the divider for two cycles, releases it and takes 32 compares. The
  // decision is taken at the edge that samples the 32nd compare.
  localparam logic [7:0] WINDOW_LAST = 8'd34;
  localparam logic [7:0] ALIGN_LAST  = 8'd2;
  localparam logic [6:0] BAND_NONE   = 7'd64;
  localparam logic [6:0] FINE_NONE   = 7'd32;
  // A park by the gears is rerun after 1024 good reference edges (4.1 us). That is longer
  // than a whole start-up, so a reference that keeps dropping out leaves the loop parked on
  // steady codes instead of restarting it again and again.
  localparam logic [9:0] STEADY_LAST = 10'd1023;

  logic [2:0] state_a, state_d;
  logic [7:0] count, count_a, count_d;
  logic [6:0] low, low_a, low_d, high, high_a, high_d;
  logic [5:0] middle;
  logic [5:0] coarse_a;
  logic       div_rst_n_a, div_rst_n_d;
  logic       fine_retry, fine_retry_a, fine_retry_d;
  logic       parked, parked_a, parked_d;
  logic       recover, recover_a, recover_d;
  logic [9:0] steady, steady_a;
  logic       resume_align, resume_align_a, resume_align_d;
  logic [4:0] trial_msb, trial_msb_a;
  logic [7:0] window_last;

  // next-step requests, applied below the decisions
  logic       go_band;
  logic       go_fine, go_align, go_window;
  logic       go_hold, hold_resume, hold_park;
  logic [2:0] align_action;
  logic       running;

  assign window_last = (state == ALIGN) ? ALIGN_LAST : WINDOW_LAST;
  assign centre_msb  = low_a[4:0];
  assign trial_fine  = {trial_msb_a, 5'd16};

  always_comb begin
    state_a         = state;
    count_a         = count;
    low_a           = low;
    high_a          = high;
    middle          = 6'd0;
    coarse_a        = coarse;
    div_rst_n_a     = div_rst_n;
    fine_retry_a    = fine_retry;
    parked_a        = parked;
    recover_a       = recover;
    steady_a        = 10'd0;
    resume_align_a  = resume_align;
    trial_msb_a     = trial_msb;
    action          = KEEP;
    fail            = 1'b0;
    go_band         = 1'b0;
    go_fine         = 1'b0;
    go_align        = 1'b0;
    align_action    = ALIGN_START;
    go_window       = 1'b0;
    go_hold         = 1'b0;
    hold_resume     = 1'b0;
    hold_park       = 1'b0;
    running         = 1'b0;
    rerun           = 1'b0;

    if (state == RESET) begin
      state_a  = BIAS;
      count_a  = 8'd0;
      coarse_a = 6'd32;
      action   = BAND_START;
    end else if (restart && state != BIAS) begin
      // start-up in RESET or BIAS is on its way to BAND already
      go_band = 1'b1;
    end else if (state == BIAS) begin
      count_a = count + 8'd1;
      if (count == BIAS_LAST) begin
        go_hold = hold_request;
        go_band = !hold_request;
      end
    end else if (state == HOLD) begin
      if (!parked && !hold_request) begin
        go_align   = resume_align;
        go_band    = !resume_align;
      end else if (parked && recover && !ref_lost) begin
        // MODE 1 pauses the count, and a lost reference starts it again
        steady_a = steady;
        if (!hold_request) begin
          steady_a = steady + 10'd1;
          if (steady == STEADY_LAST) begin
            go_band = 1'b1;
            rerun   = 1'b1;
          end
        end
      end
    end else if (hold_request) begin
      // TRACK, a re-band and a resume keep their codes through the hold
      go_hold     = 1'b1;
      hold_resume = state == TRACK || ((state == ALIGN || state == ACQUIRE) && kept);
    end else if (state == BAND || state == FINE || state == ALIGN) begin
      if (count != window_last) begin
        count_a = count + 8'd1;
        if (count == 8'd1)
          div_rst_n_a = 1'b1;
      end else if (state == BAND) begin
        // smallest band that is slow at the trial fine code
        if (slow)
          high_a = {1'b0, coarse};
        else
          low_a = {1'b0, coarse} + 7'd1;
        if (low_a < high_a) begin
          middle    = 6'((low_a + high_a) >> 1);
          coarse_a  = middle;
          go_window = 1'b1;
        end else if (low_a == BAND_NONE) begin
          go_hold   = 1'b1;
          hold_park = 1'b1;
          fail      = 1'b1;
        end else begin
          coarse_a = low_a[5:0];
          go_fine  = 1'b1;
        end
      end else if (state == FINE) begin
        if (slow)
          high_a = {2'd0, trial_msb};
        else
          low_a = {2'd0, trial_msb} + 7'd1;
        if (low_a < high_a) begin
          middle      = 6'((low_a + high_a) >> 1);
          trial_msb_a = middle[4:0];
          action      = TRIAL;
          go_window   = 1'b1;
        end else if (low_a == 7'd0 || low_a == FINE_NONE) begin
          // the target lies outside the band, so the band steps once and FINE repeats
          if (fine_retry || (low_a == 7'd0 && coarse == 6'd0)
              || (low_a == FINE_NONE && coarse == 6'd63)) begin
            go_hold   = 1'b1;
            hold_park = 1'b1;
            fail      = 1'b1;
          end else begin
            fine_retry_a = 1'b1;
            coarse_a     = (low_a == 7'd0) ? coarse - 6'd1 : coarse + 6'd1;
            go_fine      = 1'b1;
          end
        end else begin
          // ACQUIRE starts halfway between the last fast trial and the first slow one
          go_align     = 1'b1;
          align_action = CENTRE;
        end
      end else begin
        state_a     = ACQUIRE;
        div_rst_n_a = 1'b1;
        action      = ACQUIRE_START;
      end
    end else begin
      // ACQUIRE and TRACK, whose own events are taken below
      running     = 1'b1;
      action      = RUN;
      div_rst_n_a = 1'b1;
    end

    // requested steps
    if (go_band) begin
      state_a         = BAND;
      low_a           = 7'd0;
      high_a          = BAND_NONE;
      coarse_a        = 6'd32;
      fine_retry_a    = 1'b0;
      parked_a        = 1'b0;
      recover_a       = 1'b0;
      action          = BAND_START;
      go_window       = 1'b1;
    end
    if (go_fine) begin
      state_a     = FINE;
      low_a       = 7'd0;
      high_a      = FINE_NONE;
      trial_msb_a = 5'd16;
      action      = TRIAL;
      go_window   = 1'b1;
    end
    if (go_align) begin
      state_a   = ALIGN;
      action    = align_action;
      go_window = 1'b1;
    end
    if (go_hold) begin
      state_a        = HOLD;
      resume_align_a = hold_resume;
      parked_a       = hold_park;
      recover_a      = 1'b0;
      action         = HOLD_START;
    end
    if (go_window) begin
      count_a     = 8'd0;
      div_rst_n_a = 1'b0;
    end
  end

  // events of ACQUIRE and TRACK
  always_comb begin
    state_d         = state_a;
    count_d         = count_a;
    low_d           = low_a;
    high_d          = high_a;
    coarse_d        = coarse_a;
    div_rst_n_d     = div_rst_n_a;
    fine_retry_d    = fine_retry_a;
    parked_d        = parked_a;
    recover_d       = recover_a;
    resume_align_d  = resume_align_a;

    if (running) begin
      if (park) begin
        state_d        = HOLD;
        resume_align_d = 1'b0;
        parked_d       = 1'b1;
        recover_d      = 1'b1;
      end else if (acquired) begin
        state_d = TRACK;
      end else if (realign) begin
        // a lost lock restarts the divider, which also clears the detector
        state_d     = ALIGN;
        count_d     = 8'd0;
        div_rst_n_d = 1'b0;
      end else if (reacquire) begin
        state_d = ACQUIRE;
        if (band_down)
          coarse_d = coarse - 6'd1;
        else if (band_up)
          coarse_d = coarse + 6'd1;
      end
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= RESET;
      count         <= 8'd0;
      bias_bypass   <= 1'b1;
      low           <= 7'd0;
      high          <= 7'd0;
      coarse        <= 6'd32;
      div_rst_n     <= 1'b0;
      fine_retry    <= 1'b0;
      parked        <= 1'b0;
      recover       <= 1'b0;
      steady        <= 10'd0;
      resume_align  <= 1'b0;
      trial_msb     <= 5'd16;
    end else begin
      state         <= state_d;
      count         <= count_d;
      bias_bypass   <= state_d == RESET || (state_d == BIAS && count_d < BIAS_BYPASS);
      low           <= low_d;
      high          <= high_d;
      coarse        <= coarse_d;
      div_rst_n     <= div_rst_n_d;
      fine_retry    <= fine_retry_d;
      parked        <= parked_d;
      recover       <= recover_d;
      steady        <= steady_a;
      resume_align  <= resume_align_d;
      trial_msb     <= trial_msb_a;
    end
  end

endmodule
