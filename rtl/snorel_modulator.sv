// Fractional modulus modulator

module snorel_modulator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        fractional,
  input  logic        sweep,
  input  logic [23:0] fraction,
  input  logic [23:0] depth,
  input  logic [15:0] step,
  output logic [3:0]  p
);

  logic [23:0]       swept;
  logic signed [3:0] y;
  logic [3:0]        code;

  // Sweep the fraction
  snorel_triangle triangle (
    .clk      (clk),
    .rst_n    (rst_n),
    .load     (load),
    .enable   (sweep),
    .top      (fraction),
    .depth    (depth),
    .step     (step),
    .fraction (swept)
  );

  // Modulate it
  snorel_mash mash (
    .clk      (clk),
    .rst_n    (rst_n),
    .enable   (fractional),
    .fraction (swept),
    .y        (y)
  );

  // Form the modulus word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= 4'd8;
    else if (fractional)
      code <= 4'(y + 4'sd7);
    else
      code <= 4'd8;
  end

  // Launch P on the falling edge so that the divider reads a settled word.
  // Keep this register plain, because its edge follows the divider's read window.
  // It resets to 0 rather than 8 so that all four bits map to one falling-edge cell with reset.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      p <= 4'd0;
    else
      p <= code;
  end

endmodule
