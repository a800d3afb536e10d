// Ideal 9-bit back end with 1.5-bit correction

`timescale 1ps / 1fs

module benhold_backend
  import benhold_parameters::*;
(
  input  real  residue,
  input  logic signed [1:0] decision,
  input  logic read,
  output logic [9:0] code
);

  integer back, total;

  // Quantise the residue over +-VREF and add the stage's decision at half weight
  always @(negedge read) begin
    back = $floor((residue + VREF) / (2.0 * VREF) * 512.0);
    if (back < 0) back = 0;
    if (back > 511) back = 511;
    total = back + 256 * decision + 256;
    if (total < 0) total = 0;
    if (total > 1023) total = 1023;
    code = total[9:0];
  end

endmodule
