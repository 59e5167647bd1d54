module moisa_regs (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       cfg_we,
  input  logic [1:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic [7:0] cfg_rdata,
  input  logic [2:0] state,
  input  logic       lock,
  input  logic       ref_lost,
  input  logic       acquired,
  input  logic       fail,
  input  logic       rerun,
  output logic [3:0] p,
  output logic [3:0] kp,
  output logic [2:0] ki,
  output logic [1:0] mode,
  output logic       sel_ref,
  output logic       start_err,
  output logic       restart
);

  localparam logic [1:0] BYPASS = 2'd2;

  logic [4:0] n, n_d;
  logic [3:0] kp_d;
  logic [2:0] ki_d, ki_min;
  logic [1:0] mode_d;
  logic       clear, refused;
  logic       recovering, recovered;

  // write decode
  always_comb begin
    n_d     = n;
    kp_d    = kp;
    ki_d    = ki;
    mode_d  = mode;
    restart = 1'b0;
    clear   = 1'b0;
    refused = 1'b0;
    ki_min  = 3'd4;

    if (cfg_we) begin
      case (cfg_addr)
        2'd0: begin
          if (cfg_wdata[4:0] >= 5'd16 && cfg_wdata[4:0] <= 5'd28) begin
            n_d     = cfg_wdata[4:0];
            restart = 1'b1;
          end else begin
            refused = 1'b1;
          end
        end

        // a small kick against a large accumulator step diverges, so KP is raised to 3 and
        // KI until the kick is at least eight accumulator steps
        2'd1: begin
          kp_d = (cfg_wdata[3:0] < 4'd3) ? 4'd3 : cfg_wdata[3:0];
          if (kp_d >= 4'd8)
            ki_min = 3'd2;
          else if (kp_d >= 4'd4)
            ki_min = 3'd3;
          ki_d = (cfg_wdata[6:4] < ki_min) ? ki_min : cfg_wdata[6:4];
        end

        2'd2: begin
          if (cfg_wdata[1:0] == 2'd3)
            refused = 1'b1;
          else
            mode_d = cfg_wdata[1:0];
          if (cfg_wdata[7]) begin
            restart = 1'b1;
            clear   = 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      n          <= 5'd24;
      kp         <= 4'd3;
      ki         <= 3'd4;
      mode       <= 2'd0;
      sel_ref    <= 1'b0;
      start_err  <= 1'b0;
      recovering <= 1'b0;
    end else begin
      n          <= n_d;
      kp         <= kp_d;
      ki         <= ki_d;
      mode       <= mode_d;
      sel_ref    <= mode_d == BYPASS;
      start_err  <= (start_err & ~clear & ~recovered) | refused | fail;
      recovering <= rerun | (recovering & ~clear & ~acquired);
    end
  end

  // a start-up rerun after a park clears start_err once its gears hand over to TRACK
  assign recovered = recovering & acquired;

  assign p = n[3:0];

  // read back, with lock and ref_lost taken where they are current, because the reference
  // that clocks the registers may be missing
  always_comb begin
    case (cfg_addr)
      2'd0:    cfg_rdata = {3'd0, n};
      2'd1:    cfg_rdata = {1'b0, ki, kp};
      2'd2:    cfg_rdata = {6'd0, mode};
      default: cfg_rdata = {1'b0, sel_ref, start_err, ref_lost, lock, state};
    endcase
  end

endmodule
