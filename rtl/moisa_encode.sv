module moisa_encode #(
  parameter int UNITS = 63,
  parameter int BITS  = 6
) (
  input  logic [BITS-1:0]  count,
  output logic [UNITS-1:0] units
);

  always_comb begin
    for (int k = 0; k < UNITS; k++)
      units[k] = k < int'(count);
  end

endmodule
