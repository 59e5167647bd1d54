`timescale 1ps / 1ps

module moisa_refmon_tb #(
  parameter int MON_PERIOD = 5300,
  parameter int MON_DELAY  = 0,
  parameter int RUN_EDGES  = 8000,
  parameter int STOPS      = 4
);

  localparam int REF_PERIOD = 4000;
  localparam int STOP_EDGES = 24;

  logic ref_clk = 1'b0;
  logic mon_clk = 1'b0;
  logic rst_n = 1'b1;
  logic reset_n;
  logic ref_lost, ref_lost_sync;

  // the reference domain's own reset is held released here
  assign reset_n = rst_n;

  moisa_refmon dut (.*);

  initial begin
    #(MON_DELAY);
    forever #(MON_PERIOD / 2) mon_clk = ~mon_clk;
  end

  always @(ref_lost) $display("lost %0d at %0t", ref_lost, $time);
  always @(ref_lost_sync) $display("sync %0d at %0t", ref_lost_sync, $time);
  always @(posedge ref_clk) $display("ref at %0t", $time);

  task automatic reference_edges(input int count);
    repeat (count) begin
      #(REF_PERIOD / 2);
      ref_clk = 1'b1;
      #(REF_PERIOD / 2);
      ref_clk = 1'b0;
    end
  endtask

  initial begin
    // reset falls between reference edges
    #1000;
    rst_n = 1'b0;
    #1500;
    $display("reset %0d %0d at %0t", ref_lost, ref_lost_sync, $time);
    rst_n = 1'b1;
    reference_edges(RUN_EDGES);

    // each run is a few edges longer, so every stop meets the monitor at another phase
    for (int stop = 0; stop < STOPS; stop++) begin
      if (stop % 2 == 0) begin
        #(REF_PERIOD / 2);
        ref_clk = 1'b1;
        $display("stop high at %0t", $time);
        #(STOP_EDGES * REF_PERIOD + REF_PERIOD / 2);
        ref_clk = 1'b0;
      end else begin
        $display("stop low at %0t", $time);
        #(STOP_EDGES * REF_PERIOD);
      end
      $display("start at %0t", $time);
      reference_edges(RUN_EDGES + 7 * stop + 3);
    end
    $display("done at %0t", $time);
    $finish;
  end

endmodule
