`timescale 1ps / 1ps

module moisa_cosim_tb #(
  parameter int N           = 24,
  parameter int KP          = 4,
  parameter int KI          = 5,
  parameter int START_STATE = 0,
  parameter int START_BAND  = 32,
  parameter int START_ACC   = 512 * 1024,
  parameter int STOP_REVERSALS = 0,
  parameter int STOP_ROOM      = 2
);

  localparam int REF_HALF = 2000;
  localparam int MON_HALF = 2650;

  logic [4:0]  din = 5'b00010;
  logic [31:0] dout0, dout1, dout2, dout3, dout4;
  logic [18:0] dout5;
  logic [178:0] dout;

  moisa_cosim #(
    .N           (N),
    .KP          (KP),
    .KI          (KI),
    .START_STATE (START_STATE),
    .START_BAND  (START_BAND),
    .START_ACC   (START_ACC),
    .STOP_REVERSALS (STOP_REVERSALS),
    .STOP_ROOM   (STOP_ROOM)
  ) wrapper (.*);

  assign dout = {dout5, dout4, dout3, dout2, dout1, dout0};

  always #MON_HALF din[4] = ~din[4];

  int log_file, edges;
  logic [31:0] lfsr = 32'hace1;
  logic released;

  initial begin
    string path;
    if (!$value$plusargs("log=%s", path) || !$value$plusargs("edges=%d", edges))
      $fatal(1, "+log and +edges needed");
    log_file = $fopen(path, "w");

    // levels before the first edge
    #(REF_HALF / 2);
    $fdisplay(log_file, "preset %b", dout);
    din[1] = 1'b0;
    #(REF_HALF / 2);
    din[1] = 1'b1;

    for (int k = 0; k < edges; k++) begin
      lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
      din[2] = lfsr[0];
      din[3] = lfsr[3] & ~lfsr[0];
      #REF_HALF;
      released = wrapper.dut.reset_n;
      $fdisplay(log_file, "in %0d %0d %0d %0d", released, wrapper.dut.refmon.ref_lost_sync,
                din[2], din[3]);
      din[0] = 1'b1;
      #100;
      $fdisplay(log_file, "out %b", dout);
      #(REF_HALF - 100);
      din[0] = 1'b0;
    end
    $fdisplay(log_file, "end");
    $fclose(log_file);
    $finish;
  end

endmodule
