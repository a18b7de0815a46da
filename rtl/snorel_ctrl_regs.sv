// Register block

module snorel_ctrl_regs
  import snorel_ctrl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  // Register port
  input  logic [7:0]  address,
  input  logic        write,
  input  logic [7:0]  write_data,
  output logic [7:0]  read_data,

  // Settings
  output logic        enable,
  output logic        fractional,
  output logic        spread,
  output logic        offset,
  output logic        recalibrate,
  output logic        power_down,
  output logic        settings_written,
  output logic [23:0] fraction,
  output logic [23:0] depth,
  output logic [15:0] step,
  output logic [15:0] limit_1,
  output logic [15:0] limit_2,
  output logic [15:0] limit_3,
  output logic        band_override,
  output logic        code_override,
  output logic [3:0]  band_forced,
  output logic [7:0]  code_forced,
  output logic [7:0]  tolerance,
  output logic [7:0]  level_tolerance,
  output logic [7:0]  change_tolerance,

  // Read-back and status
  input  state_t      state,
  input  logic        lock,
  input  logic [3:0]  band,
  input  logic [7:0]  code,
  input  logic [1:0]  icp,
  input  logic        loss_event,
  input  logic        ref_lost_event
);

  logic [5:0]  control;
  logic        started;
  logic        stage_clk;
  logic        apply_clk;
  logic [15:0] stage;
  logic        loss;
  logic        ref_lost;
  logic        refused;

  logic        write_held;
  logic [7:0]  address_held;
  logic [7:0]  data_held;
  logic        write_apply;
  logic [7:0]  address_apply;
  logic [23:0] word;
  logic        to_control;
  logic        to_fraction;
  logic        to_depth;
  logic [24:0] word_floor;
  logic        word_legal;
  logic [24:0] depth_floor;

  logic [7:0]  data;
  logic        fraction_legal;
  logic        in_range;
  logic        commit;
  logic [5:0]  status;

  assign enable      = control[CONTROL_ENABLE];
  assign fractional  = control[CONTROL_FRACTIONAL];
  assign spread      = control[CONTROL_SPREAD];
  assign offset      = control[CONTROL_OFFSET];
  assign recalibrate = control[CONTROL_RECALIBRATE];
  assign power_down  = control[CONTROL_POWER_DOWN];

  // A write goes through three stages: the port's word is registered, the lower bytes are staged and the
  // whole word formed, and the word is checked and applied. The port's word arrives late in the cycle, and the
  // range check is a 25-bit subtraction that fans out to the write enable of every register, so each gets a
  // cycle of its own. The staging register is read and written only in the second stage, and the settings only
  // in the third, so back-to-back writes see every earlier one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_held   <= 1'b0;
      address_held <= '0;
      data_held    <= '0;
    end else begin
      write_held   <= write;
      address_held <= address;
      data_held    <= write_data;
    end
  end

  // Clock the second and third stages only when a write passes through them
  snorel_ctrl_gate stage_gate (.clk(clk), .enable(write_held), .gated_clk(stage_clk));
  snorel_ctrl_gate apply_gate (.clk(clk), .enable(write_apply), .gated_clk(apply_clk));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      write_apply <= 1'b0;
    else
      write_apply <= write_held;
  end

  // Stage the lower bytes and form the word
  always_ff @(posedge stage_clk or negedge rst_n) begin
    if (!rst_n) begin
      stage         <= '0;
      address_apply <= '0;
      word          <= '0;
      to_control    <= 1'b0;
      to_fraction   <= 1'b0;
      to_depth      <= 1'b0;
      word_floor    <= '0;
      word_legal    <= 1'b0;
    end else begin
      case (address_held)
        ADDRESS_FRACTION_0,
        ADDRESS_DEPTH_0,
        ADDRESS_STEP_0,
        ADDRESS_LIMIT_1_0,
        ADDRESS_LIMIT_2_0,
        ADDRESS_LIMIT_3_0:  stage[7:0] <= data_held;
        ADDRESS_FRACTION_1,
        ADDRESS_DEPTH_1:    stage[15:8] <= data_held;
        default: ;
      endcase
      address_apply <= address_held;
      word          <= {data_held, stage};
      to_control    <= address_held == ADDRESS_CONTROL;
      to_fraction   <= address_held == ADDRESS_FRACTION_2;
      to_depth      <= address_held == ADDRESS_DEPTH_2;
      word_floor    <= {1'b0, data_held, stage} + {1'b0, FRACTION_MIN};
      word_legal    <= {data_held, stage} >= FRACTION_MIN && {data_held, stage} <= FRACTION_MAX;
    end
  end

  assign data = word[23:16];

  // Check the fraction range that a write would leave, the spread's bottom included. The bottom is in range
  // when the fraction reaches the depth plus FRACTION_MIN, and that sum is formed a cycle ahead for the
  // written word and kept beside the depth register, so only comparisons remain in this stage.
  assign fraction_legal = fraction >= FRACTION_MIN && fraction <= FRACTION_MAX;

  assign in_range = to_fraction ? word_legal && (!spread || {1'b0, word} >= depth_floor)
                  : to_depth    ? fraction_legal && (!spread || {1'b0, fraction} >= word_floor)
                                : fraction_legal && (!data[CONTROL_SPREAD] || {1'b0, fraction} >= depth_floor);

  assign commit = to_control || to_fraction || to_depth ? in_range
                                                        : address_apply != ADDRESS_INTEGER || data == INTEGER_RESET;

  // Apply the word to the settings
  always_ff @(posedge apply_clk or negedge rst_n) begin
    if (!rst_n) begin
      fraction         <= FRACTION_RESET;
      depth            <= DEPTH_RESET;
      depth_floor      <= {1'b0, DEPTH_RESET} + {1'b0, FRACTION_MIN};
      step             <= STEP_RESET;
      limit_1          <= 16'(ICP_LIMIT_1);
      limit_2          <= 16'(ICP_LIMIT_2);
      limit_3          <= 16'(ICP_LIMIT_3);
      band_override    <= 1'b0;
      code_override    <= 1'b0;
      band_forced      <= 4'(CALIBRATION_BAND);
      code_forced      <= '0;
      tolerance        <= WINDOW_RESET;
      level_tolerance  <= LEVEL_RESET;
      change_tolerance <= CHANGE_RESET;
    end else if (commit) begin
      case (address_apply)
        ADDRESS_FRACTION_2: fraction <= word;
        ADDRESS_DEPTH_2: begin
          depth       <= word;
          depth_floor <= word_floor;
        end
        ADDRESS_STEP_1:     step <= {data, word[7:0]};
        ADDRESS_LIMIT_1_1:  limit_1 <= {data, word[7:0]};
        ADDRESS_LIMIT_2_1:  limit_2 <= {data, word[7:0]};
        ADDRESS_LIMIT_3_1:  limit_3 <= {data, word[7:0]};
        ADDRESS_BAND:       band_forced <= data[3:0];
        ADDRESS_CODE:       code_forced <= data;
        ADDRESS_OVERRIDE:   {code_override, band_override} <= data[1:0];
        ADDRESS_WINDOW:     tolerance <= data;
        ADDRESS_LEVEL:      level_tolerance <= data;
        ADDRESS_CHANGE:     change_tolerance <= data;
        default: ;
      endcase
    end
  end

  // Apply the control word and keep the sticky status bits. Power-down is set at reset and cleared on the
  // first cycle after it, when the sequence starts on its own; after that only the host sets and clears it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control          <= CONTROL_RESET[5:0];
      started          <= 1'b0;
      settings_written <= 1'b0;
      loss             <= 1'b0;
      ref_lost         <= 1'b0;
      refused          <= 1'b0;
    end else begin
      settings_written <= 1'b0;

      if (!started) begin
        started <= 1'b1;
        if (control[CONTROL_ENABLE])
          control[CONTROL_POWER_DOWN] <= 1'b0;
      end

      if (loss_event)
        loss <= 1'b1;
      if (ref_lost_event)
        ref_lost <= 1'b1;

      if (write_apply && !commit)
        refused <= 1'b1;

      if (write_apply && commit) begin
        case (address_apply)
          ADDRESS_CONTROL: begin
            control          <= data[5:0];
            settings_written <= 1'b1;
          end
          ADDRESS_FRACTION_2,
          ADDRESS_DEPTH_2,
          ADDRESS_STEP_1:     settings_written <= 1'b1;
          ADDRESS_STATUS: begin
            if (data[STATUS_LOSS])
              loss <= loss_event;
            if (data[STATUS_REF_LOST])
              ref_lost <= ref_lost_event;
            if (data[STATUS_REFUSED])
              refused <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  // Read one cycle after the address
  always_comb begin
    status                   = '0;
    status[STATUS_LOCK]      = lock;
    status[STATUS_LOSS]      = loss;
    status[STATUS_REF_LOST]  = ref_lost;
    status[STATUS_BAND_FAIL] = state == STATE_BAND_FAIL;
    status[STATUS_AMP_FAIL]  = state == STATE_AMP_FAIL;
    status[STATUS_REFUSED]   = refused;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      case (address)
        ADDRESS_CONTROL:    read_data <= {2'd0, control};
        ADDRESS_INTEGER:    read_data <= INTEGER_RESET;
        ADDRESS_FRACTION_0: read_data <= fraction[7:0];
        ADDRESS_FRACTION_1: read_data <= fraction[15:8];
        ADDRESS_FRACTION_2: read_data <= fraction[23:16];
        ADDRESS_DEPTH_0:    read_data <= depth[7:0];
        ADDRESS_DEPTH_1:    read_data <= depth[15:8];
        ADDRESS_DEPTH_2:    read_data <= depth[23:16];
        ADDRESS_STEP_0:     read_data <= step[7:0];
        ADDRESS_STEP_1:     read_data <= step[15:8];
        ADDRESS_LIMIT_1_0:  read_data <= limit_1[7:0];
        ADDRESS_LIMIT_1_1:  read_data <= limit_1[15:8];
        ADDRESS_LIMIT_2_0:  read_data <= limit_2[7:0];
        ADDRESS_LIMIT_2_1:  read_data <= limit_2[15:8];
        ADDRESS_LIMIT_3_0:  read_data <= limit_3[7:0];
        ADDRESS_LIMIT_3_1:  read_data <= limit_3[15:8];
        ADDRESS_BAND:       read_data <= {4'd0, band};
        ADDRESS_CODE:       read_data <= code;
        ADDRESS_OVERRIDE:   read_data <= {6'd0, code_override, band_override};
        ADDRESS_WINDOW:     read_data <= tolerance;
        ADDRESS_STATE:      read_data <= {2'd0, icp, state};
        ADDRESS_STATUS:     read_data <= {2'd0, status};
        ADDRESS_LEVEL:      read_data <= level_tolerance;
        ADDRESS_CHANGE:     read_data <= change_tolerance;
        default:            read_data <= '0;
      endcase
    end
  end

endmodule
