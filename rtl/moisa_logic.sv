module moisa_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        cfg_we,
  input  logic [1:0]  cfg_addr,
  input  logic [7:0]  cfg_wdata,
  output logic [7:0]  cfg_rdata,
  input  logic        up,
  input  logic        dn,
  input  logic        mon_clk,
  output logic [62:0] coarse,
  output logic [30:0] fine_lsb,
  output logic [30:0] fine_msb,
  output logic [5:0]  prop,
  output logic [3:0]  p,
  output logic        div_rst_n,
  output logic        bias_en,
  output logic        bias_bypass,
  output logic        sel_ref,
  output logic        force_dco,
  output logic        ref_lost,
  output logic        lock,
  output logic        start_err
);

  localparam logic [2:0] TRACK = 3'd6;

  localparam logic [2:0] BAND_START = 3'd1;
  localparam logic [2:0] HOLD_START = 3'd6;
  localparam logic [2:0] RUN        = 3'd7;

  // reset, asserted with rst_n and released on the reference
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // The bias follows rst_n alone, so the oscillator, the core clock and mon_clk run while
  // the reference is missing and the reset synchroniser never releases.
  assign bias_en = rst_n;

  // loss of reference
  logic ref_lost_sync;

  moisa_refmon refmon (
    .ref_clk       (ref_clk),
    .reset_n       (reset_n),
    .mon_clk       (mon_clk),
    .rst_n         (rst_n),
    .ref_lost      (ref_lost),
    .ref_lost_sync (ref_lost_sync)
  );

  assign force_dco = ref_lost;

  // the lock flag is low while the reference is missing
  logic locked;

  assign lock = locked & ~ref_lost;

  // registers
  logic [3:0] kp;
  logic [2:0] ki;
  logic [1:0] mode;
  logic       restart, rerun, acquired, seq_fail, track_fail;
  logic [2:0] state;

  moisa_regs regs (
    .clk       (ref_clk),
    .reset_n   (reset_n),
    .cfg_we    (cfg_we),
    .cfg_addr  (cfg_addr),
    .cfg_wdata (cfg_wdata),
    .cfg_rdata (cfg_rdata),
    .state     (state),
    .lock      (lock),
    .ref_lost  (ref_lost),
    .acquired  (acquired),
    .fail      (seq_fail | track_fail),
    .rerun     (rerun),
    .p         (p),
    .kp        (kp),
    .ki        (ki),
    .mode      (mode),
    .sel_ref   (sel_ref),
    .start_err (start_err),
    .restart   (restart)
  );

  // sequencer
  logic       hold_request;
  logic       reacquire, realign, kept, park, timeout, band_down, band_up;
  logic [5:0] coarse_count, coarse_d;
  logic [2:0] action;
  logic [9:0] trial_fine;
  logic [4:0] centre_msb;

  assign hold_request = mode == 2'd1 || ref_lost_sync;

  moisa_seq seq (
    .clk           (ref_clk),
    .reset_n       (reset_n),
    .restart       (restart),
    .hold_request  (hold_request),
    .ref_lost      (ref_lost_sync),
    .slow          (up & ~dn),
    .acquired      (acquired),
    .reacquire     (reacquire),
    .realign       (realign),
    .kept          (kept),
    .park          (park),
    .band_down     (band_down),
    .band_up       (band_up),
    .state         (state),
    .coarse        (coarse_count),
    .coarse_d      (coarse_d),
    .div_rst_n     (div_rst_n),
    .bias_bypass   (bias_bypass),
    .rerun         (rerun),
    .action        (action),
    .trial_fine    (trial_fine),
    .centre_msb    (centre_msb),
    .fail          (seq_fail)
  );

  // gears, accumulator and shaper
  logic [9:0] fine_d;
  logic [2:0] prop_d;
  logic       reband, drop, long_run;

  moisa_track track (
    .clk           (ref_clk),
    .reset_n       (reset_n),
    .up            (up),
    .dn            (dn),
    .state         (state),
    .action        (action),
    .trial_fine    (trial_fine),
    .centre_msb    (centre_msb),
    .p             (p),
    .kp            (kp),
    .ki            (ki),
    .coarse        (coarse_count),
    .restart       (restart),
    .rerun         (rerun),
    .drop          (drop),
    .long_run      (long_run),
    .fine_d        (fine_d),
    .prop_d        (prop_d),
    .reband        (reband),
    .acquired      (acquired),
    .reacquire     (reacquire),
    .realign       (realign),
    .kept          (kept),
    .park          (park),
    .timeout       (timeout),
    .band_down     (band_down),
    .band_up       (band_up),
    .fail          (track_fail)
  );

  // lock detector
  moisa_lockdet lockdet (
    .clk     (ref_clk),
    .reset_n (reset_n),
    .up      (up),
    .dn      (dn),
    .run     (action == RUN && state == TRACK),
    .start   (acquired),
    .clear   (action == BAND_START || action == HOLD_START || timeout),
    .reband  (reband),
    .lock    (locked),
    .drop    (drop),
    .long_run(long_run)
  );

  // thermometer code registers
  logic [62:0] coarse_units;
  logic [30:0] lsb_units, msb_units;
  logic [5:0]  prop_units;

  moisa_encode #(.UNITS(63), .BITS(6)) coarse_encode (.count(coarse_d), .units(coarse_units));
  moisa_encode #(.UNITS(31), .BITS(5)) lsb_encode (.count(fine_d[4:0]), .units(lsb_units));
  moisa_encode #(.UNITS(31), .BITS(5)) msb_encode (.count(fine_d[9:5]), .units(msb_units));
  moisa_encode #(.UNITS(6), .BITS(3)) prop_encode (.count(prop_d), .units(prop_units));

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      coarse   <= {31'd0, {32{1'b1}}};
      fine_lsb <= 31'd0;
      fine_msb <= {15'd0, {16{1'b1}}};
      prop     <= 6'b000111;
    end else begin
      coarse   <= coarse_units;
      fine_lsb <= lsb_units;
      fine_msb <= msb_units;
      prop     <= prop_units;
    end
  end

endmodule
