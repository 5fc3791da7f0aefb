// Coefficient generator

module coefficient_generator (
  input  logic serial_clock,
  input  logic reset_n,
  output logic clk,
  output logic reset,
  output logic readout,
  output logic coefficient,
  output logic sample,
  output logic last_slot
);

  localparam int SLOTS = 20;
  localparam int TAPS = 1024;
  localparam int SAMPLE_SLOT = 14;

  logic [4:0] slot, next_slot;
  logic [9:0] tap;
  logic [9:0] weight;
  logic [9:0] shift;

  assign next_slot = (slot == 5'(SLOTS - 1)) ? 5'd0 : slot + 5'd1;

  // Form min(tap, 1024 - tap)
  assign weight = tap[9] ? 10'd0 - tap : tap;

  // Count slots and decode the per-slot strobes
  always_ff @(posedge serial_clock or negedge reset_n)
    if (!reset_n) begin
      slot <= 5'd0;
      clk <= 1'b1;
      sample <= 1'b0;
      last_slot <= 1'b0;
    end else begin
      slot <= next_slot;
      clk <= next_slot < 5'(SLOTS / 2);
      sample <= next_slot == 5'(SAMPLE_SLOT);
      last_slot <= next_slot == 5'(SLOTS - 1);
    end

  // Count taps and stream the coefficient least significant bit first
  // The weight loaded at the end of tap k is streamed during tap k + 1, which is when the pixels add bit k.
  always_ff @(posedge serial_clock or negedge reset_n)
    if (!reset_n) begin
      tap <= 10'd0;
      reset <= 1'b1;
      shift <= 10'd0;
    end else if (last_slot) begin
      tap <= tap + 10'd1;
      reset <= tap == 10'(TAPS - 1);
      shift <= weight;
    end else begin
      shift <= shift >> 1;
    end

  assign readout = reset;
  assign coefficient = shift[0];

endmodule
