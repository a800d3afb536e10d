// Bottom-plate sampler

`timescale 1ps / 1fs

module benhold_sampler
  import benhold_parameters::*;
(
  input  real  vin,        // differential input at the source
  input  logic track,      // p1e: plates follow the input while high
  input  logic noisy,      // add the sampled and amplifier noise of the noise estimate
  output real  vsampled    // differential charge on the plates, as a voltage
);

  real vplate = 0.0;
  integer seed = 1;
  real follow = 1.0 - $exp(-STEP_PS * 1.0e-12 / TAU_INPUT_S);

  // Track through the source and switch resistance into the plates
  always begin
    @(posedge track);
    while (track) begin
      vplate += (vin - vplate) * follow;
      #(STEP_PS);
    end
  end

  // Freeze the charge when the bottom plate opens
  // The bottom-plate switch injects a fixed charge and a part that follows the input. The noise is
  // the whole input-referred estimate, drawn once a conversion from a fixed seed.
  always @(negedge track) begin
    vsampled = vplate + INJECTION_OFFSET_V + INJECTION_GAIN * vplate;
    if (noisy) vsampled += NOISE_INPUT_V * $dist_normal(seed, 0, 1000000) * 1.0e-6;
  end

endmodule
