// Start-up sequencer, calibrations and lock detector

module snorel_ctrl_seq
  import snorel_ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  // Settings
  input  logic                  enable,
  input  logic                  fractional,
  input  logic                  spread,
  input  logic                  offset,
  input  logic                  recalibrate,
  input  logic                  power_down,
  input  logic [23:0]           fraction,
  input  logic [23:0]           depth,
  input  logic [15:0]           limit_1,
  input  logic [15:0]           limit_2,
  input  logic [15:0]           limit_3,
  input  logic                  band_override,
  input  logic                  code_override,
  input  logic [3:0]            band_forced,
  input  logic [7:0]            code_forced,
  input  logic [7:0]            tolerance,

  // Phase monitor's verdict on the last window
  input  logic                  steady,

  // Synchronized inputs
  input  logic                  amp_hi,
  input  logic                  ref_lost,

  // Analog controls
  output logic [3:0]            band,
  output logic [7:0]            code,
  output logic [1:0]            icp,
  output logic                  force_vmid,
  output logic                  pump_offset,
  output logic                  mash_on,

  // Status
  output logic                  lock,
  output state_t                state,
  output logic                  loss_event,
  output logic                  ref_lost_event,

  // Frequency count
  output logic                  count_start,
  output logic                  count_long,
  output logic                  count_abort,
  input  logic                  count_finished,
  input  logic                  count_timed_out,
  input  logic [COUNT_BITS-1:0] count_value
);

  // Register stages between a finished count and the sequencer's decision on it
  localparam int unsigned COUNT_STAGES = 6;

  typedef enum logic [1:0] {
    AMP_COARSE,
    AMP_FINE,
    AMP_DOWN
  } amp_phase_t;

  amp_phase_t              amp_phase;
  logic [9:0]              timer;
  logic [7:0]              tail_code;
  logic                    searching;
  logic [7:0]              floor_code;
  logic [7:0]              cal8;
  logic [3:0]              sar_band;
  logic [1:0]              sar_bit;
  logic                    counting;
  logic                    second;
  logic                    single;
  logic [3:0]              first_band;
  logic [18:0]             first_magnitude;
  logic                    first_above;
  logic                    first_below;
  logic [COUNT_BITS-1:0]   first_count;
  logic [COUNT_BITS-1:0]   count8;
  logic [2:0]              good;
  logic [4:0]              attempts;
  logic [6:0]              track_timer;
  logic [2:0]              low_samples;
  logic [9:0]              trial_periods;
  logic [2:0]              backoff;
  logic [6:0]              scatter;
  logic [10:0]             hold_timer;
  logic                    filter_held;
  logic                    trial;
  logic                    ref_lost_last;

  logic                    count_done;
  logic [CALIBRATION_BAND-1:0][7:0] band_codes;
  logic [7:0]              band_code;
  logic [28:0]             target;
  logic [14:0]             target_coarse;
  logic [COUNT_STAGES-1:0] done_delay;
  logic                    count_timed_out_held;
  logic                    calibrating;
  logic                    calibration_clk;
  logic                    close;
  logic                    near_first_held;
  logic [1:0]              icp_choice;
  logic [13:0]             tripled;
  logic [17:0]             scaled;
  logic signed [19:0]      error;
  logic signed [19:0]      error_negated;
  logic                    above;
  logic                    below;
  logic [18:0]             magnitude;
  logic                    near_first;
  logic [COUNT_BITS-1:0]   near_count;
  logic [3:0]              near_band;
  logic [18:0]             near_magnitude;
  logic [18:0]             far_magnitude;
  logic [20:0]             near_tripled;
  logic                    outside;
  logic [1:0]              near_icp;
  logic signed [13:0]      count_delta;
  logic signed [8:0]       delta_clamped;
  logic signed [17:0]      predicted_shift;
  logic signed [17:0]      shift_held;
  logic signed [10:0]      predicted;
  logic [7:0]              start_code;
  logic [3:0]              sar_trial;
  logic [3:0]              sar_next;
  logic [COUNT_BITS:0]     lock_offset;
  logic [COUNT_BITS:0]     lock_distance;
  logic                    in_window;
  logic                    ref_lost_rise;
  logic                    window_done;
  logic                    locking;
  logic                    unlocking;
  logic                    exhausted;
  logic                    restart;
  logic [9:0]              trial_wait;

  // Stop the calibration registers' clock while the sequencer is idle, settling or locked. Nothing below reads
  // them in those states, and each is written again from the next count before band search needs it.
  assign calibrating = !(state == STATE_IDLE || state == STATE_SETTLE || state == STATE_LOCKED);

  snorel_ctrl_gate calibration_gate (.clk(clk), .enable(calibrating), .gated_clk(calibration_clk));

  // Scale band 8's code down in the faster bands below band 8 while band search visits them.
  // Band 8's own code would swing band 0 to about 0.59 V and overstress the off bank switches and the pair.
  // Each band's scaled code is registered from cal8, which keeps the multiply off the path to D. cal8 is set
  // at least one cycle before band search leaves band 8, so the table always holds the current cal8's codes.
  always_ff @(posedge calibration_clk or negedge rst_n) begin
    if (!rst_n)
      band_codes <= '0;
    else
      for (int k = 0; k < CALIBRATION_BAND; k++)
        band_codes[k] <= cal8 - 8'((12'(cal8) * 12'(CALIBRATION_BAND - k)) >> 5);
  end

  assign band_code = band >= 4'(CALIBRATION_BAND) ? cal8 : band_codes[3'(band)];

  // Take the search code straight from the band register, so that B and D change on the same edge.
  // A registered copy would leave a high-frequency band on band 8's code for one cycle.
  assign searching = state == STATE_SEARCH || state == STATE_BRACKET || state == STATE_BAND_FAIL;
  assign code      = searching ? band_code : tail_code;

  // Target N at the centre of the programmed spread. The settings hold still while a count runs, so the target
  // is registered, which keeps its two additions off the count's path.
  assign target = fractional ? {5'd23, 24'd0} + {5'd0, fraction} - (spread ? {6'd0, depth[23:1]} : 29'd0)
                             : {5'd24, 24'd0};

  always_ff @(posedge calibration_clk or negedge rst_n) begin
    if (!rst_n)
      target_coarse <= '0;
    else
      target_coarse <= target[28:14];
  end

  // A finished count is judged through COUNT_STAGES register stages, so that no REFCLK path holds more than two
  // carry chains at the slow corner, and the sequencer acts on it COUNT_STAGES cycles after the counter gives it.
  // The count, the settings and every value kept from earlier counts hold still over those cycles, because the
  // next count takes a whole window, so each stage holds the figure of the count that has just finished. One
  // delay line serves a finished count and a timed-out one, and a flag kept beside it tells them apart.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done_delay           <= '0;
      count_timed_out_held <= 1'b0;
    end else begin
      done_delay <= {done_delay[COUNT_STAGES-2:0], count_finished || count_timed_out};
      if (count_finished || count_timed_out)
        count_timed_out_held <= count_timed_out;
    end
  end

  assign count_done = done_delay[COUNT_STAGES-1];

  // Stage 1: the count against the target. A count C over K REFCLK cycles at N = 24 matches N_c when
  // 3 * C * 2**10 / (K / 8) = N_c * 2**10, with N_c kept to 10 fractional bits.
  assign tripled   = 14'(count_value) + {1'b0, count_value, 1'b0};
  assign scaled    = count_long ? {1'b0, tripled, 3'd0} : {tripled, 4'd0};
  assign error     = $signed({2'd0, scaled}) - $signed({5'd0, target_coarse});

  // Take the magnitude from a second subtraction in the other order, which keeps a negation off the path
  assign error_negated = $signed({5'd0, target_coarse}) - $signed({2'd0, scaled});

  // Lock window
  assign lock_offset   = {1'b0, count_value} - (COUNT_BITS + 1)'(LOCK_WINDOW);
  assign lock_distance = lock_offset[COUNT_BITS] ? (COUNT_BITS + 1)'(-lock_offset) : lock_offset;

  always_ff @(posedge calibration_clk or negedge rst_n) begin
    if (!rst_n) begin
      above     <= 1'b0;
      below     <= 1'b0;
      magnitude <= '0;
    end else begin
      above     <= error > 0;
      below     <= error < 0;
      magnitude <= error < 0 ? 19'(error_negated) : 19'(error);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      close <= 1'b0;
    else
      close <= lock_distance <= (COUNT_BITS + 1)'(tolerance);
  end

  // A lock window needs the count within the tolerance and the phase monitor's verdict
  assign in_window = done_delay[COUNT_STAGES-1] && !count_timed_out_held && close && steady;

  // Stage 2: keep the nearer of the two bracketing bands
  assign near_first = !single && first_magnitude <= magnitude;
  assign near_band  = near_first_held || single ? first_band : first_band + 1'b1;

  always_ff @(posedge calibration_clk or negedge rst_n) begin
    if (!rst_n) begin
      near_first_held <= 1'b0;
      near_count      <= '0;
      near_magnitude  <= '0;
      far_magnitude   <= '0;
    end else begin
      near_first_held <= near_first;
      near_count      <= near_first ? first_count : count_value;
      near_magnitude  <= near_first ? first_magnitude : magnitude;
      far_magnitude   <= near_first ? magnitude : first_magnitude;
    end
  end

  // Stage 3: both on one side means that the target lies beyond an end band, which holds it only within half
  // a step: 2 * near <= far - near. The pump current comes from the chosen band's count.
  assign near_tripled = 21'(near_magnitude) + {1'b0, near_magnitude, 1'b0};
  assign count_delta  = $signed({1'b0, count8, 1'b0}) - $signed({2'd0, near_count});

  always_comb begin
    if (16'(near_count) >= limit_1)
      icp_choice = 2'd0;
    else if (16'(near_count) >= limit_2)
      icp_choice = 2'd1;
    else if (16'(near_count) >= limit_3)
      icp_choice = 2'd2;
    else
      icp_choice = 2'd3;
  end

  always_ff @(posedge calibration_clk or negedge rst_n) begin
    if (!rst_n) begin
      outside       <= 1'b0;
      near_icp      <= '0;
      delta_clamped <= '0;
    end else begin
      outside       <= !single && ((first_above && above) || (first_below && below)) &&
                       near_tripled > 21'(far_magnitude);
      near_icp      <= icp_choice;
      delta_clamped <= count_delta > 14'sd255 ? 9'sd255 : count_delta < -14'sd255 ? -9'sd255 : 9'(count_delta);
    end
  end

  // Stages 4 and 5: predict the trip code in the chosen band, the multiply and the sum in separate cycles.
  // The tank resistance goes as the square of frequency, so the code scales by (C8 / C)**2,
  // about 1 + 2 * (C8 - C) / 1024.
  assign predicted_shift = $signed({1'b0, cal8}) * delta_clamped;

  always_ff @(posedge calibration_clk or negedge rst_n) begin
    if (!rst_n) begin
      shift_held <= '0;
      predicted  <= '0;
    end else begin
      shift_held <= predicted_shift;
      predicted  <= single ? $signed({3'd0, cal8}) : $signed({3'd0, cal8}) + 11'(shift_held >>> 9);
    end
  end

  // Stage 6: the code to start the final amplitude calibration from
  always_ff @(posedge calibration_clk or negedge rst_n) begin
    if (!rst_n)
      start_code <= '0;
    else if (predicted < $signed(11'(PREDICT_MARGIN)))
      start_code <= 8'd0;
    else if (predicted > $signed(11'(255 + PREDICT_MARGIN)))
      start_code <= 8'd255;
    else
      start_code <= 8'(predicted - $signed(11'(PREDICT_MARGIN)));
  end

  // Binary search, one bit a count from band 8 down
  assign sar_trial = sar_band | (4'd1 << sar_bit);
  assign sar_next  = above ? sar_trial : sar_band;

  assign ref_lost_rise = ref_lost && !ref_lost_last;
  assign pump_offset   = offset && mash_on && !force_vmid;

  // Judge each lock window
  always_comb begin
    window_done = (state == STATE_SETTLE || state == STATE_LOCKED) && count_done;
    locking     = window_done && !lock && in_window && good == 3'(LOCK_WINDOWS - 1);
    unlocking   = window_done && lock && !in_window;
    exhausted   = window_done && !lock && !locking && attempts == 5'(LOCK_ATTEMPTS - 1);
  end

  // Restart calibration on a lost reference while calibrating, or on loss of lock when enabled
  always_comb begin
    case (state)
      STATE_BIAS, STATE_AMP_FIRST, STATE_SEARCH, STATE_BRACKET, STATE_AMP_FINAL:
        restart = ref_lost_rise;
      STATE_SETTLE, STATE_LOCKED:
        restart = recalibrate && (ref_lost_rise || unlocking || exhausted);
      default:
        restart = 1'b0;
    endcase
  end

  // Space the tracking trials. Each refused trial doubles the wait, up to TRACK_TRIAL << TRACK_BACKOFF periods,
  // and at that wait a pseudo-random share of up to 127 periods is added, so that a locked loop at a steady
  // temperature steps the tail code neither often nor at a fixed rate.
  assign trial_wait = (10'(TRACK_TRIAL) << backoff) + (backoff == 3'(TRACK_BACKOFF) ? 10'(scatter) : 10'd0);

  // Time the filter's hold
  // A fully discharged filter takes up to 15 us to reach the calibration voltage through the
  // FORCE switches, so no band is counted until FORCE has been on for FILTER_CYCLES.
  assign filter_held = hold_timer == 11'(FILTER_CYCLES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      hold_timer <= '0;
    else if (!force_vmid || power_down)
      hold_timer <= '0;
    else if (!filter_held)
      hold_timer <= hold_timer + 1'b1;
  end

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= STATE_IDLE;
      amp_phase       <= AMP_COARSE;
      timer           <= '0;
      floor_code      <= '0;
      cal8            <= '0;
      sar_band        <= '0;
      sar_bit         <= '0;
      counting        <= 1'b0;
      second          <= 1'b0;
      single          <= 1'b0;
      first_band      <= '0;
      first_magnitude <= '0;
      first_above     <= 1'b0;
      first_below     <= 1'b0;
      first_count     <= '0;
      count8          <= '0;
      good            <= '0;
      attempts        <= '0;
      track_timer     <= '0;
      low_samples     <= '0;
      trial_periods   <= '0;
      backoff         <= '0;
      scatter         <= 7'(TRACK_SEED);
      trial           <= 1'b0;
      ref_lost_last   <= 1'b0;
      band            <= 4'(CALIBRATION_BAND);
      tail_code       <= '0;
      icp             <= '0;
      force_vmid      <= 1'b1;
      mash_on         <= 1'b0;
      lock            <= 1'b0;
      loss_event      <= 1'b0;
      ref_lost_event  <= 1'b0;
      count_start     <= 1'b0;
      count_long      <= 1'b0;
      count_abort     <= 1'b0;
    end else begin
      loss_event     <= 1'b0;
      ref_lost_event <= ref_lost_rise;
      ref_lost_last  <= ref_lost;
      count_start    <= 1'b0;
      count_abort    <= 1'b0;
      timer          <= timer + 1'b1;

      case (state)
        STATE_IDLE: begin
          if (enable && !power_down) begin
            state <= STATE_BIAS;
            timer <= '0;
          end
        end

        // Wait for the bias, then calibrate the amplitude at band 8 from code 0
        STATE_BIAS: begin
          if (timer == 10'(BIAS_CYCLES - 1)) begin
            state      <= STATE_AMP_FIRST;
            amp_phase  <= AMP_COARSE;
            tail_code  <= '0;
            floor_code <= '0;
            timer      <= '0;
          end
        end

        // Step the tail code until the detector trips, finishing in unit steps from below
        STATE_AMP_FIRST, STATE_AMP_FINAL: begin
          if (code_override) begin
            cal8 <= code_forced;
            if (state == STATE_AMP_FIRST) begin
              state    <= STATE_SEARCH;
              band     <= 4'(CALIBRATION_BAND);
              sar_band <= '0;
              sar_bit  <= 2'd3;
              counting <= 1'b0;
              timer    <= '0;
            end else begin
              state       <= STATE_SETTLE;
              force_vmid  <= 1'b0;
              mash_on     <= fractional;
              good        <= '0;
              attempts    <= '0;
              count_start <= 1'b1;
              count_long  <= 1'b0;
            end
          end else if (timer == 10'(CODE_WAIT - 1)) begin
            timer <= '0;
            case (amp_phase)
              AMP_COARSE: begin
                if (amp_hi && tail_code != 8'd0) begin
                  tail_code <= floor_code + 1'b1;
                  amp_phase <= AMP_FINE;
                end else if (!amp_hi) begin
                  floor_code <= tail_code;
                  if (tail_code == 8'd255)
                    state <= STATE_AMP_FAIL;
                  else
                    tail_code <= tail_code > 8'(255 - COARSE_STEP) ? 8'd255 : tail_code + 8'(COARSE_STEP);
                end
              end
              AMP_FINE: begin
                if (!amp_hi) begin
                  if (tail_code == 8'd255)
                    state <= STATE_AMP_FAIL;
                  else
                    tail_code <= tail_code + 1'b1;
                end
              end
              default: begin
                if (amp_hi && tail_code != 8'd0) begin
                  tail_code <= tail_code < 8'(BACK_OFF_STEP) ? 8'd0 : tail_code - 8'(BACK_OFF_STEP);
                end else if (!amp_hi) begin
                  if (tail_code == 8'd255)
                    state <= STATE_AMP_FAIL;
                  else
                    tail_code <= tail_code + 1'b1;
                  amp_phase <= AMP_FINE;
                end
              end
            endcase

            // The code that trips in fine steps, or code 0, is the calibrated one
            if (amp_hi && (amp_phase == AMP_FINE || tail_code == 8'd0)) begin
              if (state == STATE_AMP_FIRST) begin
                cal8     <= tail_code;
                state    <= STATE_SEARCH;
                band     <= 4'(CALIBRATION_BAND);
                sar_band <= '0;
                sar_bit  <= 2'd3;
                counting <= 1'b0;
              end else begin
                state       <= STATE_SETTLE;
                force_vmid  <= 1'b0;
                mash_on     <= fractional;
                good        <= '0;
                attempts    <= '0;
                count_start <= 1'b1;
                count_long  <= 1'b0;
              end
            end
          end
        end

        // Count each trial band for 512 cycles after it settles
        STATE_SEARCH: begin
          if (!counting) begin
            if (band_override) begin
              state      <= STATE_BRACKET;
              single     <= 1'b1;
              second     <= 1'b0;
              first_band <= band_forced;
              band       <= band_forced;
              timer      <= '0;
            end else if (!filter_held) begin
              timer <= '0;
            end else if (timer == 10'(BAND_SETTLE - 1)) begin
              counting    <= 1'b1;
              count_start <= 1'b1;
              count_long  <= 1'b0;
            end
          end else if (count_done) begin
            counting <= 1'b0;
            timer    <= '0;
            sar_band <= sar_next;
            if (sar_bit == 2'd3)
              count8 <= count_value;
            if (sar_bit == 2'd0) begin
              state      <= STATE_BRACKET;
              single     <= 1'b0;
              second     <= 1'b0;
              first_band <= sar_next == 4'd15 ? 4'd14 : sar_next;
              band       <= sar_next == 4'd15 ? 4'd14 : sar_next;
            end else begin
              sar_bit <= sar_bit - 1'b1;
              band    <= sar_next | (4'd1 << (sar_bit - 1'b1));
            end
          end
        end

        // Count both bracketing bands for 1024 cycles and keep the nearer
        STATE_BRACKET: begin
          if (!counting) begin
            if (timer == 10'(BAND_SETTLE - 1)) begin
              counting    <= 1'b1;
              count_start <= 1'b1;
              count_long  <= 1'b1;
            end
          end else if (count_done) begin
            counting <= 1'b0;
            timer    <= '0;
            if (!second && !single) begin
              second          <= 1'b1;
              first_magnitude <= magnitude;
              first_above     <= above;
              first_below     <= below;
              first_count     <= count_value;
              band            <= first_band + 1'b1;
            end else begin
              band <= near_band;
              icp  <= near_icp;
              if (outside) begin
                state <= STATE_BAND_FAIL;
              end else begin
                state     <= STATE_AMP_FINAL;
                amp_phase <= AMP_DOWN;
                tail_code <= start_code;
              end
            end
          end
        end

        // Close the loop and count 512-cycle windows
        STATE_SETTLE, STATE_LOCKED: begin
          if (count_done) begin
            count_start <= 1'b1;
            count_long  <= 1'b0;
            if (!in_window)
              good <= '0;
            else if (good != 3'(LOCK_WINDOWS))
              good <= good + 1'b1;
            if (locking) begin
              state    <= STATE_LOCKED;
              lock     <= 1'b1;
              attempts <= '0;
            end else if (unlocking) begin
              state      <= STATE_SETTLE;
              lock       <= 1'b0;
              loss_event <= 1'b1;
            end else if (!lock) begin
              attempts   <= exhausted ? 5'd0 : attempts + 1'b1;
              loss_event <= exhausted;
            end
          end

          // Track the swing while locked: step down after the code below is seen to trip,
          // and up after several low samples
          track_timer <= track_timer + 1'b1;
          if (state != STATE_LOCKED || code_override) begin
            track_timer   <= '0;
            low_samples   <= '0;
            trial_periods <= '0;
            backoff       <= '0;
            trial         <= 1'b0;
          end else if (trial) begin
            if (track_timer == 7'(CODE_WAIT - 1)) begin
              track_timer <= '0;
              trial       <= 1'b0;

              // Go back up if the code below does not trip and wait twice as long for the next trial,
              // else try the next code a period later
              if (!amp_hi) begin
                tail_code <= tail_code + 1'b1;
                if (backoff != 3'(TRACK_BACKOFF))
                  backoff <= backoff + 1'b1;
              end else begin
                trial_periods <= 10'(TRACK_TRIAL - 1);
                backoff       <= '0;
              end
            end
          end else if (track_timer == 7'(TRACK_PERIOD - 1)) begin
            track_timer <= '0;
            if (!amp_hi) begin
              trial_periods <= '0;
              low_samples   <= low_samples + 1'b1;
              if (low_samples == 3'(TRACK_LOW - 1)) begin
                low_samples <= '0;
                if (tail_code != 8'd255)
                  tail_code <= tail_code + 1'b1;
              end
            end else begin
              low_samples   <= '0;
              trial_periods <= trial_periods + 1'b1;
              if (trial_periods == trial_wait - 1'b1) begin
                trial_periods <= '0;
                scatter       <= {scatter[5:0], scatter[6] ^ scatter[5]};
                if (tail_code != 8'd0) begin
                  tail_code <= tail_code - 1'b1;
                  trial     <= 1'b1;
                end
              end
            end
          end
        end

        // Failed states hold their codes and never lock
        default: ;
      endcase

      // Start again from the amplitude calibration
      if (restart) begin
        state       <= STATE_AMP_FIRST;
        amp_phase   <= AMP_COARSE;
        band        <= 4'(CALIBRATION_BAND);
        tail_code   <= '0;
        floor_code  <= '0;
        timer       <= '0;
        counting    <= 1'b0;
        force_vmid  <= 1'b1;
        mash_on     <= 1'b0;
        lock        <= 1'b0;
        count_start <= 1'b0;
        count_abort <= 1'b1;
      end

      // Losing the reference clears LOCK
      if (ref_lost_rise && lock) begin
        lock       <= 1'b0;
        good       <= '0;
        loss_event <= 1'b1;
        if (state == STATE_LOCKED && !restart)
          state <= STATE_SETTLE;
      end

      // Stop everything while disabled or powered down
      if (!enable || power_down) begin
        state       <= STATE_IDLE;
        band        <= 4'(CALIBRATION_BAND);
        tail_code   <= '0;
        icp         <= '0;
        force_vmid  <= 1'b1;
        mash_on     <= 1'b0;
        lock        <= 1'b0;
        counting    <= 1'b0;
        count_start <= 1'b0;
        count_abort <= state != STATE_IDLE;
      end
    end
  end

endmodule
