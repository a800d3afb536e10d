// MDAC charge and DAC

`timescale 1ps / 1fs

module benhold_mdac
  import benhold_parameters::*;
(
  input  real        vsampled,   // input charge on Cs and Cf, as a voltage
  input  real        vout,
  input  logic       hold,
  input  logic       dac,
  input  logic signed [1:0] decision,
  output real        target      // output with infinite OTA gain
);

  // Voltage on the free plates of Cs, the output in the hold, the reference after the dac edge
  real vplates = 0.0;
  real follow = 1.0 - $exp(-STEP_PS * 1.0e-12 / TAU_REFERENCE_S);

  // Keep the plates on the output through the hold
  always @(vout) if (hold) vplates = vout;

  // Follow the references through their source and switch resistance
  // VREF_DAC is the reference difference less the flash ladder's drop across the sources.
  always begin
    @(posedge dac);
    while (dac) begin
      vplates += (decision * VREF_DAC - vplates) * follow;
      #(STEP_PS);
    end
  end

  // Charge on the summing node shared over Cs and Cf
  always_comb
    target = hold ? vsampled : (1.0 + CS_OVER_CF) * vsampled - CS_OVER_CF * vplates;

endmodule
