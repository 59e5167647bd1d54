module moisa_lockdet (
  input  logic clk,
  input  logic reset_n,
  input  logic up,
  input  logic dn,
  input  logic run,
  input  logic start,
  input  logic clear,
  input  logic reband,
  output logic lock,
  output logic drop,
  output logic long_run
);

  localparam logic [5:0] WINDOW = 6'd32;
  localparam logic [6:0] RUN_LIMIT = 7'd120;
  localparam logic [6:0] BOOST_RUN = 7'd48;

  logic [31:0]       up_history, dn_history;
  logic [5:0]        fill, fill_d;
  logic signed [6:0] sign_sum, sign_sum_d;
  logic signed [6:0] sign, oldest;
  logic [6:0]        run_length, run_length_d;
  logic              run_slow;
  logic              slow, informed, found;

  assign slow     = up & ~dn;
  assign informed = up ^ dn;
  assign sign     = informed ? (slow ? 7'sd1 : -7'sd1) : 7'sd0;

  // sum of the last 32 signs
  always_comb begin
    oldest = 7'sd0;
    if (fill == WINDOW)
      oldest = up_history[31] ? 7'sd1 : (dn_history[31] ? -7'sd1 : 7'sd0);
    sign_sum_d = sign_sum + sign - oldest;
    fill_d     = (fill == WINDOW) ? WINDOW : fill + 6'd1;
    found      = (fill_d == WINDOW) && (sign_sum_d <= 7'sd16) && (sign_sum_d >= -7'sd16);
  end

  // run of equal signs
  always_comb begin
    run_length_d = 7'd0;
    if (informed) begin
      if (run_length != 7'd0 && slow == run_slow)
        run_length_d = (run_length == RUN_LIMIT) ? RUN_LIMIT : run_length + 7'd1;
      else
        run_length_d = 7'd1;
    end
  end

  assign drop     = run && !reband && run_length_d == RUN_LIMIT;
  // from the 49th equal sign on, TRACK kicks harder (see moisa_track)
  assign long_run = run_length_d > BOOST_RUN;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      up_history <= 32'd0;
      dn_history <= 32'd0;
      fill       <= 6'd0;
      sign_sum   <= 7'sd0;
      run_length <= 7'd0;
      run_slow   <= 1'b0;
      lock       <= 1'b0;
    end else begin
      if (start) begin
        up_history <= 32'd0;
        dn_history <= 32'd0;
        fill       <= 6'd0;
        sign_sum   <= 7'sd0;
        run_length <= 7'd0;
      end else if (run) begin
        up_history <= {up_history[30:0], informed & slow};
        dn_history <= {dn_history[30:0], informed & ~slow};
        fill       <= fill_d;
        sign_sum   <= sign_sum_d;
        run_length <= run_length_d;
        if (informed)
          run_slow <= slow;
      end

      if (clear || drop)
        lock <= 1'b0;
      else if (run && found)
        lock <= 1'b1;
    end
  end

endmodule
