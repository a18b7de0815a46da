// Activity record of the routed logic

// The kit's cell models before this file set a unit of 1 ns
`timescale 1ps / 1ps

module snorel_activity;

  longint settle_ps;
  longint span_ps;
  string  path;

  // Start the record a settling time after LOCK first rises. It runs to the end of the simulation,
  // because $dumpoff would write every net as unknown at its last time.
  initial begin
    if (!$value$plusargs("activity_file=%s", path) || !$value$plusargs("activity_settle_ps=%d", settle_ps) ||
        !$value$plusargs("activity_span_ps=%d", span_ps)) begin
      $display("snorel_activity: activity_file, activity_settle_ps and activity_span_ps must all be given");
      $fatal(1);
    end
    wait (snorel_ctrl.LOCK === 1'b1);
    #(settle_ps);
    $display("snorel_activity: recording from %0t ps for %0d ps into %s", $time, span_ps, path);
    $dumpfile(path);
    $dumpvars(0, snorel_ctrl);
    #(span_ps);
    $dumpflush;
    $display("snorel_activity: recorded to %0t ps", $time);
  end

endmodule
