// MASH 1-1-1 modulator

module snorel_mash (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic [23:0]       fraction,
  output logic signed [3:0] y
);

  logic [23:0] acc1, acc2, acc3;
  logic        carry1, carry1_z1, carry1_z2;
  logic        carry2, carry2_z1, carry2_z2;
  logic        carry3, carry3_z1, carry3_z2;

  logic [24:0] sum1, sum2, sum3;

  // Add each stage's registered residue into the next. The stage outputs are one cycle apart,
  // so the carries are delayed by 2, 1 and 0 cycles to line up in the cancelling network.
  assign sum1 = {1'b0, acc1} + {1'b0, fraction};
  assign sum2 = {1'b0, acc2} + {1'b0, acc1};
  assign sum3 = {1'b0, acc3} + {1'b0, acc2};

  // Cancel the first two stages' quantisation noise
  assign y = $signed({3'b000, carry1_z2})
           + $signed({3'b000, carry2_z1}) - $signed({3'b000, carry2_z2})
           + $signed({3'b000, carry3}) - $signed({2'b00, carry3_z1, 1'b0}) + $signed({3'b000, carry3_z2});

  // Accumulate, and clear while the MASH is off
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {acc1, acc2, acc3} <= '0;
      {carry1, carry1_z1, carry1_z2} <= '0;
      {carry2, carry2_z1, carry2_z2} <= '0;
      {carry3, carry3_z1, carry3_z2} <= '0;
    end else if (!enable) begin
      {acc1, acc2, acc3} <= '0;
      {carry1, carry1_z1, carry1_z2} <= '0;
      {carry2, carry2_z1, carry2_z2} <= '0;
      {carry3, carry3_z1, carry3_z2} <= '0;
    end else begin
      {carry1, acc1} <= sum1;
      {carry2, acc2} <= sum2;
      {carry3, acc3} <= sum3;
      {carry1_z2, carry1_z1} <= {carry1_z1, carry1};
      {carry2_z2, carry2_z1} <= {carry2_z1, carry2};
      {carry3_z2, carry3_z1} <= {carry3_z1, carry3};
    end
  end

endmodule
