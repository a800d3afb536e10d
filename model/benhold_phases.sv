// Stage phases

`timescale 1ps / 1fs

module benhold_phases
  import benhold_parameters::*;
(
  input  logic clk,
  output logic track,      // p1e
  output logic hold,       // Cs halves on the output
  output logic amplify,    // p2
  output logic strobe,
  output logic dac,
  output logic read        // p2e, the residue is read as it falls
);

  initial begin
    track = 1'b0;
    hold = 1'b0;
    amplify = 1'b0;
    strobe = 1'b0;
    dac = 1'b0;
    read = 1'b0;
  end

  // Time every edge of a conversion from the rising clock edge that starts it
  // The amplify phase ends in the next clock period.
  always @(posedge clk) begin
    fork
      #(TRACK_START_S * 1.0e12) track = 1'b1;
      #(SAMPLE_S * 1.0e12) track = 1'b0;
      #(AMPLIFY_START_S * 1.0e12) begin amplify = 1'b1; hold = 1'b1; read = 1'b1; end
      #((AMPLIFY_START_S + HOLD_DELAY_S) * 1.0e12) begin hold = 1'b0; strobe = 1'b1; end
      #((AMPLIFY_START_S + HOLD_DELAY_S + DECISION_DELAY_S) * 1.0e12) dac = 1'b1;
      #(READ_S * 1.0e12) read = 1'b0;
      #(AMPLIFY_END_S * 1.0e12) begin amplify = 1'b0; strobe = 1'b0; dac = 1'b0; end
    join_none
  end

endmodule
