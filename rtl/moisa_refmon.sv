module moisa_refmon (
  input  logic ref_clk,
  input  logic reset_n,
  input  logic mon_clk,
  input  logic rst_n,
  output logic ref_lost,
  output logic ref_lost_sync
);

  // reference toggle, one change every second edge
  logic [1:0] ref_count;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      ref_count <= 2'd0;
    else
      ref_count <= ref_count + 2'd1;
  end

  // monitor reset, released on mon_clk
  logic [1:0] mon_reset;
  logic       mon_reset_n;

  always_ff @(posedge mon_clk or negedge rst_n) begin
    if (!rst_n)
      mon_reset <= 2'b00;
    else
      mon_reset <= {mon_reset[0], 1'b1};
  end

  assign mon_reset_n = mon_reset[1];

  // toggle synchroniser and edge watch
  logic [2:0] toggle;
  logic [2:0] quiet;
  logic [2:0] good;
  logic       change;

  assign change = toggle[2] ^ toggle[1];

  always_ff @(posedge mon_clk or negedge mon_reset_n) begin
    if (!mon_reset_n) begin
      toggle   <= 3'd0;
      quiet    <= 3'd0;
      good     <= 3'd0;
      ref_lost <= 1'b1;
    end else begin
      toggle <= {toggle[1:0], ref_count[1]};
      if (change) begin
        quiet <= 3'd0;
        if (good != 3'd4)
          good <= good + 3'd1;
        if (good == 3'd3)
          ref_lost <= 1'b0;
      end else if (quiet != 3'd4) begin
        quiet <= quiet + 3'd1;
        if (quiet == 3'd3) begin
          ref_lost <= 1'b1;
          good     <= 3'd0;
        end
      end
    end
  end

  // copy for the reference domain
  logic [1:0] lost_sync;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      lost_sync <= 2'b11;
    else
      lost_sync <= {lost_sync[0], ref_lost};
  end

  assign ref_lost_sync = lost_sync[1];

endmodule
