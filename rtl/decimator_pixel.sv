// Decimator pixel

module decimator_pixel (
  input  logic serial_clock,
  input  logic reset_n,
  input  logic modulator_bit,
  input  logic coefficient,
  input  logic sample,
  input  logic last_slot,
  input  logic readout,
  output logic value
);

  localparam int WIDTH = 19;

  logic sampled, held, carry;
  logic sum, carry_out;
  logic gated_clock;
  logic [WIDTH-1:0] accumulator;

  // Sample the bit in p2 and hold it through the next clock
  always_ff @(posedge serial_clock or negedge reset_n)
    if (!reset_n) begin
      sampled <= 1'b0;
      held <= 1'b0;
    end else begin
      if (sample) sampled <= modulator_bit;
      if (last_slot) held <= sampled;
    end

  // Add one bit of the coefficient
  assign sum = accumulator[0] ^ coefficient ^ carry;
  assign carry_out = (accumulator[0] & coefficient) | (carry & (accumulator[0] ^ coefficient));

  // Clear the carry in the last slot and during readout
  always_ff @(posedge serial_clock or negedge reset_n)
    if (!reset_n) carry <= 1'b0;
    else carry <= carry_out & held & !readout & !last_slot;

  // Clock the accumulator for a one or a readout, never in the last slot
  clock_gate gate (
    .clock      (serial_clock),
    .enable     ((held | readout) & !last_slot),
    .gated_clock(gated_clock)
  );

  // Circulate the word, or shift it out and zeros in during readout
  always_ff @(posedge gated_clock or negedge reset_n)
    if (!reset_n) accumulator <= '0;
    else accumulator <= {sum & !readout, accumulator[WIDTH-1:1]};

  assign value = accumulator[0];

endmodule
