`timescale 1ps / 1ps

module moisa_refmon_tb #(
  parameter int MON_PERIOD = 5300
);

  localparam int REF_PERIOD = 4000;

  logic ref_clk = 1'b0;
  logic mon_clk = 1'b0;
  logic rst_n = 1'b1;
  logic reset_n;
  logic ref_lost, ref_lost_sync;
  logic running = 1'b1;

  // the reference domain's own reset is held released here
  assign reset_n = rst_n;

  moisa_refmon dut (.*);

  always #(MON_PERIOD / 2) mon_clk = ~mon_clk;

  always begin
    #(REF_PERIOD / 2);
    if (running)
      ref_clk = 1'b1;
    #(REF_PERIOD / 2);
    ref_clk = 1'b0;
  end

  always @(ref_lost) $display("lost %0d at %0t", ref_lost, $time);
  always @(ref_lost_sync) $display("sync %0d at %0t", ref_lost_sync, $time);
  always @(posedge ref_clk) $display("ref at %0t", $time);

  initial begin
    // reset and stop times fall between reference edges
    #1000;
    rst_n = 1'b0;
    #1500;
    $display("reset %0d %0d at %0t", ref_lost, ref_lost_sync, $time);
    rst_n = 1'b1;
    #(100 * REF_PERIOD);
    running = 1'b0;
    $display("stop at %0t", $time);
    #(30 * REF_PERIOD);
    running = 1'b1;
    $display("start at %0t", $time);
    #(100 * REF_PERIOD);
    $display("done at %0t", $time);
    $finish;
  end

endmodule
