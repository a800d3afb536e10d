// OTA in its feedback network

`timescale 1ps / 1fs

module benhold_loop
  import benhold_parameters::*;
(
  input  logic amplify,    // loop closed, outputs released from their short
  input  logic hold,       // unity feedback, else the amplify network
  input  real  target,     // output the charge on the summing node asks for, with infinite gain
  output real  vout
);

  real vgate = 0.0;
  real vloop = 0.0;
  real tail = 0.0;
  real last_target = 0.0;
  real tail_decay = $exp(-STEP_PS * 1.0e-12 / TAIL_TAU_S);
  real beta, crossover, margin, pole, integrator, follow, gain;
  logic network = 1'bx;

  // Input the OTA needs to hold its output, offset and compression included
  function automatic real needed_input(input real v);
    return OTA_INPUT_0_V + v * (OTA_INPUT_1 + v * (OTA_INPUT_2 + v * OTA_INPUT_3));
  endfunction

  initial vout = 0.0;

  // Set the loop up for the hold or for the amplify network
  task automatic configure(input logic unity);
    network = unity;
    beta = unity ? BETA_HOLD : BETA_AMPLIFY;
    crossover = 2.0 * PI * (unity ? CROSSOVER_HOLD_HZ : CROSSOVER_AMPLIFY_HZ);
    margin = PI / 180.0 * (unity ? PHASE_MARGIN_HOLD_DEG : PHASE_MARGIN_AMPLIFY_DEG);
    pole = crossover * $tan(margin);
    integrator = crossover / $sin(margin);
    follow = 1.0 - $exp(-pole * STEP_PS * 1.0e-12);
    gain = integrator / beta * LINEAR_RANGE_V * STEP_PS * 1.0e-12;
  endtask

  // Two-pole loop with a slewing input stage
  // The loop gain is an integrator that crosses unity at the measured crossover, and a second pole
  // placed where the measured phase margin puts it. The input stage saturates as a tanh.
  // After each step of the amplify target the output also lags by a share of the step that decays
  // more slowly than the two poles give. Share and time constant are fitted to the step bench; the
  // tail is left out of the hold, which no bench fits.
  always begin
    @(posedge amplify);
    last_target = target;
    while (amplify) begin
      if (hold !== network) configure(hold);
      vgate += (beta * (target - vloop) - vgate) * follow;
      vloop += gain * $tanh((vgate - needed_input(vloop)) / LINEAR_RANGE_V);
      tail = tail * tail_decay - (hold ? 0.0 : TAIL_SHARE * (target - last_target));
      last_target = target;
      vout = vloop + tail;
      #(STEP_PS);
    end

    // Outputs shorted and summing nodes at VCMX while sampling
    vloop = 0.0;
    vgate = 0.0;
    tail = 0.0;
    vout = 0.0;
  end

endmodule
