// Reset synchronizer

module snorel_ctrl_reset (
  input  logic clk,
  input  logic raw_n,
  output logic rst_n
);

  logic held;

  // Assert at once, release on the second clock edge
  always_ff @(posedge clk or negedge raw_n) begin
    if (!raw_n) begin
      held  <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      held  <= 1'b1;
      rst_n <= held;
    end
  end

endmodule
