// Netlist for the flip-flop count: 3 flip-flops, 1 clock gate, 2 other cells
module snorel_ctrl (REFCLK, D, Q);
  input REFCLK;
  input D;
  output Q;
  wire gated;
  wire a;
  wire b;
  sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.CLK(REFCLK), .D(D), .RESET_B(D), .Q(a));
  sky130_fd_sc_hd__dfstp_2 \count[1]$_DFF_PN1_  (.CLK(gated), .D(a), .SET_B(D), .Q(b));
  sky130_fd_sc_hd__edfxtp_1 hold (.CLK(REFCLK), .D(b), .DE(D), .Q(Q));
  sky130_fd_sc_hd__dlclkp_1 \sequencer.calibration_gate.gate  (.CLK(REFCLK), .GATE(D), .GCLK(gated));
  sky130_fd_sc_hd__buf_2 place1 (.A(a), .X(b));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
