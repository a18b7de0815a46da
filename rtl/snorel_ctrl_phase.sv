// Phase monitor count

module snorel_ctrl_phase
  import snorel_ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  input  logic       phs,
  input  logic       gate,
  input  logic       offset,
  input  logic [7:0] level_tolerance,
  input  logic [7:0] change_tolerance,

  output logic       steady
);

  // Ones that the monitor gives in a lock window with the offset current off and on: W / 2 and W (1/2 + 1/8),
  // because the offset sink is an eighth of the pump current and holds UP ahead by T / 8
  localparam logic [10:0] ONES_CENTRE = 11'(LOCK_WINDOW / 2);
  localparam logic [10:0] ONES_OFFSET = 11'(LOCK_WINDOW / 2 + LOCK_WINDOW / 8);

  logic        phs_sync;
  logic        gate_last;
  logic [10:0] ones;
  logic [10:0] ones_window;
  logic [10:0] ones_previous;
  logic [10:0] expected;
  logic        judge;
  logic [10:0] level_error;
  logic [10:0] change_error;

  // PHS comes from a clocked comparator in the analog top
  snorel_ctrl_sync phs_synchronizer (.clk(clk), .rst_n(rst_n), .d(phs), .q(phs_sync));

  // Count the ones while the frequency count's gate is open, and keep the last two windows
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gate_last     <= 1'b0;
      ones          <= '0;
      ones_window   <= '0;
      ones_previous <= '0;
      judge         <= 1'b0;
    end else begin
      gate_last <= gate;
      judge     <= 1'b0;
      if (gate && !gate_last)
        ones <= 11'(phs_sync);
      else if (gate)
        ones <= ones + 11'(phs_sync);
      if (!gate && gate_last) begin
        ones_window   <= ones;
        ones_previous <= ones_window;
        judge         <= 1'b1;
      end
    end
  end

  // Judge the window against the offset current's prediction and against the window before. The verdict
  // is ready two cycles after the gate closes, well before the sequencer reads it with the frequency count.
  assign expected     = offset ? ONES_OFFSET : ONES_CENTRE;
  assign level_error  = ones_window >= expected ? ones_window - expected : expected - ones_window;
  assign change_error = ones_window >= ones_previous ? ones_window - ones_previous : ones_previous - ones_window;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      steady <= 1'b0;
    else if (judge)
      steady <= level_error <= 11'(level_tolerance) && change_error <= 11'(change_tolerance);
  end

endmodule
