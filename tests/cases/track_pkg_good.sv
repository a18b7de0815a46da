// Tracking constants in the RTL package's form, with a commented-out line that must not count
package track_pkg;
  localparam int unsigned CODE_WAIT    = 12;
  // localparam int unsigned TRACK_PERIOD = 64;
  localparam int unsigned TRACK_PERIOD = 8'd32;
  localparam int unsigned TRACK_LOW    = 3;
  localparam int unsigned TRACK_TRIAL  = 16;
  localparam int unsigned TRACK_BACKOFF = 5;
  localparam int unsigned TRACK_SEED = 90;
endpackage
