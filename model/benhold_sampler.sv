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

  // Plate voltage at last_time, and the input and its slope there
  real vplate = 0.0;
  real last_input = 0.0;
  real last_slope = 0.0;
  realtime last_time = 0.0;
  logic tracking = 1'b0;
  integer seed = 1;

  // Plate voltage a span after a point where it was `plate`, through the input network's time constant,
  // with the input moving linearly from `input_value` at `slope`
  function automatic real advanced(input real plate, input real input_value, input real slope,
                                   input real span_s);
    real lag;
    lag = slope * TAU_INPUT_S;
    return input_value + slope * span_s - lag + (plate - input_value + lag) * $exp(-span_s / TAU_INPUT_S);
  endfunction

  // Start tracking from the plates' last charge
  always @(posedge track) begin
    tracking = 1'b1;
    last_time = $realtime;
    last_input = vin;
    last_slope = 0.0;
  end

  // Follow each input step exactly, the input taken as linear between steps
  // The input moves in steps of a fixed grid, so the solution is exact for a piecewise-linear input and
  // puts no grid phase into the sampling instant.
  always @(vin) if (tracking && $realtime > last_time) begin
    last_slope = (vin - last_input) / (($realtime - last_time) * 1.0e-12);
    vplate = advanced(vplate, last_input, last_slope, ($realtime - last_time) * 1.0e-12);
    last_input = vin;
    last_time = $realtime;
  end

  // Freeze the charge when the bottom-plate switch opens
  // The switch turns off TURN_OFF_S after p1e crosses half the supply, which can be before that crossing,
  // so the instant is timed from the rising edge of p1e. The input's last slope carries the plates over the
  // part of a grid step since its last move. The switch injects a fixed charge and a part that follows the
  // input. The noise is the whole input-referred estimate, drawn once a conversion from a fixed seed.
  always @(posedge track) begin
    #((SAMPLE_S + TURN_OFF_S - TRACK_START_S) * 1.0e12);
    vplate = advanced(vplate, last_input, last_slope, ($realtime - last_time) * 1.0e-12);
    last_input += last_slope * ($realtime - last_time) * 1.0e-12;
    last_time = $realtime;
    tracking = 1'b0;
    vsampled = vplate + INJECTION_OFFSET_V + INJECTION_GAIN * vplate;
    if (noisy) vsampled += NOISE_INPUT_V * $dist_normal(seed, 0, 1000000) * 1.0e-6;
  end

endmodule
