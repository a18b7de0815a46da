// Start-up logic constants

package snorel_ctrl_pkg;

  // Pump current table, in CLKDIV cycles per 1024 REFCLK cycles at N = 24.
  // Written from the output of `make icp-limits` on the corner records of
  // bench blocks at tt, ss and ff, which keeps every band's bandwidth at VMID
  // and at both VTUNE extremes nearest the middle of 0.7 to 1.4 MHz.
  localparam int unsigned ICP_LIMIT_1 = 1161;
  localparam int unsigned ICP_LIMIT_2 = 956;
  localparam int unsigned ICP_LIMIT_3 = 759;

  // Sequencer timing in REFCLK cycles
  localparam int unsigned BIAS_CYCLES     = 1000;
  localparam int unsigned CODE_WAIT       = 12;
  localparam int unsigned BAND_SETTLE     = 100;
  localparam int unsigned FILTER_CYCLES   = 1600;
  localparam int unsigned SEARCH_WINDOW   = 512;
  localparam int unsigned BRACKET_WINDOW  = 1024;
  localparam int unsigned LOCK_WINDOW     = 512;
  localparam int unsigned LOCK_WINDOWS    = 4;
  localparam int unsigned LOCK_ATTEMPTS   = 16;
  localparam int unsigned TRACK_PERIOD    = 32;
  localparam int unsigned TRACK_LOW       = 3;
  localparam int unsigned TRACK_TRIAL     = 16;
  localparam int unsigned TRACK_BACKOFF   = 5;
  localparam int unsigned TRACK_SEED      = 90;

  // Count handshake
  localparam int unsigned COUNT_BITS      = 12;
  localparam int unsigned START_LIMIT     = 16;
  localparam int unsigned CLEAR_CYCLES    = 4;
  localparam int unsigned REF_IDLE_LIMIT  = 16;

  // Amplitude search steps
  localparam int unsigned COARSE_STEP     = 16;
  localparam int unsigned BACK_OFF_STEP   = 8;
  localparam int unsigned PREDICT_MARGIN  = 6;
  localparam int unsigned CALIBRATION_BAND = 8;

  // Register addresses
  localparam logic [7:0] ADDRESS_CONTROL    = 8'h00;
  localparam logic [7:0] ADDRESS_INTEGER    = 8'h01;
  localparam logic [7:0] ADDRESS_FRACTION_0 = 8'h02;
  localparam logic [7:0] ADDRESS_FRACTION_1 = 8'h03;
  localparam logic [7:0] ADDRESS_FRACTION_2 = 8'h04;
  localparam logic [7:0] ADDRESS_DEPTH_0    = 8'h05;
  localparam logic [7:0] ADDRESS_DEPTH_1    = 8'h06;
  localparam logic [7:0] ADDRESS_DEPTH_2    = 8'h07;
  localparam logic [7:0] ADDRESS_STEP_0     = 8'h08;
  localparam logic [7:0] ADDRESS_STEP_1     = 8'h09;
  localparam logic [7:0] ADDRESS_LIMIT_1_0  = 8'h0a;
  localparam logic [7:0] ADDRESS_LIMIT_1_1  = 8'h0b;
  localparam logic [7:0] ADDRESS_LIMIT_2_0  = 8'h0c;
  localparam logic [7:0] ADDRESS_LIMIT_2_1  = 8'h0d;
  localparam logic [7:0] ADDRESS_LIMIT_3_0  = 8'h0e;
  localparam logic [7:0] ADDRESS_LIMIT_3_1  = 8'h0f;
  localparam logic [7:0] ADDRESS_BAND       = 8'h10;
  localparam logic [7:0] ADDRESS_CODE       = 8'h11;
  localparam logic [7:0] ADDRESS_OVERRIDE   = 8'h12;
  localparam logic [7:0] ADDRESS_WINDOW     = 8'h13;
  localparam logic [7:0] ADDRESS_STATE      = 8'h14;
  localparam logic [7:0] ADDRESS_STATUS     = 8'h15;
  localparam logic [7:0] ADDRESS_LEVEL      = 8'h16;
  localparam logic [7:0] ADDRESS_CHANGE     = 8'h17;

  // Control bits
  localparam int unsigned CONTROL_ENABLE     = 0;
  localparam int unsigned CONTROL_FRACTIONAL = 1;
  localparam int unsigned CONTROL_SPREAD     = 2;
  localparam int unsigned CONTROL_OFFSET     = 3;
  localparam int unsigned CONTROL_RECALIBRATE = 4;
  localparam int unsigned CONTROL_POWER_DOWN = 5;

  // Status bits
  localparam int unsigned STATUS_LOCK        = 0;
  localparam int unsigned STATUS_LOSS        = 1;
  localparam int unsigned STATUS_REF_LOST    = 2;
  localparam int unsigned STATUS_BAND_FAIL   = 3;
  localparam int unsigned STATUS_AMP_FAIL    = 4;
  localparam int unsigned STATUS_REFUSED     = 5;

  // Reset values
  localparam logic [7:0]  CONTROL_RESET  = 8'h3b;
  localparam logic [7:0]  INTEGER_RESET  = 8'd23;
  localparam logic [23:0] FRACTION_RESET = 24'd16760439;
  localparam logic [23:0] DEPTH_RESET    = 24'd1794897;
  localparam logic [15:0] STEP_RESET     = 16'd1131;
  localparam logic [7:0]  WINDOW_RESET   = 8'd1;
  localparam logic [7:0]  LEVEL_RESET    = 8'd32;
  localparam logic [7:0]  CHANGE_RESET   = 8'd16;

  // Fraction range, 0.892 to 0.999
  localparam logic [23:0] FRACTION_MIN = 24'd14965277;
  localparam logic [23:0] FRACTION_MAX = 24'd16760439;

  // Sequencer states, as read back
  typedef enum logic [3:0] {
    STATE_IDLE      = 4'd0,
    STATE_BIAS      = 4'd1,
    STATE_AMP_FIRST = 4'd2,
    STATE_SEARCH    = 4'd3,
    STATE_BRACKET   = 4'd4,
    STATE_AMP_FINAL = 4'd5,
    STATE_SETTLE    = 4'd6,
    STATE_LOCKED    = 4'd7,
    STATE_BAND_FAIL = 4'd8,
    STATE_AMP_FAIL  = 4'd9
  } state_t;

endpackage
