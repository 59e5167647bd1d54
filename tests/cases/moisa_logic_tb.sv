`timescale 1ps / 1ps

module moisa_logic_tb;

  localparam int REF_HALF = 2000;
  localparam int MON_HALF = 2650;

  logic        ref_clk = 1'b0;
  logic        mon_clk = 1'b0;
  logic        rst_n;
  logic        cfg_we = 1'b0;
  logic [1:0]  cfg_addr = 2'd0;
  logic [7:0]  cfg_wdata = 8'd0;
  logic [7:0]  cfg_rdata;
  logic        up = 1'b0;
  logic        dn = 1'b0;
  logic [62:0] coarse;
  logic [30:0] fine_lsb;
  logic [30:0] fine_msb;
  logic [5:0]  prop;
  logic [3:0]  p;
  logic        div_rst_n;
  logic        bias_en;
  logic        bias_bypass;
  logic        sel_ref;
  logic        force_dco;
  logic        ref_lost;
  logic        lock;
  logic        start_err;

  moisa_logic dut (.*);

  always #MON_HALF mon_clk = ~mon_clk;

  int stimulus, log_file, errors = 0;

  function automatic bit thermometer(input logic [62:0] units);
    return !$isunknown(units) && (((64'(units) + 64'd1) & 64'(units)) == 64'd0);
  endfunction

  // Icarus misreports $isunknown on a concatenation this wide, so each output is tested alone
  function automatic bit outputs_known();
    return !($isunknown(coarse) || $isunknown(fine_lsb) || $isunknown(fine_msb)
             || $isunknown(prop) || $isunknown(p) || $isunknown(div_rst_n) || $isunknown(bias_en)
             || $isunknown(bias_bypass) || $isunknown(sel_ref) || $isunknown(force_dco) || $isunknown(ref_lost)
             || $isunknown(lock) || $isunknown(start_err) || $isunknown(cfg_rdata));
  endfunction

  function automatic bit reset_levels();
    return coarse == 63'({32{1'b1}}) && fine_lsb == 31'd0 && fine_msb == 31'({16{1'b1}})
        && prop == 6'b000111 && p == 4'd8 && !div_rst_n && bias_en == rst_n && bias_bypass && !sel_ref && force_dco
        && ref_lost && !lock && !start_err;
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $fdisplay(log_file, "FAIL %s at %0t ps", what, $time);
    end
  endtask

  // reset with no clock running, then released on the reference
  task automatic reset_sequence();
    #(REF_HALF / 2);
    rst_n = 1'b0;
    #1;
    check(outputs_known(), "unknown output in reset");
    check(reset_levels(), "outputs not at reset levels");
    repeat (2) begin
      #(2 * REF_HALF);
      ref_clk = 1'b1;
      #REF_HALF;
      ref_clk = 1'b0;
    end
    rst_n = 1'b1;
    // two edges of the synchroniser
    repeat (2) begin
      #REF_HALF;
      ref_clk = 1'b1;
      #REF_HALF;
      ref_clk = 1'b0;
    end
    check(reset_levels(), "outputs left reset levels inside the synchroniser");
  endtask

  int up_in, dn_in, we_in, addr_in, data_in, gap_in, reset_in, fields;
  int edges = 0;
  logic lost_seen;

  initial begin
    string path, out_path;
    rst_n = 1'b1;
    if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("log=%s", out_path))
      $fatal(1, "+stimulus and +log needed");
    stimulus = $fopen(path, "r");
    log_file = $fopen(out_path, "w");
    if (stimulus == 0 || log_file == 0)
      $fatal(1, "cannot open %s or %s", path, out_path);

    // power-up: every output known before any clock edge
    #1;
    rst_n = 1'b0;
    #1;
    check(outputs_known(), "unknown output at power-up");
    check(reset_levels(), "outputs not at reset levels at power-up");
    rst_n = 1'b1;
    #1;
    reset_sequence();
    $fdisplay(log_file, "reset");

    forever begin
      fields = $fscanf(stimulus, "%d %d %d %d %d %d %d\n", up_in, dn_in, we_in, addr_in, data_in,
                       gap_in, reset_in);
      if (fields != 7)
        break;
      if (reset_in != 0) begin
        reset_sequence();
        $fdisplay(log_file, "reset");
      end
      // a stopped reference, low
      #(gap_in * 2 * REF_HALF);
      up = up_in[0];
      dn = dn_in[0];
      cfg_we = we_in[0];
      cfg_addr = addr_in[1:0];
      cfg_wdata = data_in[7:0];
      #REF_HALF;
      lost_seen = dut.refmon.ref_lost_sync;
      ref_clk = 1'b1;
      #100;
      edges++;
      check(outputs_known(), "unknown output");
      check(thermometer(coarse) && thermometer({32'd0, fine_lsb}) && thermometer({32'd0, fine_msb})
            && thermometer({57'd0, prop}), "code not a thermometer code");
      $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                lost_seen, dut.refmon.ref_lost_sync, dut.seq.state, $countones(coarse),
                32 * $countones(fine_msb) + $countones(fine_lsb), $countones(prop), p, div_rst_n,
                bias_en, bias_bypass, sel_ref, lock, start_err, dut.track.acc, dut.track.kick, cfg_rdata,
                force_dco, ref_lost, dut.track.fine, dut.track.prop);
      #(REF_HALF - 100);
      ref_clk = 1'b0;
    end

    $fdisplay(log_file, "end %0d edges %0d errors", edges, errors);
    $fclose(log_file);
    $finish;
  end

endmodule
