// Decimator with one pixel

module decimator (
  input  logic serial_clock,
  input  logic reset_n,
  input  logic modulator_bit,
  output logic clk,
  output logic reset,
  output logic value
);

  logic readout, coefficient, sample, last_slot;

  coefficient_generator generator (
    .serial_clock,
    .reset_n,
    .clk,
    .reset,
    .readout,
    .coefficient,
    .sample,
    .last_slot
  );

  decimator_pixel pixel (
    .serial_clock,
    .reset_n,
    .modulator_bit,
    .coefficient,
    .sample,
    .last_slot,
    .readout,
    .value
  );

endmodule
