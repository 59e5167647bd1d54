`timescale 1ps / 1ps

module moisa_cosim #(
  parameter int N           = 24,
  parameter int KP          = 4,
  parameter int KI          = 5,
  parameter int START_STATE = 0,
  parameter int START_BAND  = 32,
  parameter int START_ACC   = 512 * 1024,
  parameter int SETTLE_FINE = -1,
  // stop output: 0 leaves it low
  parameter int STOP_REVERSALS = 0,
  parameter int STOP_ROOM      = 2
) (
  input  logic [4:0]  din,
  output logic [31:0] dout0,
  output logic [31:0] dout1,
  output logic [31:0] dout2,
  output logic [31:0] dout3,
  output logic [31:0] dout4,
  output logic [19:0] dout5
);

  localparam int ACQUIRE = 5;
  localparam int TRACK   = 6;
  localparam int BITS    = 180;

  // register values as the register block keeps them after a write
  localparam int KP_KEPT = (KP < 3) ? 3 : KP;
  localparam int KI_MIN  = (KP_KEPT >= 8) ? 2 : ((KP_KEPT >= 4) ? 3 : 4);
  localparam int KI_KEPT = (KI < KI_MIN) ? KI_MIN : KI;
  localparam bit PRESET_START = START_STATE != 0;

  // A loop bench can let the ring settle on another fine code than the deposit, so that
  // the ring's phase at the release matches a run it has already made.
  localparam int HELD_FINE = (SETTLE_FINE >= 0) ? SETTLE_FINE : START_ACC / 1024;

  function automatic logic [62:0] units(input int count);
    logic [62:0] levels = '0;
    for (int k = 0; k < 63; k++)
      levels[k] = k < count;
    return levels;
  endfunction

  function automatic logic [30:0] fine_units(input int count);
    logic [62:0] levels = units(count);
    return levels[30:0];
  endfunction

  function automatic logic [BITS-1:0] preset_levels();
    logic [BITS-1:0] levels = '0;
    if (PRESET_START) begin
      levels[62:0]    = units(START_BAND);
      levels[93:63]   = fine_units(HELD_FINE % 32);
      levels[124:94]  = fine_units(HELD_FINE / 32);
      levels[134:131] = 4'(N - 16);
      levels[144:142] = 3'(START_STATE);
      levels[164:145] = 20'(START_ACC);
      levels[177:165] = 13'(START_ACC % 1024);
    end else begin
      levels[62:0]    = units(32);
      levels[124:94]  = fine_units(16);
      levels[134:131] = 4'd8;
      levels[138]     = 1'b1;
      levels[139]     = 1'b1;
      levels[164:145] = 20'(512 * 1024);
    end
    levels[130:125] = 6'b000111;
    levels[136]     = 1'b1;
    levels[179]     = !PRESET_START;
    return levels;
  endfunction

  // The loop decks solve their operating point at time zero, before any reference edge, so
  // the preset levels stand in until the first one.
  localparam logic [BITS-1:0] PRESET = preset_levels();

  logic            ref_clk, rst_n, up, dn, mon_clk;
  logic            cfg_we;
  logic [1:0]      cfg_addr;
  logic [7:0]      cfg_wdata;
  logic [7:0]      cfg_rdata;
  logic [BITS-1:0] dout, logic_out;
  logic            loaded;

  assign ref_clk = din[0];
  assign up      = din[2];
  assign dn      = din[3];

  // In a preset start the monitor sees mon_clk only from the first reference edge on, so a
  // late first edge does not read as a lost reference.
  assign mon_clk = din[4] & (loaded | !PRESET_START);

  // a preset start keeps the logic out of reset, because the reset would clear the deposit
  assign rst_n = PRESET_START ? 1'b1 : din[1];

  moisa_logic dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .cfg_we    (cfg_we),
    .cfg_addr  (cfg_addr),
    .cfg_wdata (cfg_wdata),
    .cfg_rdata (cfg_rdata),
    .up        (up),
    .dn        (dn),
    .mon_clk   (mon_clk),
    .coarse    (logic_out[62:0]),
    .fine_lsb  (logic_out[93:63]),
    .fine_msb  (logic_out[124:94]),
    .prop      (logic_out[130:125]),
    .p         (logic_out[134:131]),
    .div_rst_n (logic_out[135]),
    .bias_en   (logic_out[136]),
    .sel_ref   (logic_out[137]),
    .force_dco (logic_out[138]),
    .ref_lost  (logic_out[139]),
    .lock      (logic_out[140]),
    .start_err (logic_out[141]),
    .bias_bypass (logic_out[179])
  );

  // debug fields: state, accumulator and decided value (fraction plus kick, 1/1024 LSB)
  assign logic_out[144:142] = dut.seq.state;
  assign logic_out[164:145] = dut.track.acc;
  assign logic_out[177:165] = 13'({3'd0, dut.track.acc[9:0]}) + 13'(dut.track.kick);

  // Bench stop: the kick read at a reference edge is the one that the edge before decided.
  // Once its sign in TRACK has turned STOP_REVERSALS times, the output rises STOP_ROOM edges
  // later, so that a run near the trip can end on its own reversals.
  int   turns = 0;
  int   room = 0;
  logic have_sign = 1'b0;
  logic last_negative = 1'b0;
  logic stop = 1'b0;

  always @(posedge ref_clk) begin
    if (STOP_REVERSALS > 0 && loaded && dut.seq.state == 3'(TRACK)) begin
      if (turns >= STOP_REVERSALS) begin
        room = room + 1;
        if (room >= STOP_ROOM)
          stop = 1'b1;
      end else if (dut.track.kick != 12'sd0) begin
        if (have_sign && (dut.track.kick < 0) != last_negative)
          turns = turns + 1;
        last_negative = dut.track.kick < 0;
        have_sign = 1'b1;
      end
    end
  end

  assign logic_out[178] = stop;

  initial loaded = 1'b0;
  always @(posedge ref_clk) loaded <= 1'b1;

  assign dout = loaded ? logic_out : PRESET;

  // The Icarus bridge of d_cosim passes at most 32 bits a port, so the output word leaves
  // in six slices, lowest first.
  assign {dout5, dout4, dout3, dout2, dout1, dout0} = dout;

  // gains and ratio through the register port on the first two edges after release, where a
  // write of N does not restart the sequence
  initial begin
    cfg_we    = 1'b0;
    cfg_addr  = 2'd0;
    cfg_wdata = 8'd0;
    if (!PRESET_START) begin
      @(posedge dut.reset_n);
      cfg_we    = 1'b1;
      cfg_addr  = 2'd1;
      cfg_wdata = 8'((KI << 4) | KP);
      @(posedge ref_clk);
      #1;
      cfg_addr  = 2'd0;
      cfg_wdata = 8'(N);
      @(posedge ref_clk);
      #1;
      cfg_we = 1'b0;
    end
  end

  // back-door deposit of a running loop
  initial begin
    if (PRESET_START) begin
      if (START_STATE != ACQUIRE && START_STATE != TRACK)
        $fatal(1, "START_STATE %0d is neither 0, ACQUIRE nor TRACK", START_STATE);
      if (N < 16 || N > 28 || START_BAND < 0 || START_BAND > 63 || START_ACC < 0
          || START_ACC > 1023 * 1024 + 1023)
        $fatal(1, "preset out of range");

      // The monitor's last seen count is one behind the synchroniser, so its first mon edge
      // counts an edge while the synchroniser fills.
      dut.reset_sync = 2'b11;
      dut.refmon.ref_gray    = 3'd0;
      dut.refmon.mon_reset   = 2'b11;
      dut.refmon.sync_first  = 3'd0;
      dut.refmon.sync_second = 3'd0;
      dut.refmon.seen        = 3'b100;
      dut.refmon.quiet       = 1'b0;
      dut.refmon.good        = 4'd8;
      dut.refmon.ref_lost    = 1'b0;
      dut.refmon.lost_sync   = 2'b00;

      dut.regs.n         = 5'(N);
      dut.regs.kp        = 4'(KP_KEPT);
      dut.regs.ki        = 3'(KI_KEPT);
      dut.regs.mode      = 2'd0;
      dut.regs.sel_ref   = 1'b0;
      dut.regs.start_err = 1'b0;

      dut.seq.state         = 3'(START_STATE);
      dut.seq.count         = 8'd0;
      dut.seq.bias_bypass   = 1'b0;
      dut.seq.low           = 7'd0;
      dut.seq.high          = 7'd0;
      dut.seq.coarse        = 6'(START_BAND);
      dut.seq.div_rst_n     = 1'b0;
      dut.seq.fine_retry    = 1'b0;
      dut.seq.parked        = 1'b0;
      dut.seq.resume_align  = 1'b0;
      dut.seq.trial_msb     = 5'd16;

      dut.track.acc          = 20'(START_ACC);
      dut.track.fine         = 10'(START_ACC / 1024);
      dut.track.prop         = 3'd3;
      dut.track.error        = 10'd0;
      dut.track.kick         = 12'sd0;
      dut.track.gear         = 2'd0;
      dut.track.reversals    = 2'd0;
      dut.track.cycles       = 7'd0;
      dut.track.last_valid   = 1'b0;
      dut.track.last_slow    = 1'b0;
      dut.track.total        = 17'd0;
      dut.track.count_mean   = 7'd0;
      dut.track.balance      = 8'sd0;
      dut.track.streak       = 6'd0;
      dut.track.timeouts     = 1'b0;
      dut.track.shaped       = (START_STATE == TRACK) ? 6'd32 : 6'd0;
      dut.track.reband       = 1'b0;
      dut.track.reband_down  = 1'b0;
      dut.track.acc_before   = 20'd0;
      dut.track.band_step    = 20'(512 * 1024);
      dut.track.reband_fails = 2'd0;
      dut.track.slipped      = 1'b0;
      dut.track.landed       = 1'b0;
      dut.track.resumed      = 1'b0;
      dut.track.unwinding    = 1'b0;

      dut.lockdet.up_history = 32'd0;
      dut.lockdet.dn_history = 32'd0;
      dut.lockdet.fill       = 6'd0;
      dut.lockdet.sign_sum   = 7'sd0;
      dut.lockdet.run_length = 7'd0;
      dut.lockdet.run_slow   = 1'b0;
      dut.lockdet.lock       = 1'b0;

      dut.coarse   = units(START_BAND);
      dut.fine_lsb = fine_units((START_ACC / 1024) % 32);
      dut.fine_msb = fine_units(START_ACC / 32768);
      dut.prop     = 6'b000111;
    end
  end

endmodule
