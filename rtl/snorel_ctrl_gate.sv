// Clock gate

module snorel_ctrl_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  // Use the kit's integrated clock gate, which the stock flow times and CTS builds through
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  // Hold the enable over the high phase, as the cell's latch does
  logic enable_held;

  always_ff @(negedge clk)
    enable_held <= enable;

  assign gated_clk = clk & enable_held;
`endif

endmodule
