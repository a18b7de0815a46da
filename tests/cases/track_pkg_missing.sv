// Tracking constants with TRACK_LOW left out
package track_pkg;
  localparam int unsigned CODE_WAIT    = 12;
  localparam int unsigned TRACK_PERIOD = 32;
  localparam int unsigned TRACK_TRIAL  = 16;
  localparam int unsigned TRACK_BACKOFF = 5;
  localparam int unsigned TRACK_SEED = 90;
endpackage
