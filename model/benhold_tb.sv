// Benhold stage 1 model testbench

`timescale 1ps / 1fs

module benhold_tb;
  import benhold_parameters::*;

  localparam real PERIOD_S = 100.0e-9;
  // The benches' clock starts its 100 ps edge at 5 ns, and every phase time is measured from its
  // half-swing crossing 50 ps later, so the model's edge is placed there to sample the sine on time.
  localparam real CLOCK_DELAY_S = 5.05e-9;
  // Staircase levels change this long into the amplify phase, as in the transistor benches
  localparam real LEVEL_CHANGE_S = 20.0e-9;

  logic clk = 1'b0;
  logic noisy = 1'b0;
  real vin = 0.0;
  wire real vout;
  wire dhi, dlo, track, strobe, read;
  wire [9:0] code;

  benhold_stage stage (.clk, .vin, .noisy, .vout, .dhi, .dlo, .track, .strobe, .read, .code);

  string levels_file, out_file;
  real levels[$];
  real level, frequency, amplitude, sampled, sampled_time, held, residue;
  logic high, low;
  integer conversions, handle, out, count, done;

  // Clock, high for the first half of each period
  initial begin
    #(CLOCK_DELAY_S * 1.0e12);
    forever begin
      clk = 1'b1;
      #(PERIOD_S * 0.5e12) clk = 1'b0;
      #(PERIOD_S * 0.5e12);
    end
  end

  // Stimulus, a staircase of levels or a sine
  initial begin
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "benhold_tb: +out=FILE is required");
    out = $fopen(out_file, "w");
    if (out == 0) $fatal(1, "benhold_tb: cannot write %s", out_file);

    noisy = $test$plusargs("noise");
    if ($value$plusargs("levels=%s", levels_file)) begin
      handle = $fopen(levels_file, "r");
      if (handle == 0) $fatal(1, "benhold_tb: cannot read %s", levels_file);
      while ($fscanf(handle, "%f", level) == 1) levels.push_back(level);
      $fclose(handle);
      if (levels.size() == 0) $fatal(1, "benhold_tb: no levels in %s", levels_file);
      conversions = levels.size();
      $display("benhold_tb: %0d levels from %s", conversions, levels_file);
      vin = levels[0];
      for (int index = 1; index < conversions; index++) begin
        #((CLOCK_DELAY_S + 0.5 * PERIOD_S + (index - 1) * PERIOD_S + LEVEL_CHANGE_S) * 1.0e12 - $realtime);
        vin = levels[index];
      end
    end else begin
      if (!$value$plusargs("frequency=%f", frequency) || !$value$plusargs("amplitude=%f", amplitude)
          || !$value$plusargs("conversions=%d", conversions))
        $fatal(1, "benhold_tb: give +levels=FILE, or +frequency, +amplitude and +conversions");
      $display("benhold_tb: %0d conversions of a %g V sine at %g Hz", conversions, amplitude, frequency);
      // Move the input only while the plates track it
      // It keeps moving for ten steps after p1e falls, as the bottom-plate switch can open up to that
      // much later. Its steps fall half a step after the phase edges, so that none lands on one.
      forever begin
        @(posedge track);
        #(STEP_PS / 2.0);
        while (track) begin
          vin = amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-12);
          #(STEP_PS);
        end
        repeat (10) begin
          vin = amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-12);
          #(STEP_PS);
        end
      end
    end
  end

  // Record each conversion when P2E falls
  initial count = 0;
  always @(negedge track) begin
    sampled = vin;
    sampled_time = $realtime * 1.0e-12;
  end
  always @(posedge strobe) held = vout;
  // The back end latches its code on the same edge, so its code is taken a picosecond later
  always @(negedge read) begin
    residue = vout;
    high = dhi;
    low = dlo;
    #1;
    $fdisplay(out, "%0d %.12e %.9e %.9e %.9e %0d %0d %0d", count, sampled_time, sampled, held, residue, high, low,
              code);
    count++;
    if (count == conversions) begin
      $fclose(out);
      $display("benhold_tb: wrote %0d conversions to %s", count, out_file);
      $finish;
    end
  end

endmodule
