// Benhold stage 1 model

`timescale 1ps / 1fs

module benhold_stage (
  input  logic clk,
  input  real  vin,
  input  logic noisy,
  output real  vout,
  output logic dhi,
  output logic dlo,
  output logic track,
  output logic strobe,
  output logic read,
  output logic [9:0] code
);

  logic hold, amplify, dac;
  logic signed [1:0] decision;
  real vsampled, target;

  benhold_phases phases (.clk, .track, .hold, .amplify, .strobe, .dac, .read);
  benhold_sampler sampler (.vin, .track, .noisy, .vsampled);
  benhold_mdac mdac (.vsampled, .vout, .hold, .dac, .decision, .target);
  benhold_loop loop (.amplify, .hold, .target, .vout);
  benhold_flash flash (.vout, .track, .strobe, .dhi, .dlo, .decision);
  benhold_backend backend (.residue(vout), .decision, .read, .code);

endmodule
