// Divided-clock domain of the start-up logic

module snorel_ctrl_div
  import snorel_ctrl_pkg::*;
(
  input  logic                  clkdiv,
  input  logic                  rst_n,
  input  logic                  count_clear,

  // Quasi-static settings and their load request
  input  logic                  load_request,
  input  logic [23:0]           fraction,
  input  logic [23:0]           depth,
  input  logic [15:0]           step,
  input  logic                  mash_on,
  input  logic                  spread,
  output logic                  load_ack,

  // Frequency count
  input  logic                  gate,
  output logic                  count_done,
  output logic [COUNT_BITS-1:0] count,

  // Reference monitor
  input  logic                  ref_toggle,
  output logic                  ref_lost,

  output logic [3:0]            p
);

  logic                  div_rst_n;
  logic                  count_rst_n;
  logic                  request_sync;
  logic                  gate_sync;
  logic                  toggle_sync;
  logic                  toggle_last;
  logic                  armed;
  logic                  counting;
  logic                  load;
  logic                  sweep;
  logic                  mash_held;
  logic                  spread_held;
  logic [4:0]            idle;
  logic [3:0]            alive;

  // Release both resets on CLKDIV
  snorel_ctrl_reset div_reset (.clk(clkdiv), .raw_n(rst_n), .rst_n(div_rst_n));
  snorel_ctrl_reset count_reset (.clk(clkdiv), .raw_n(rst_n && !count_clear), .rst_n(count_rst_n));

  // Synchronize the REFCLK signals
  snorel_ctrl_sync request_synchronizer (.clk(clkdiv), .rst_n(div_rst_n), .d(load_request), .q(request_sync));
  snorel_ctrl_sync toggle_synchronizer (.clk(clkdiv), .rst_n(div_rst_n), .d(ref_toggle), .q(toggle_sync));

  // The gate synchronizer resets high, so a window that was already open when the
  // counter left reset is never taken for a new one.
  snorel_ctrl_sync #(.RESET(1'b1)) gate_synchronizer (.clk(clkdiv), .rst_n(count_rst_n), .d(gate), .q(gate_sync));

  // Take a new settings set on the edge that acknowledges it. The REFCLK side holds the set from its request
  // until it sees this acknowledge, so the words have settled for three cycles. The load is a register of its
  // own, because it selects every register of the triangle.
  always_ff @(posedge clkdiv or negedge div_rst_n) begin
    if (!div_rst_n) begin
      load        <= 1'b0;
      load_ack    <= 1'b0;
      mash_held   <= 1'b0;
      spread_held <= 1'b0;
    end else begin
      load <= request_sync != load_ack && !load;
      if (load) begin
        load_ack    <= !load_ack;
        mash_held   <= mash_on;
        spread_held <= spread;
      end
    end
  end

  // Modulate the divider. The triangle takes the words only on a load, and starts again from the new top.
  // On a load it already takes the new mode, so that a sweep that stops makes no step after it.
  assign sweep = load ? mash_on && spread : mash_held && spread_held;

  snorel_modulator modulator (
    .clk        (clkdiv),
    .rst_n      (div_rst_n),
    .load       (load),
    .fractional (mash_held),
    .sweep      (sweep),
    .fraction   (fraction),
    .depth      (depth),
    .step       (step),
    .p          (p)
  );

  // Count CLKDIV cycles while the gate is open
  always_ff @(posedge clkdiv or negedge count_rst_n) begin
    if (!count_rst_n) begin
      armed      <= 1'b0;
      counting   <= 1'b0;
      count_done <= 1'b0;
      count      <= '0;
    end else if (!gate_sync) begin
      armed <= 1'b1;
      if (counting) begin
        counting   <= 1'b0;
        count_done <= 1'b1;
      end
    end else if (counting) begin
      if (count != '1)
        count <= count + 1'b1;
    end else if (armed) begin
      armed      <= 1'b0;
      counting   <= 1'b1;
      count_done <= 1'b0;
      count      <= COUNT_BITS'(1);
    end
  end

  // Watch the reference toggle
  always_ff @(posedge clkdiv or negedge div_rst_n) begin
    if (!div_rst_n) begin
      toggle_last <= 1'b0;
      idle        <= '0;
      alive       <= '0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      if (toggle_sync != toggle_last) begin
        idle <= '0;
        if (alive != '1)
          alive <= alive + 1'b1;
      end else if (idle != '1) begin
        idle <= idle + 1'b1;
      end

      if (idle >= 5'(REF_IDLE_LIMIT)) begin
        ref_lost <= 1'b1;
        alive    <= '0;
      end else if (alive == '1) begin
        ref_lost <= 1'b0;
      end
    end
  end

endmodule
