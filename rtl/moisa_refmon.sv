module moisa_refmon (
  input  logic ref_clk,
  input  logic reset_n,
  input  logic mon_clk,
  input  logic rst_n,
  output logic ref_lost,
  output logic ref_lost_sync
);

  // The reference counts every edge in a 3-bit Gray code (period 32 ns). A mon period of
  // 2.4 to 15 ns sees at most two samples of one value and advances at most five counts,
  // so a running reference always shows a change within two mon edges and never aliases.
  localparam logic [3:0] GOOD_EDGES = 4'd8;

  function automatic logic [2:0] gray_to_binary(input logic [2:0] gray);
    return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  // reference count
  logic [2:0] ref_gray, ref_next;

  assign ref_next = gray_to_binary(ref_gray) + 3'd1;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      ref_gray <= 3'd0;
    else
      ref_gray <= ref_next ^ (ref_next >> 1);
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

  // count synchroniser and edge watch
  logic [2:0] sync_first, sync_second, seen;
  logic [2:0] advance;
  logic [3:0] good, good_sum;
  logic       quiet;

  assign advance  = gray_to_binary(sync_second) - gray_to_binary(seen);
  assign good_sum = good + {1'b0, advance};

  always_ff @(posedge mon_clk or negedge mon_reset_n) begin
    if (!mon_reset_n) begin
      sync_first  <= 3'd0;
      sync_second <= 3'd0;
      seen        <= 3'd0;
      quiet       <= 1'b0;
      good        <= 4'd0;
      ref_lost    <= 1'b1;
    end else begin
      sync_first  <= ref_gray;
      sync_second <= sync_first;
      seen        <= sync_second;
      if (advance != 3'd0) begin
        quiet <= 1'b0;
        if (good_sum >= GOOD_EDGES) begin
          good     <= GOOD_EDGES;
          ref_lost <= 1'b0;
        end else begin
          good <= good_sum;
        end
      end else if (!quiet) begin
        quiet <= 1'b1;
      end else begin
        // second mon edge in a row without a count
        good     <= 4'd0;
        ref_lost <= 1'b1;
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
