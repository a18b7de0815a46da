// Start-up logic reset testbench

`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic       REFCLK = 1'b0;
  logic       CLKDIV = 1'b1;
  logic       rst_n;
  logic       AMP_HI = 1'b0;
  logic       PHS = 1'b0;
  logic [7:0] reg_address = '0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_write_data = '0;
  logic [7:0] reg_read_data;
  logic [3:0] B;
  logic [7:0] D;
  logic [1:0] ICP;
  logic       OFS;
  logic       FORCE;
  logic [3:0] P;
  logic       LOCK;
  logic       PD;

  logic       clkdiv_running = 1'b0;
  int         unknown_total = 0;
  int         phases = 0;

  snorel_ctrl dut (.*);

  // REFCLK at 100 MHz, CLKDIV at 96 MHz when running
  always #5 REFCLK = !REFCLK;
  always #5.2 if (clkdiv_running) CLKDIV = !CLKDIV;

  // Phase monitor at the centre of its range, deciding 1 ns after each rising edge of REFCLK
  always @(posedge REFCLK) PHS <= #1 !PHS;

  function automatic int unknown_bits(input logic [29:0] bits);
    int count = 0;
    for (int index = 0; index < 30; index++)
      if (bits[index] !== 1'b0 && bits[index] !== 1'b1)
        count++;
    return count;
  endfunction

  // Count the unknown output bits of one phase
  task automatic check(input string phase);
    logic [29:0] bits;
    int          count;
    bits  = {reg_read_data, B, D, ICP, OFS, FORCE, P, LOCK, PD};
    count = unknown_bits(bits);
    unknown_total += count;
    phases++;
    $display("ctrl_reset_tb: %s: %0d unknown (B=%b D=%b ICP=%b OFS=%b FORCE=%b P=%b LOCK=%b PD=%b read=%b)",
             phase, count, B, D, ICP, OFS, FORCE, P, LOCK, PD, reg_read_data);
  endtask

  initial begin
    // Power up into reset with CLKDIV held high
    #1 rst_n = 1'b0;
    #100 check("reset, CLKDIV held high");

    // Hold CLKDIV low, then run it, still in reset
    CLKDIV = 1'b0;
    #100 check("reset, CLKDIV held low");
    clkdiv_running = 1'b1;
    #200 check("reset, CLKDIV running");

    // Release reset with CLKDIV held
    clkdiv_running = 1'b0;
    CLKDIV = 1'b1;
    #100 rst_n = 1'b1;
    #500 check("released, CLKDIV held");

    // Run CLKDIV, then reset again and stop it
    clkdiv_running = 1'b1;
    #500 check("released, CLKDIV running");
    rst_n = 1'b0;
    #2 clkdiv_running = 1'b0;
    #100 check("reset again, CLKDIV stopped");
    rst_n = 1'b1;
    #500 check("released again, CLKDIV stopped");

    // Release at eight phases of REFCLK, with CLKDIV running and then held high
    for (int held = 0; held < 2; held++) begin
      for (int step = 0; step < 8; step++) begin
        rst_n = 1'b0;
        clkdiv_running = !held;
        if (held)
          CLKDIV = 1'b1;
        #50;
        @(posedge REFCLK);
        #(step * 1.25) rst_n = 1'b1;
        #300;
        if (held)
          check($sformatf("released %0.2f ns after REFCLK rose, CLKDIV held", step * 1.25));
        else
          check($sformatf("released %0.2f ns after REFCLK rose, CLKDIV running", step * 1.25));
      end
    end

    $display("phases = %0d", phases);
    $display("unknown_outputs = %0d", unknown_total);
    $finish;
  end

endmodule
