// Spread triangle generator

module snorel_triangle (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        enable,
  input  logic [23:0] top,
  input  logic [23:0] depth,
  input  logic [15:0] step,
  output logic [23:0] fraction
);

  logic               run;
  logic               rising;
  logic               down;
  logic               up;
  logic [15:0]        held_step;
  logic signed [24:0] floor_room;
  logic signed [24:0] top_room;

  logic               go_down;
  logic               rising_next;
  logic               go_down_next;
  logic               can_fall_next;
  logic               can_rise_next;
  logic signed [24:0] floor_room_next;
  logic signed [24:0] top_room_next;
  logic [23:0]        fraction_next;
  logic signed [24:0] delta;

  // Sweep down from the top by the depth and back, one step a cycle.
  // The top, depth and step are taken only on a load, when the REFCLK side holds them still, and each load
  // starts the sweep again from the top, so the rooms always match the step.
  always_comb begin
    go_down = rising ? top_room < 0 : floor_room >= 0;
    delta   = $signed({9'd0, held_step});

    rising_next     = run ? !go_down : rising;
    floor_room_next = floor_room;
    top_room_next   = top_room;
    fraction_next   = fraction;
    if (load) begin
      rising_next     = 1'b0;
      floor_room_next = $signed({1'b0, depth}) - $signed({9'd0, step});
      top_room_next   = -$signed({9'd0, step});
      fraction_next   = top;
    end else if (down) begin
      floor_room_next = floor_room - delta;
      top_room_next   = top_room + delta;
      fraction_next   = fraction - {8'd0, held_step};
    end else if (up) begin
      floor_room_next = floor_room + delta;
      top_room_next   = top_room - delta;
      fraction_next   = fraction + {8'd0, held_step};
    end
  end

  // Decide the next move from the next rooms. Registering the move keeps the turn logic
  // out of the adders' select, so no path holds more than one carry chain.
  always_comb begin
    can_fall_next = floor_room_next >= 0;
    can_rise_next = top_room_next >= 0;
    go_down_next  = rising_next ? !can_rise_next : can_fall_next;
  end

  // Register the sweep. A move is registered only while the sweep will run, so no move needs run beside it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run        <= 1'b0;
      rising     <= 1'b0;
      down       <= 1'b0;
      up         <= 1'b0;
      held_step  <= '0;
      floor_room <= '0;
      top_room   <= '0;
      fraction   <= '0;
    end else begin
      run        <= enable;
      rising     <= rising_next;
      down       <= enable && go_down_next && can_fall_next;
      up         <= enable && !go_down_next && can_rise_next;
      floor_room <= floor_room_next;
      top_room   <= top_room_next;
      fraction   <= fraction_next;
      if (load)
        held_step <= step;
    end
  end

endmodule
