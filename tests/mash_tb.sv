// MASH modulator testbench

`timescale 1ns / 1ps

module mash_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        load = 1'b0;
  logic        fractional = 1'b0;
  logic        sweep = 1'b0;
  logic [23:0] fraction = '0;
  logic [23:0] depth = '0;
  logic [15:0] step = '0;
  logic [3:0]  p;

  int unsigned cycles, start, word, depth_word, step_word, fractional_on, spread_on;
  string       path;
  int          out;

  snorel_modulator dut (.*);

  initial begin
    // Read the case
    if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("fraction=%d", word) ||
        !$value$plusargs("depth=%d", depth_word) || !$value$plusargs("step=%d", step_word) ||
        !$value$plusargs("fractional=%d", fractional_on) || !$value$plusargs("spread=%d", spread_on) ||
        !$value$plusargs("start=%d", start) || !$value$plusargs("out=%s", path)) begin
      $display("mash_tb: missing plusarg");
      $fatal(1);
    end
    out = $fopen(path, "w");
    if (out == 0) begin
      $display("mash_tb: cannot open %s", path);
      $fatal(1);
    end
    fraction = word[23:0];
    depth    = depth_word[23:0];
    step     = step_word[15:0];

    // Hold reset with the clock stopped
    #1 rst_n = 1'b0;
    #9 $fwrite(out, "reset %h\n", p);
    #10 rst_n = 1'b1;

    // Load the words on the first cycle, as the CLKDIV side does on a settings load. The load is set
    // ahead of the edge, because it selects the triangle's next state through logic.
    load = 1'b1;
    #2;

    // Clock the cycles, sampling P late in each one
    for (int k = 0; k < cycles; k++) begin
      if (k == start) begin
        fractional = fractional_on[0];
        sweep      = fractional_on[0] && spread_on[0];
      end
      clk = 1'b1;
      #4 clk = 1'b0;
      load = 1'b0;
      #3 $fwrite(out, "%h\n", p);
      #1;
    end

    $fwrite(out, "done %0d\n", cycles);
    $fclose(out);
    $finish;
  end

endmodule
