// Snorel start-up and register logic

module snorel_ctrl
  import snorel_ctrl_pkg::*;
(
  input  logic       REFCLK,
  input  logic       CLKDIV,
  input  logic       rst_n,
  input  logic       AMP_HI,
  input  logic       PHS,

  input  logic [7:0] reg_address,
  input  logic       reg_write,
  input  logic [7:0] reg_write_data,
  output logic [7:0] reg_read_data,

  output logic [3:0] B,
  output logic [7:0] D,
  output logic [1:0] ICP,
  output logic       OFS,
  output logic       FORCE,
  output logic [3:0] P,
  output logic       LOCK,
  output logic       PD
);

  logic                  enable;
  logic                  fractional;
  logic                  spread;
  logic                  offset;
  logic                  recalibrate;
  logic                  power_down;
  logic                  settings_written;
  logic [23:0]           fraction;
  logic [23:0]           depth;
  logic [15:0]           step;
  logic [15:0]           limit_1;
  logic [15:0]           limit_2;
  logic [15:0]           limit_3;
  logic                  band_override;
  logic                  code_override;
  logic [3:0]            band_forced;
  logic [7:0]            code_forced;
  logic [7:0]            tolerance;
  logic [7:0]            level_tolerance;
  logic [7:0]            change_tolerance;

  logic                  ref_rst_n;
  logic                  steady;
  logic                  lock_status;

  state_t                state;
  logic [3:0]            band;
  logic [7:0]            code;
  logic [1:0]            icp;
  logic                  force_vmid;
  logic                  pump_offset;
  logic                  mash_on;
  logic                  lock;
  logic                  loss_event;
  logic                  ref_lost_event;
  logic                  amp_sync;
  logic                  ref_lost_div;
  logic                  ref_lost_sync;
  logic [2:0]            ref_divider;
  logic                  ref_toggle;

  logic                  count_start;
  logic                  count_long;
  logic                  count_abort;
  logic                  count_finished;
  logic                  count_timed_out;
  logic [COUNT_BITS-1:0] count_value;
  logic                  gate;
  logic                  count_clear;
  logic                  count_done_div;
  logic [COUNT_BITS-1:0] count_div;

  logic                  load_request;
  logic                  load_ack;
  logic                  load_ack_sync;
  logic [23:0]           fraction_sent;
  logic [23:0]           depth_sent;
  logic [15:0]           step_sent;
  logic                  mash_sent;
  logic                  spread_sent;
  logic                  settings_changed;
  logic                  send;
  logic                  send_clk;

  // Assert the REFCLK domain's reset at once and release it on REFCLK
  snorel_ctrl_reset ref_reset (.clk(REFCLK), .raw_n(rst_n), .rst_n(ref_rst_n));

  // Registers
  snorel_ctrl_regs registers (
    .clk              (REFCLK),
    .rst_n            (ref_rst_n),
    .address          (reg_address),
    .write            (reg_write),
    .write_data       (reg_write_data),
    .read_data        (reg_read_data),
    .enable           (enable),
    .fractional       (fractional),
    .spread           (spread),
    .offset           (offset),
    .recalibrate      (recalibrate),
    .power_down       (power_down),
    .settings_written (settings_written),
    .fraction         (fraction),
    .depth            (depth),
    .step             (step),
    .limit_1          (limit_1),
    .limit_2          (limit_2),
    .limit_3          (limit_3),
    .band_override    (band_override),
    .code_override    (code_override),
    .band_forced      (band_forced),
    .code_forced      (code_forced),
    .tolerance        (tolerance),
    .level_tolerance  (level_tolerance),
    .change_tolerance (change_tolerance),
    .state            (state),
    .lock             (lock_status),
    .band             (B),
    .code             (D),
    .icp              (ICP),
    .loss_event       (loss_event),
    .ref_lost_event   (ref_lost_event)
  );

  // Synchronize the comparator and the reference monitor
  snorel_ctrl_sync amp_synchronizer (.clk(REFCLK), .rst_n(ref_rst_n), .d(AMP_HI), .q(amp_sync));
  snorel_ctrl_sync lost_synchronizer (.clk(REFCLK), .rst_n(ref_rst_n), .d(ref_lost_div), .q(ref_lost_sync));
  snorel_ctrl_sync ack_synchronizer (.clk(REFCLK), .rst_n(ref_rst_n), .d(load_ack), .q(load_ack_sync));

  // Count the phase monitor's decisions over each count window
  snorel_ctrl_phase phase (
    .clk              (REFCLK),
    .rst_n            (ref_rst_n),
    .phs              (PHS),
    .gate             (gate),
    .offset           (pump_offset),
    .level_tolerance  (level_tolerance),
    .change_tolerance (change_tolerance),
    .steady           (steady)
  );

  // Sequencer
  snorel_ctrl_seq sequencer (
    .clk             (REFCLK),
    .rst_n           (ref_rst_n),
    .enable          (enable),
    .fractional      (fractional),
    .spread          (spread),
    .offset          (offset),
    .recalibrate     (recalibrate),
    .power_down      (power_down),
    .fraction        (fraction),
    .depth           (depth),
    .limit_1         (limit_1),
    .limit_2         (limit_2),
    .limit_3         (limit_3),
    .band_override   (band_override),
    .code_override   (code_override),
    .band_forced     (band_forced),
    .code_forced     (code_forced),
    .tolerance       (tolerance),
    .steady          (steady),
    .amp_hi          (amp_sync),
    .ref_lost        (ref_lost_sync),
    .band            (band),
    .code            (code),
    .icp             (icp),
    .force_vmid      (force_vmid),
    .pump_offset     (pump_offset),
    .mash_on         (mash_on),
    .lock            (lock),
    .state           (state),
    .loss_event      (loss_event),
    .ref_lost_event  (ref_lost_event),
    .count_start     (count_start),
    .count_long      (count_long),
    .count_abort     (count_abort),
    .count_finished  (count_finished),
    .count_timed_out (count_timed_out),
    .count_value     (count_value)
  );

  // Drive the analog controls straight from registers, which meets their 3 ns output budget at the slow
  // corner. Every control moves one REFCLK cycle after the sequencer's decision, so B and D still change together.
  // B is zero in power-down, because a selected bank section's switch bias draws current.
  always_ff @(posedge REFCLK or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      B     <= '0;
      D     <= '0;
      ICP   <= '0;
      OFS   <= 1'b0;
      FORCE <= 1'b1;
      PD    <= 1'b1;
    end else begin
      B     <= power_down ? '0 : band_override ? band_forced : band;
      D     <= code_override ? code_forced : code;
      ICP   <= icp;
      OFS   <= pump_offset;
      FORCE <= force_vmid;
      PD    <= power_down;
    end
  end

  // The CLKDIV monitor clears LOCK at once, because the REFCLK side cannot while REFCLK is stopped. The status
  // bit, read on REFCLK, takes the monitor's bit through its synchronizer instead.
  assign LOCK        = lock && !ref_lost_div;
  assign lock_status = lock && !ref_lost_sync;

  // Count window
  snorel_ctrl_count counter (
    .clk         (REFCLK),
    .rst_n       (ref_rst_n),
    .start       (count_start),
    .long_window (count_long),
    .abort       (count_abort),
    .finished    (count_finished),
    .timed_out   (count_timed_out),
    .count       (count_value),
    .gate        (gate),
    .count_clear (count_clear),
    .done_async  (count_done_div),
    .count_async (count_div)
  );

  // Send changed settings to CLKDIV, one word set at a time. A write that lands while a set is on its way
  // leaves the change flag set, so the newer set follows once the first is acknowledged.
  assign send = load_request == load_ack_sync &&
                (settings_changed || mash_sent != mash_on || spread_sent != spread);

  always_ff @(posedge REFCLK or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      load_request     <= 1'b0;
      settings_changed <= 1'b0;
    end else begin
      if (send)
        load_request <= !load_request;
      settings_changed <= settings_written || (settings_changed && !send);
    end
  end

  // Hold the sent set still from the request until the next one
  snorel_ctrl_gate send_gate (.clk(REFCLK), .enable(send), .gated_clk(send_clk));

  always_ff @(posedge send_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      fraction_sent <= FRACTION_RESET;
      depth_sent    <= DEPTH_RESET;
      step_sent     <= STEP_RESET;
      mash_sent     <= 1'b0;
      spread_sent   <= 1'b0;
    end else begin
      fraction_sent <= fraction;
      depth_sent    <= depth;
      step_sent     <= step;
      mash_sent     <= mash_on;
      spread_sent   <= spread;
    end
  end

  // Divide REFCLK by 8 for the reference monitor. A toggle at REFCLK / 2 would alias, because CLKDIV
  // rises close to REFCLK's rising edge in lock and would sample it at the same level for many cycles.
  always_ff @(posedge REFCLK or negedge ref_rst_n) begin
    if (!ref_rst_n)
      ref_divider <= '0;
    else
      ref_divider <= ref_divider + 1'b1;
  end

  assign ref_toggle = ref_divider[2];

  // Divided-clock domain
  snorel_ctrl_div divided (
    .clkdiv       (CLKDIV),
    .rst_n        (rst_n),
    .count_clear  (count_clear),
    .load_request (load_request),
    .fraction     (fraction_sent),
    .depth        (depth_sent),
    .step         (step_sent),
    .mash_on      (mash_sent),
    .spread       (spread_sent),
    .load_ack     (load_ack),
    .gate         (gate),
    .count_done   (count_done_div),
    .count        (count_div),
    .ref_toggle   (ref_toggle),
    .ref_lost     (ref_lost_div),
    .p            (P)
  );

endmodule
