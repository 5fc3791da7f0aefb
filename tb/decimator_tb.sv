// Decimator testbench

`timescale 1ns / 1ps

module decimator_tb;

  localparam int TAPS = 1024;
  localparam int SLOTS = 20;
  localparam int WIDTH = 19;
  localparam int MAX_FRAMES = 64;
  localparam int BIT_SLOT = 1;
  localparam real PERIOD = 1000.0 / 20.48;

  logic serial_clock = 1'b0;
  logic reset_n = 1'b0;
  logic modulator_bit = 1'b0;
  logic clk, reset, value;

  logic bits [0:MAX_FRAMES*TAPS-1];
  logic [WIDTH-1:0] expected [0:MAX_FRAMES-1];
  logic [WIDTH-1:0] word;
  string vectors, results;
  int frames, frame, tap, slot;
  int mismatched, unknown, pattern_errors;

  decimator dut (.*);

  always #(PERIOD / 2) serial_clock = !serial_clock;

  initial begin
    // Read the bitstream and the model's frame values
    if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("expected=%s", results)
        || !$value$plusargs("frames=%d", frames))
      $fatal(1, "decimator_tb: give +vectors=FILE +expected=FILE +frames=N");
    if (frames < 1 || frames > MAX_FRAMES)
      $fatal(1, "decimator_tb: %0d frames, at most %0d", frames, MAX_FRAMES);
    for (int index = 0; index < frames; index++) expected[index] = 'x;
    $readmemb(vectors, bits, 0, frames * TAPS - 1);
    $readmemh(results, expected, 0, frames - 1);
    for (int index = 0; index < frames; index++)
      if ($isunknown(expected[index])) $fatal(1, "decimator_tb: no expected value for frame %0d", index);

    // Release reset in the middle of slot 0 of tap 0
    repeat (3) @(negedge serial_clock);
    reset_n = 1'b1;
    mismatched = 0;
    pattern_errors = 0;

    // Walk every slot of every frame and of the last readout clock
    for (int clock = 0; clock <= frames * TAPS; clock++) begin
      frame = clock / TAPS;
      tap = clock % TAPS;
      for (slot = 0; slot < SLOTS; slot++) begin
        // Check the modulator clock and reset
        if (clk !== (slot < SLOTS / 2) || reset !== (tap == 0)) pattern_errors++;

        // Change the bit early in p1, as the modulator does
        if (slot == BIT_SLOT) modulator_bit = clock < frames * TAPS ? bits[clock] : 1'b0;

        // Read the last frame out in tap 0, least significant bit first
        if (tap == 0 && frame > 0 && slot < WIDTH) word[slot] = value;
        if (tap == 0 && frame > 0 && slot == WIDTH - 1) begin
          unknown = $isunknown(word);
          if (unknown || word !== expected[frame - 1] || pattern_errors) begin
            mismatched++;
            $display("frame %0d: read %05h, model %05h, %0d clock or reset errors: mismatch",
                     frame - 1, word, expected[frame - 1], pattern_errors);
          end else begin
            $display("frame %0d: read %05h, model %05h", frame - 1, word, expected[frame - 1]);
          end
          pattern_errors = 0;
        end
        @(negedge serial_clock);
      end
    end

    $display("decimator_tb: %0d words, %0d mismatched", frames, mismatched);
    $finish;
  end

endmodule
