// Frequency count window on REFCLK

module snorel_ctrl_count
  import snorel_ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  // Request and result
  input  logic                  start,
  input  logic                  long_window,
  input  logic                  abort,
  output logic                  finished,
  output logic                  timed_out,
  output logic [COUNT_BITS-1:0] count,

  // CLKDIV side
  output logic                  gate,
  output logic                  count_clear,
  input  logic                  done_async,
  input  logic [COUNT_BITS-1:0] count_async
);

  typedef enum logic [1:0] {
    COUNT_IDLE,
    COUNT_OPEN,
    COUNT_WAIT,
    COUNT_CLEAR
  } count_state_t;

  count_state_t state;
  logic [11:0]  timer;
  logic [10:0]  length;
  logic         started;
  logic         pending;
  logic         pending_long;
  logic         done_sync;

  snorel_ctrl_sync done_synchronizer (.clk(clk), .rst_n(rst_n), .d(done_async), .q(done_sync));

  // Open the gate for exactly one window, then wait for the count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= COUNT_IDLE;
      timer        <= '0;
      length       <= '0;
      started      <= 1'b0;
      pending      <= 1'b0;
      pending_long <= 1'b0;
      gate         <= 1'b0;
      count_clear  <= 1'b0;
      finished     <= 1'b0;
      timed_out    <= 1'b0;
      count        <= '0;
    end else begin
      finished  <= 1'b0;
      timed_out <= 1'b0;
      timer     <= timer + 1'b1;

      // Hold a request that comes while the CLKDIV counter is being cleared
      if (start && state != COUNT_IDLE) begin
        pending      <= 1'b1;
        pending_long <= long_window;
      end

      case (state)
        COUNT_IDLE: begin
          if (start || pending) begin
            state   <= COUNT_OPEN;
            gate    <= 1'b1;
            timer   <= '0;
            started <= 1'b0;
            pending <= 1'b0;
            length  <= (start ? long_window : pending_long) ? 11'(BRACKET_WINDOW) : 11'(SEARCH_WINDOW);
          end
        end

        // The CLKDIV side drops its done flag as it starts counting. A count
        // that starts late, after CLKDIV was stopped, would be short, so it is refused.
        COUNT_OPEN: begin
          if (!done_sync && timer < 12'(START_LIMIT))
            started <= 1'b1;
          if (timer == 12'(length) - 1'b1) begin
            state <= COUNT_WAIT;
            gate  <= 1'b0;
          end
        end

        // Take the count, or give up after two windows
        COUNT_WAIT: begin
          if (done_sync && started) begin
            state    <= COUNT_IDLE;
            finished <= 1'b1;
            count    <= count_async;
          end else if (done_sync || timer == {length, 1'b0} - 1'b1) begin
            state       <= COUNT_CLEAR;
            timed_out   <= 1'b1;
            count       <= '0;
            count_clear <= 1'b1;
            timer       <= '0;
          end
        end

        // Reset the CLKDIV counter, then leave it time to see a closed gate
        COUNT_CLEAR: begin
          if (timer == 12'(CLEAR_CYCLES) - 1'b1)
            count_clear <= 1'b0;
          if (timer == 12'(2 * CLEAR_CYCLES) - 1'b1)
            state <= COUNT_IDLE;
        end

        default: state <= COUNT_IDLE;
      endcase

      // Drop a count that the sequencer no longer wants
      if (abort) begin
        pending <= 1'b0;
        if (state == COUNT_OPEN || state == COUNT_WAIT) begin
          state       <= COUNT_CLEAR;
          gate        <= 1'b0;
          count_clear <= 1'b1;
          timer       <= '0;
        end
        finished  <= 1'b0;
        timed_out <= 1'b0;
      end
    end
  end

endmodule
