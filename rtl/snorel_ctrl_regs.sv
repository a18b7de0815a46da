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

  // Read-back and status
  input  state_t      state,
  input  logic        lock,
  input  logic [3:0]  band,
  input  logic [7:0]  code,
  input  logic [1:0]  icp,
  input  logic        loss_event,
  input  logic        ref_lost_event
);

  logic [4:0]  control;
  logic [15:0] stage;
  logic        loss;
  logic        ref_lost;
  logic        refused;

  logic [23:0] next_fraction;
  logic [23:0] next_depth;
  logic        next_spread;
  logic [24:0] bottom;
  logic        in_range;
  logic        commit;
  logic [5:0]  status;

  assign enable      = control[CONTROL_ENABLE];
  assign fractional  = control[CONTROL_FRACTIONAL];
  assign spread      = control[CONTROL_SPREAD];
  assign offset      = control[CONTROL_OFFSET];
  assign recalibrate = control[CONTROL_RECALIBRATE];

  // Check the fraction range that a write would leave, the spread's bottom included
  assign next_fraction = address == ADDRESS_FRACTION_2 ? {write_data, stage} : fraction;
  assign next_depth    = address == ADDRESS_DEPTH_2 ? {write_data, stage} : depth;
  assign next_spread   = address == ADDRESS_CONTROL ? write_data[CONTROL_SPREAD] : spread;
  assign bottom        = {1'b0, next_fraction} - {1'b0, next_depth};
  assign in_range      = next_fraction >= FRACTION_MIN && next_fraction <= FRACTION_MAX &&
                         (!next_spread || (!bottom[24] && bottom[23:0] >= FRACTION_MIN));

  always_comb begin
    case (address)
      ADDRESS_CONTROL, ADDRESS_FRACTION_2, ADDRESS_DEPTH_2: commit = in_range;
      ADDRESS_INTEGER: commit = write_data == INTEGER_RESET;
      default: commit = 1'b1;
    endcase
  end

  // Write
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control       <= CONTROL_RESET[4:0];
      stage         <= '0;
      fraction      <= FRACTION_RESET;
      depth         <= DEPTH_RESET;
      step          <= STEP_RESET;
      limit_1       <= 16'(ICP_LIMIT_1);
      limit_2       <= 16'(ICP_LIMIT_2);
      limit_3       <= 16'(ICP_LIMIT_3);
      band_override <= 1'b0;
      code_override <= 1'b0;
      band_forced   <= 4'(CALIBRATION_BAND);
      code_forced   <= '0;
      tolerance     <= WINDOW_RESET;
      loss          <= 1'b0;
      ref_lost      <= 1'b0;
      refused       <= 1'b0;
    end else begin
      if (loss_event)
        loss <= 1'b1;
      if (ref_lost_event)
        ref_lost <= 1'b1;

      if (write && !commit)
        refused <= 1'b1;

      // Lower bytes wait in the stage until the top byte commits the word
      if (write && commit) begin
        case (address)
          ADDRESS_CONTROL:    control <= write_data[4:0];
          ADDRESS_FRACTION_0,
          ADDRESS_DEPTH_0,
          ADDRESS_STEP_0,
          ADDRESS_LIMIT_1_0,
          ADDRESS_LIMIT_2_0,
          ADDRESS_LIMIT_3_0:  stage[7:0] <= write_data;
          ADDRESS_FRACTION_1,
          ADDRESS_DEPTH_1:    stage[15:8] <= write_data;
          ADDRESS_FRACTION_2: fraction <= {write_data, stage};
          ADDRESS_DEPTH_2:    depth <= {write_data, stage};
          ADDRESS_STEP_1:     step <= {write_data, stage[7:0]};
          ADDRESS_LIMIT_1_1:  limit_1 <= {write_data, stage[7:0]};
          ADDRESS_LIMIT_2_1:  limit_2 <= {write_data, stage[7:0]};
          ADDRESS_LIMIT_3_1:  limit_3 <= {write_data, stage[7:0]};
          ADDRESS_BAND:       band_forced <= write_data[3:0];
          ADDRESS_CODE:       code_forced <= write_data;
          ADDRESS_OVERRIDE:   {code_override, band_override} <= write_data[1:0];
          ADDRESS_WINDOW:     tolerance <= write_data;
          ADDRESS_STATUS: begin
            if (write_data[STATUS_LOSS])
              loss <= loss_event;
            if (write_data[STATUS_REF_LOST])
              ref_lost <= ref_lost_event;
            if (write_data[STATUS_REFUSED])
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
        ADDRESS_CONTROL:    read_data <= {3'd0, control};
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
        default:            read_data <= '0;
      endcase
    end
  end

endmodule
