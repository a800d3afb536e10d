// 1.5-bit flash and decision latches

`timescale 1ps / 1fs

module benhold_flash
  import benhold_parameters::*;
(
  input  real  vout,
  input  logic track,          // latches preset to D = 0 while sampling
  input  logic strobe,
  output logic dhi,
  output logic dlo,
  output logic signed [1:0] decision
);

  real held;

  // Regeneration time from the overdrive
  // A comparator that has not decided by the dac edge leaves D = 0 until it does, and then moves
  // DHI, DLO and the DAC selects together.
  function automatic real decision_time(input real overdrive);
    real settle;
    settle = DECIDE_1MV_S + DECIDE_TAU_S * $ln(1.0e-3 / ($abs(overdrive) + 1.0e-12));
    return settle > DECIDE_MIN_S ? settle : DECIDE_MIN_S;
  endfunction

  initial begin
    dhi = 1'b0;
    dlo = 1'b1;
  end

  always @(posedge track) begin
    dhi = 1'b0;
    dlo = 1'b1;
  end

  always @(posedge strobe) begin
    held = vout;
    fork
      if (held > THRESHOLD_HIGH_V) #(decision_time(held - THRESHOLD_HIGH_V) * 1.0e12) if (strobe) dhi = 1'b1;
      if (held < -THRESHOLD_LOW_V) #(decision_time(held + THRESHOLD_LOW_V) * 1.0e12) if (strobe) dlo = 1'b0;
    join_none
  end

  always_comb decision = $signed({1'b0, dhi}) + $signed({1'b0, dlo}) - 2'sd1;

endmodule
