// Clock gate

module clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

`ifdef SG13G2
  sg13g2_lgcp_1 kit_gate (
    .CLK (clock),
    .GATE(enable),
    .GCLK(gated_clock)
  );
`else
  logic enable_latched;

  // Hold the enable while the clock is high
  always_latch
    if (!clock) enable_latched = enable;

  assign gated_clock = clock & enable_latched;
`endif

endmodule
