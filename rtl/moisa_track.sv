module moisa_track (
  input  logic               clk,
  input  logic               reset_n,
  input  logic               up,
  input  logic               dn,
  input  logic [2:0]         state,
  input  logic [2:0]         action,
  input  logic [9:0]         trial_fine,
  input  logic [4:0]         centre_msb,
  input  logic [3:0]         p,
  input  logic [3:0]         kp,
  input  logic [2:0]         ki,
  input  logic [5:0]         coarse,
  input  logic               restart,
  input  logic               rerun,
  input  logic               drop,
  input  logic               long_run,
  output logic [9:0]         fine_d,
  output logic [2:0]         prop_d,
  output logic               reband,
  output logic               acquired,
  output logic               reacquire,
  output logic               realign,
  output logic               kept,
  output logic               park,
  output logic               timeout,
  output logic               band_down,
  output logic               band_up,
  output logic               fail
);

  localparam logic [2:0] ACQUIRE = 3'd5;

  localparam logic [2:0] BAND_START    = 3'd1;
  localparam logic [2:0] TRIAL         = 3'd2;
  localparam logic [2:0] CENTRE        = 3'd3;
  localparam logic [2:0] ALIGN_START   = 3'd4;
  localparam logic [2:0] ACQUIRE_START = 3'd5;
  localparam logic [2:0] RUN           = 3'd7;

  localparam logic [2:0]  PROP_REST  = 3'd3;
  localparam logic [9:0]  FINE_MAX   = 10'd1023;
  localparam logic [19:0] ACC_MAX    = 20'hfffff;
  localparam logic [19:0] ACC_TOP    = {10'd1023, 10'd0};
  localparam logic [19:0] BAND_STEP  = {10'd512, 10'd0};
  localparam logic [9:0]  RAIL_LOW   = 10'd16;
  localparam logic [9:0]  RAIL_HIGH  = 10'd1007;
  localparam logic [6:0]  GEAR_LAST  = 7'd127;
  localparam logic [6:0]  LAST_GEAR_END = 7'd47;
  localparam logic [5:0]  SLIP_SIGNS = 6'd32;
  localparam logic [5:0]  SHAPED_END = 6'd32;
  localparam logic [3:0]  SHAPED_KP  = 4'd12;
  localparam logic [2:0]  SHAPED_KI  = 3'd2;

  // The limit-cycle mean divides by a cycle count of up to 127 through a table of
  // 2^24 / count, rounded, so the mean is ready on the edge that ends the gear.
  localparam int RECIPROCAL_BITS = 24;

  function automatic logic [128*RECIPROCAL_BITS-1:0] reciprocal_table();
    logic [128*RECIPROCAL_BITS-1:0] table_bits = '0;
    for (int count = 1; count < 128; count++)
      table_bits[count*RECIPROCAL_BITS +: RECIPROCAL_BITS] =
        RECIPROCAL_BITS'(((1 << RECIPROCAL_BITS) + count / 2) / count);
    return table_bits;
  endfunction

  localparam logic [128*RECIPROCAL_BITS-1:0] RECIPROCALS = reciprocal_table();

  // kick in sixteenths scaled to N = 24, round(KP * 24 / N) halves up, by {KP, N - 16}
  function automatic logic [256*5-1:0] kick_table();
    logic [256*5-1:0] table_bits = '0;
    int sixteenths;
    for (int gain = 0; gain < 16; gain++) begin
      for (int ratio = 16; ratio < 32; ratio++) begin
        sixteenths = (gain * 48 + ratio) / (2 * ratio);
        if (sixteenths < 1)
          sixteenths = 1;
        table_bits[(gain * 16 + ratio - 16) * 5 +: 5] = 5'(sixteenths);
      end
    end
    return table_bits;
  endfunction

  localparam logic [256*5-1:0] KICKS = kick_table();

  logic slow, informed;

  assign slow     = up & ~dn;
  assign informed = up ^ dn;

  logic [19:0]        acc, acc_d;
  logic [9:0]         fine, error, error_d;
  logic [2:0]         prop;
  logic signed [11:0] kick, kick_d;
  logic [1:0]         gear, gear_d;
  logic [1:0]         reversals, reversals_d;
  logic [6:0]         cycles, cycles_d;
  logic               last_valid, last_valid_d, last_slow, last_slow_d;
  logic [16:0]        total, total_d;
  logic [16:0]        gear_total, gear_total_d;
  logic [6:0]         count_mean, count_mean_d;
  logic signed [7:0]  balance, balance_d;
  logic [5:0]         streak, streak_d, streak_next;
  logic               timeouts, timeouts_d;
  logic [5:0]         shaped, shaped_d;
  logic               reband_d, reband_down, reband_down_d;
  logic [19:0]        acc_before, acc_before_d;
  logic [19:0]        band_step, band_step_d;
  logic [1:0]         reband_fails, reband_fails_d;
  logic               slipped, slipped_d, landed, landed_d;
  logic               resumed, resumed_d, unwinding, unwinding_d;

  // accumulator step in 1/1024 LSB, round(2^(8 - KI) * 24 / N) halves up, by {KI, N - 16}
  function automatic logic [128*9-1:0] step_table();
    logic [128*9-1:0] table_bits = '0;
    int units;
    for (int gain = 0; gain < 8; gain++) begin
      for (int ratio = 16; ratio < 32; ratio++) begin
        units = ((1 << (8 - gain)) * 48 + ratio) / (2 * ratio);
        if (units < 1)
          units = 1;
        table_bits[(gain * 16 + ratio - 16) * 9 +: 9] = 9'(units);
      end
    end
    return table_bits;
  endfunction

  localparam logic [128*9-1:0] STEPS = step_table();

  // BAND trials run with three quarters of the MSB bank on, so the kept band reaches the
  // target with fine codes to spare at both ends
  localparam logic [9:0] BAND_FINE = 10'd768;

  // ACQUIRE gear step around the frozen accumulator
  logic [9:0]  centre, centre_used, code;
  logic [7:0]  gear_size;
  logic [5:0]  slip_signs;
  logic [19:0] slip_size, acc_slip;
  logic        reversal, gear_done, land, slip, at_end;
  logic [1:0]  reversals_next;
  logic [19:0] mean;
  logic [16:0] mean_total;
  logic [6:0]  mean_count;
  // only bits 33:14 of the product carry the mean
  /* verilator lint_off UNUSEDSIGNAL */
  logic [40:0] product;
  /* verilator lint_on UNUSEDSIGNAL */

  assign centre = acc[19:10];

  assign reversal       = informed && last_valid && (slow != last_slow);
  assign reversals_next = reversals + {1'b0, reversal};
  assign gear_done      = reversal && reversals == 2'd3 && !slipped;
  assign at_end         = cycles == ((gear == 2'd2) ? LAST_GEAR_END : GEAR_LAST);
  assign land           = reversal && slipped && !at_end;
  // a time-out takes the mean of every code applied in the gear
  assign mean_total     = (at_end && !gear_done) ? gear_total : total;
  assign mean_count     = (at_end && !gear_done) ? cycles : count_mean;
  assign product        = mean_total * RECIPROCALS[mean_count*RECIPROCAL_BITS +: RECIPROCAL_BITS]
                          + 41'd8192;
  assign mean           = product[33:14];

  always_comb begin
    streak_next = streak;
    if (informed)
      streak_next = (reversal || !last_valid) ? 6'd1
                  : ((streak == SLIP_SIGNS) ? SLIP_SIGNS : streak + 6'd1);
  end

  // A long run of one sign means the target lies beyond the gear, so the centre moves with
  // the signs until they reverse. In gear 32 a run of 8 signs slips once the phase is known
  // to have crossed zero, which a re-band's start, a reversal or an earlier slip shows. The
  // first run after a start or a landing may only be unwinding a phase offset, so it needs 32.
  // Gear 32 slips by one gear step, so it cannot hunt across a target that FINE left within
  // 48 LSB, except in a re-band, which can start hundreds of LSB out and slips by 64.
  // After a hold or a lost lock the divider restart can leave most of a DCO period, and the
  // ring may have drifted by up to about 100 LSB (2 C at N = 16), so a resume starts in gear
  // 128 and its first run never slips.
  always_comb begin
    case (gear)
      2'd0: begin
        gear_size  = 8'd32;
        slip_size  = {3'd0, reband ? 7'd64 : 7'd32, 10'd0};
        slip_signs = (!landed && (reband || reversals != 2'd0 || slipped)) ? 6'd8 : SLIP_SIGNS;
      end
      2'd1: begin
        gear_size  = 8'd8;
        slip_size  = {3'd0, 7'd8, 10'd0};
        slip_signs = 6'd24;
      end
      2'd2: begin
        gear_size  = 8'd2;
        slip_size  = {3'd0, 7'd2, 10'd0};
        slip_signs = 6'd20;
      end
      default: begin
        gear_size  = 8'd128;
        slip_size  = {1'd0, 9'd256, 10'd0};
        slip_signs = 6'd16;
      end
    endcase

    slip = informed && !gear_done && !land && !at_end && !unwinding
           && streak_next == slip_signs;

    if (slow)
      acc_slip = (acc > slip_size) ? acc - slip_size : 20'd0;
    else
      acc_slip = (acc < ACC_TOP && ACC_TOP - acc > slip_size) ? acc + slip_size : ACC_TOP;

    centre_used = slip ? acc_slip[19:10] : centre;
    code = centre_used;
    if (informed && slow)
      code = (centre_used > {2'd0, gear_size}) ? centre_used - {2'd0, gear_size} : 10'd0;
    else if (informed)
      code = (FINE_MAX - centre_used > {2'd0, gear_size}) ? centre_used + {2'd0, gear_size}
                                                          : FINE_MAX;
  end

  // TRACK kick, accumulator step and first-order shaper
  logic [3:0]         kp_used;
  logic [2:0]         ki_used;
  logic [4:0]         sixteenths, boosted;
  logic signed [11:0] kick_size, kick_track;
  logic [19:0]        step, acc_track;
  logic signed [12:0] shaped_sum;
  logic [9:0]         fine_track;
  logic [2:0]         prop_track;
  logic               settled, near_low, near_high;

  always_comb begin
    kp_used    = (shaped == SHAPED_END) ? kp : SHAPED_KP;
    ki_used    = (shaped == SHAPED_END) ? ki : SHAPED_KI;
    sixteenths = KICKS[{kp_used, p} * 5 +: 5];
    // A run of 49 equal signs is slow wander (flicker, a temperature ramp) that the small
    // kick follows too slowly, so the kick is four times larger, at most one LSB (or the
    // kick itself if larger), until the sign turns. The integrator is not boosted: a larger
    // step in a run winds up and overshoots.
    boosted    = (sixteenths >= 5'd16) ? sixteenths
               : (sixteenths >= 5'd4) ? 5'd16 : {sixteenths[2:0], 2'd0};
    if (shaped == SHAPED_END && long_run)
      sixteenths = boosted;
    kick_size  = signed'({1'b0, sixteenths, 6'd0});
    step       = {11'd0, STEPS[{ki_used, p} * 9 +: 9]};

    acc_track  = acc;
    kick_track = 12'sd0;
    if (informed && slow) begin
      acc_track  = (acc > step) ? acc - step : 20'd0;
      kick_track = -kick_size;
    end else if (informed) begin
      acc_track  = (ACC_MAX - acc > step) ? acc + step : ACC_MAX;
      kick_track = kick_size;
    end

    shaped_sum = signed'({3'd0, acc_track[9:0]}) + 13'(kick_track) + signed'({3'd0, error});
    fine_track = acc_track[19:10];
    prop_track = PROP_REST + 3'(shaped_sum >>> 10);
  end

  assign settled   = shaped == SHAPED_END;
  assign near_low  = centre < RAIL_LOW;
  assign near_high = centre > RAIL_HIGH;

  // requested steps, applied below the decisions
  logic        go_acquire, go_track, clear_gear;
  logic [19:0] acquire_acc;

  always_comb begin
    go_acquire     = 1'b0;
    go_track       = 1'b0;
    clear_gear     = 1'b0;
    acquire_acc    = acc;
    acc_d          = acc;
    fine_d         = fine;
    prop_d         = prop;
    error_d        = error;
    kick_d         = kick;
    gear_d         = gear;
    reversals_d    = reversals;
    cycles_d       = cycles;
    last_valid_d   = last_valid;
    last_slow_d    = last_slow;
    total_d        = total;
    gear_total_d   = gear_total;
    count_mean_d   = count_mean;
    balance_d      = balance;
    streak_d       = streak;
    timeouts_d     = timeouts;
    shaped_d       = shaped;
    reband_d       = reband;
    reband_down_d  = reband_down;
    acc_before_d   = acc_before;
    band_step_d    = band_step;
    reband_fails_d = reband_fails;
    slipped_d      = slipped;
    landed_d       = landed;
    resumed_d      = resumed;
    unwinding_d    = unwinding;
    acquired       = 1'b0;
    reacquire      = 1'b0;
    realign        = 1'b0;
    park           = 1'b0;
    timeout        = 1'b0;
    band_down      = 1'b0;
    band_up        = 1'b0;
    fail           = 1'b0;

    case (action)
      BAND_START: begin
        fine_d         = BAND_FINE;
        prop_d         = PROP_REST;
        kick_d         = 12'sd0;
        reband_d       = 1'b0;
        band_step_d    = BAND_STEP;
        resumed_d      = 1'b0;
      end

      TRIAL:
        fine_d = trial_fine;

      CENTRE: begin
        acc_d     = {centre_msb, 15'd0};
        error_d   = 10'd0;
        fine_d    = {centre_msb, 5'd0};
        prop_d    = PROP_REST;
        kick_d    = 12'sd0;
        resumed_d = 1'b0;
      end

      ALIGN_START: begin
        fine_d    = centre;
        prop_d    = PROP_REST;
        kick_d    = 12'sd0;
        resumed_d = 1'b1;
      end

      ACQUIRE_START:
        go_acquire = 1'b1;

      RUN: begin
        if (state == ACQUIRE) begin
          prop_d = PROP_REST;
          kick_d = 12'sd0;
          if (gear_done) begin
            acc_d      = mean;
            fine_d     = mean[19:10];
            clear_gear = 1'b1;
            if (gear == 2'd2) begin
              acquired = 1'b1;
              go_track = 1'b1;
            end else begin
              // 128, then 32, 8 and 2
              gear_d = gear + 2'd1;
            end
          end else if (at_end && (gear == 2'd2 || timeouts)) begin
            // A repeated time-out, or one of the last gear, means the phase wanders on a
            // frequency error smaller than the gear. The phase stays within the gear's limit
            // cycle, so the mean of every code applied in the gear is the target, slips and
            // landings included, where the sign balance would count the signs before a slip
            // against the wrong centre. The lock flag of a re-band stays up, since the phase
            // stays within the gear.
            acc_d      = mean;
            fine_d     = mean[19:10];
            clear_gear = 1'b1;
            if (gear == 2'd2) begin
              acquired = 1'b1;
              go_track = 1'b1;
            end else begin
              gear_d = gear + 2'd1;
            end
          end else if (at_end) begin
            // the target lies beyond the gear, so the centre moves one gear step toward
            // the dominant sign before the gears restart
            timeout = 1'b1;
            if (balance > 8'sd0)
              acc_d = (acc > {2'd0, gear_size, 10'd0}) ? acc - {2'd0, gear_size, 10'd0} : 20'd0;
            else if (balance < 8'sd0)
              acc_d = (acc < ACC_TOP && ACC_TOP - acc > {2'd0, gear_size, 10'd0})
                      ? acc + {2'd0, gear_size, 10'd0} : ACC_TOP;
            fine_d     = acc_d[19:10];
            gear_d     = 2'd0;
            clear_gear = 1'b1;
            reband_d   = 1'b0;
            timeouts_d = 1'b1;
            // the count survives the rerun, so a band that cannot be held ends in a park
            // instead of a loop
            if (reband && reband_fails != 2'd0) begin
              park = 1'b1;
              fail = 1'b1;
            end else if (reband) begin
              reband_fails_d = 2'd1;
            end
          end else if (land) begin
            // the mean applied code between two crossings of the same phase is the target
            acc_d        = mean;
            fine_d       = mean[19:10];
            gear_total_d = gear_total + {7'd0, mean[19:10]};
            cycles_d     = cycles + 7'd1;
            reversals_d  = 2'd0;
            last_valid_d = 1'b0;
            total_d      = 17'd0;
            count_mean_d = 7'd0;
            streak_d     = 6'd0;
            slipped_d    = 1'b0;
            landed_d     = 1'b1;
            unwinding_d  = 1'b0;
          end else begin
            if (slip) begin
              acc_d     = acc_slip;
              slipped_d = 1'b1;
            end
            fine_d       = code;
            gear_total_d = gear_total + {7'd0, code};
            cycles_d     = cycles + 7'd1;
            streak_d    = slip ? 6'd0 : streak_next;
            reversals_d = reversals_next;
            if (reversal) begin
              landed_d    = 1'b0;
              unwinding_d = 1'b0;
            end
            if (informed) begin
              last_valid_d = 1'b1;
              last_slow_d  = slow;
              balance_d    = slow ? balance + 8'sd1 : balance - 8'sd1;
            end
            if (reversal && reversals == 2'd1) begin
              total_d      = {7'd0, code};
              count_mean_d = 7'd1;
            end else begin
              total_d      = total + {7'd0, code};
              count_mean_d = count_mean + 7'd1;
            end
          end
        end else if (drop) begin
          // back through ALIGN with the kept codes, because a missed reference edge can
          // leave the detector a whole period out
          realign   = 1'b1;
          fine_d    = centre;
          prop_d    = PROP_REST;
          kick_d    = 12'sd0;
          resumed_d = 1'b1;
        end else begin
          if (settled && reband) begin
            // a settled re-band keeps its measured band step and is judged by where it landed
            band_step_d = (acc > acc_before) ? acc - acc_before : acc_before - acc;
            reband_d    = 1'b0;
            if (reband_down ? near_low : near_high) begin
              reband_fails_d = reband_fails + 2'd1;
              if (reband_fails == 2'd1) begin
                reband_fails_d = 2'd0;
                fail           = 1'b1;
              end
            end else begin
              reband_fails_d = 2'd0;
            end
          end else if (settled && (near_low || near_high)) begin
            if ((near_low && coarse == 6'd0) || (!near_low && coarse == 6'd63)) begin
              fail = 1'b1;
            end else begin
              reacquire     = 1'b1;
              band_down     = near_low;
              band_up       = !near_low;
              acc_before_d  = acc;
              reband_d      = 1'b1;
              reband_down_d = near_low;
              go_acquire    = 1'b1;
              if (near_low)
                acquire_acc = (ACC_MAX - acc > band_step) ? acc + band_step : ACC_MAX;
              else
                acquire_acc = (acc > band_step) ? acc - band_step : 20'd0;
            end
          end

          if (!reacquire) begin
            acc_d    = acc_track;
            kick_d   = kick_track;
            error_d  = shaped_sum[9:0];
            fine_d   = fine_track;
            prop_d   = prop_track;
            shaped_d = settled ? SHAPED_END : shaped + 6'd1;
          end
        end
      end

      default: ;
    endcase

    if (go_acquire) begin
      gear_d     = 2'd0;
      timeouts_d = 1'b0;
      acc_d      = acquire_acc;
      fine_d     = acquire_acc[19:10];
      prop_d     = PROP_REST;
      kick_d     = 12'sd0;
      clear_gear = 1'b1;
    end
    if (go_track) begin
      shaped_d   = 6'd0;
      error_d    = 10'd0;
      timeouts_d = 1'b0;
    end
    if (clear_gear) begin
      reversals_d  = 2'd0;
      cycles_d     = 7'd0;
      last_valid_d = 1'b0;
      total_d      = 17'd0;
      gear_total_d = 17'd0;
      count_mean_d = 7'd0;
      balance_d    = 8'sd0;
      streak_d     = 6'd0;
      slipped_d    = 1'b0;
      landed_d     = 1'b0;
      unwinding_d  = 1'b0;
    end
    // a re-band resumed after a hold keeps its own start, because its band step can be
    // hundreds of LSB out
    if (go_acquire && action == ACQUIRE_START && resumed && !reband) begin
      gear_d      = 2'd3;
      unwinding_d = 1'b1;
    end

    // a failed re-band is forgiven only by a restart, written or after a park
    if (restart || rerun)
      reband_fails_d = 2'd0;
  end

  assign kept = reband | resumed;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      acc          <= {10'd512, 10'd0};
      fine         <= 10'd512;
      prop         <= PROP_REST;
      error        <= 10'd0;
      kick         <= 12'sd0;
      gear         <= 2'd0;
      reversals    <= 2'd0;
      cycles       <= 7'd0;
      last_valid   <= 1'b0;
      last_slow    <= 1'b0;
      total        <= 17'd0;
      gear_total   <= 17'd0;
      count_mean   <= 7'd0;
      balance      <= 8'sd0;
      streak       <= 6'd0;
      timeouts     <= 1'b0;
      shaped       <= 6'd0;
      reband       <= 1'b0;
      reband_down  <= 1'b0;
      acc_before   <= 20'd0;
      band_step    <= BAND_STEP;
      reband_fails <= 2'd0;
      slipped      <= 1'b0;
      landed       <= 1'b0;
      resumed      <= 1'b0;
      unwinding    <= 1'b0;
    end else begin
      acc          <= acc_d;
      fine         <= fine_d;
      prop         <= prop_d;
      error        <= error_d;
      kick         <= kick_d;
      gear         <= gear_d;
      reversals    <= reversals_d;
      cycles       <= cycles_d;
      last_valid   <= last_valid_d;
      last_slow    <= last_slow_d;
      total        <= total_d;
      gear_total   <= gear_total_d;
      count_mean   <= count_mean_d;
      balance      <= balance_d;
      streak       <= streak_d;
      timeouts     <= timeouts_d;
      shaped       <= shaped_d;
      reband       <= reband_d;
      reband_down  <= reband_down_d;
      acc_before   <= acc_before_d;
      band_step    <= band_step_d;
      reband_fails <= reband_fails_d;
      slipped      <= slipped_d;
      landed       <= landed_d;
      resumed      <= resumed_d;
      unwinding    <= unwinding_d;
    end
  end

endmodule
