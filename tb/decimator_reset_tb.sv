// Decimator reset test

`timescale 1ns / 1ps

module decimator_reset_tb;

  localparam int TAPS = 1024;
  localparam int SLOTS = 20;
  localparam real PERIOD = 1000.0 / 20.48;

  logic serial_clock = 1'b0;
  logic reset_n = 1'b1;
  logic modulator_bit = 1'bx;
  logic clk, reset, value;
  logic checking = 1'b0;
  int samples = 0;
  int unknown = 0;
  int seed = 7;

  decimator dut (.*);

  always #(PERIOD / 2) serial_clock = !serial_clock;

  // Watch the outputs and the nets from the generator to the pixel
  wire [6:0] watched = {clk, reset, value, dut.readout, dut.coefficient, dut.sample, dut.last_slot};

  // Count unknown values at every falling edge once reset has been asserted
  always @(negedge serial_clock)
    if (checking)
      for (int index = 0; index < $bits(watched); index++) begin
        samples++;
        if ($isunknown(watched[index])) begin
          unknown++;
          if (unknown <= 10) $display("%t: output %0d unknown", $time, index);
        end
      end

  // Drive a known random bit early in every p1
  always @(posedge clk)
    if (reset_n) #(2 * PERIOD) modulator_bit = $random(seed);

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Start from the power-up state, then assert reset
    repeat (2) @(negedge serial_clock);
    #(PERIOD / 4) reset_n = 1'b0;
    #(PERIOD / 4) checking = 1'b1;
    repeat (3) @(negedge serial_clock);
    reset_n = 1'b1;
    $display("decimator_reset_tb: reset released at %t", $time);

    // Run two frames and their readout, then reset again in the middle of an addition
    repeat ((2 * TAPS + 1) * SLOTS) @(negedge serial_clock);
    repeat (5 * SLOTS + 3) @(negedge serial_clock);
    #(PERIOD / 4) reset_n = 1'b0;
    repeat (2) @(negedge serial_clock);
    reset_n = 1'b1;
    $display("decimator_reset_tb: reset again at %t", $time);
    repeat ((TAPS + 1) * SLOTS) @(negedge serial_clock);

    $display("decimator_reset_tb: %0d output samples, %0d unknown", samples, unknown);
    $finish;
  end

endmodule
