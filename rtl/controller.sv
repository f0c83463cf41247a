// Shemta controller

`timescale 1ns/1ps

module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tm,
    input  logic       cmp,
    input  logic       cmp2,
    output logic       smp,
    output logic       cmp_en,
    output logic [9:0] dac,
    output logic       ota_en,
    output logic       int_rst,
    output logic       phase,
    output logic       up,
    output logic       fb_on,
    output logic [9:0] code,
    output logic       done,
    output logic [3:0] mct,
    output logic [7:0] count_d,
    output logic [7:0] count_i,
    output logic       clip,
    output logic       valid
);

  typedef enum logic [2:0] {
    CONVERT,
    WAKE,
    RESET,
    PHI1,
    PHI2,
    IDLE
  } state_e;

  localparam logic [6:0] WakeLast  = 7'd31;
  localparam logic [6:0] ResetLast = 7'd1;
  localparam logic [6:0] CycleLast = 7'd127;
  localparam logic [3:0] MctFirst  = 4'd9;

  // Test mode synchroniser
  logic tm_meta, tm_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tm_meta <= 1'b0;
      tm_sync <= 1'b0;
    end else begin
      tm_meta <= tm;
      tm_sync <= tm_meta;
    end
  end

  // Rising-edge state
  state_e     state_q, state_d;
  logic [6:0] step_q, step_d;
  logic [9:0] mask_q, mask_d;
  logic [9:0] trial_q, trial_d;
  logic [3:0] index_q, index_d;
  logic       inverted_q, inverted_d;
  logic [7:0] tally_q, tally_d;
  logic [7:0] direct_q, direct_d;
  logic       testing_q, testing_d;

  logic       smp_d, cmp_en_d, ota_en_d, int_rst_d, phase_d, done_d, valid_d, clip_d;
  logic [9:0] code_d;
  logic [3:0] mct_d;
  logic [7:0] direct_out_d, inverted_out_d;

  // Falling-edge state
  logic [9:0] dac_fall_q;
  logic       up_fall_q, fb_on_fall_q;

  logic [9:0] resolved;
  logic [9:0] pattern_a, pattern_b;
  logic [9:0] one_hot;
  logic       saturated;
  logic [3:0] slot;

  assign slot = step_q[3:0];

  // Decode the SAR step and the test patterns
  always_comb begin
    resolved = (trial_q & ~mask_q) | (mask_q & {10{cmp}}) | (mask_q >> 1);

    one_hot   = 10'd1 << index_q;
    pattern_a = inverted_q ? ~one_hot : one_hot;
    pattern_b = inverted_q ? ~(one_hot - 10'd1) : (one_hot - 10'd1);

    // A saturated reading can end one count short of the rail, because its first
    // decision is taken on the freshly reset integrator, so 1 and 127 clip too.
    saturated = (direct_q <= 8'd1) || (direct_q >= 8'd127) ||
                (tally_q <= 8'd1) || (tally_q >= 8'd127);
  end

  // Next state
  always_comb begin
    state_d    = state_q;
    step_d     = step_q;
    mask_d     = mask_q;
    trial_d    = trial_q;
    index_d    = index_q;
    inverted_d = inverted_q;
    tally_d    = tally_q;
    direct_d   = direct_q;
    testing_d  = testing_q;

    smp_d          = smp;
    cmp_en_d       = cmp_en;
    ota_en_d       = ota_en;
    int_rst_d      = int_rst;
    phase_d        = phase;
    code_d         = code;
    done_d         = 1'b0;
    mct_d          = mct;
    direct_out_d   = count_d;
    inverted_out_d = count_i;
    clip_d         = clip;
    valid_d        = 1'b0;

    if (!tm_sync && state_q != CONVERT) begin
      // Leave test mode and start a frame at t = 0
      // A fall of tm during the readings abandons the test the same way.
      state_d   = CONVERT;
      step_d    = 7'd0;
      testing_d = 1'b0;
      trial_d   = 10'd0;
      mask_d    = 10'd0;
      smp_d     = 1'b1;
      cmp_en_d  = 1'b0;
      ota_en_d  = 1'b0;
      int_rst_d = 1'b0;
      phase_d   = 1'b0;
    end else if (tm_sync && state_q == CONVERT) begin
      // Abandon the conversion and wake the test circuitry
      state_d    = WAKE;
      step_d     = 7'd0;
      testing_d  = 1'b1;
      index_d    = MctFirst;
      inverted_d = 1'b0;
      tally_d    = 8'd0;
      trial_d    = 10'd0;
      mask_d     = 10'd0;
      smp_d      = 1'b0;
      cmp_en_d   = 1'b0;
      ota_en_d   = 1'b1;
      int_rst_d  = 1'b1;
      phase_d    = 1'b0;
    end else begin
      case (state_q)
        CONVERT: begin
          step_d = {3'd0, slot + 4'd1};
          case (slot)
            4'd3: begin
              smp_d    = 1'b0;
              cmp_en_d = 1'b1;
              trial_d  = 10'b10_0000_0000;
              mask_d   = 10'b10_0000_0000;
            end
            4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12: begin
              trial_d = resolved;
              mask_d  = mask_q >> 1;
            end
            4'd13: begin
              trial_d  = resolved;
              mask_d   = 10'd0;
              code_d   = resolved;
              done_d   = 1'b1;
              cmp_en_d = 1'b0;
            end
            4'd15: begin
              smp_d   = 1'b1;
              trial_d = 10'd0;
            end
            default: ;
          endcase
        end

        WAKE: begin
          if (step_q == WakeLast) begin
            state_d = RESET;
            step_d  = 7'd0;
          end else begin
            step_d = step_q + 7'd1;
          end
        end

        RESET: begin
          if (step_q == ResetLast) begin
            state_d   = PHI1;
            step_d    = 7'd0;
            int_rst_d = 1'b0;
          end else begin
            step_d = step_q + 7'd1;
          end
        end

        PHI1: begin
          state_d = PHI2;
          phase_d = 1'b1;
          tally_d = tally_q + {7'd0, up_fall_q};
        end

        PHI2: begin
          phase_d = 1'b0;
          if (step_q != CycleLast) begin
            state_d = PHI1;
            step_d  = step_q + 7'd1;
          end else if (!inverted_q) begin
            // Keep the direct count and start the inverted reading
            state_d    = RESET;
            step_d     = 7'd0;
            inverted_d = 1'b1;
            direct_d   = tally_q;
            tally_d    = 8'd0;
            int_rst_d  = 1'b1;
          end else begin
            // Publish the pair
            direct_out_d   = direct_q;
            inverted_out_d = tally_q;
            clip_d         = saturated;
            mct_d          = index_q;
            valid_d        = 1'b1;

            // Move to the next transition or stop
            step_d     = 7'd0;
            inverted_d = 1'b0;
            tally_d    = 8'd0;
            if (index_q == 4'd0) begin
              // Track while waiting, so the top plates stay at vcm when the array
              // moves and the floating X is never driven past the rails
              state_d  = IDLE;
              ota_en_d = 1'b0;
              smp_d    = 1'b1;
            end else begin
              state_d   = RESET;
              index_d   = index_q - 4'd1;
              int_rst_d = 1'b1;
            end
          end
        end

        IDLE: ;

        default: begin
          state_d   = CONVERT;
          step_d    = 7'd0;
          testing_d = 1'b0;
          smp_d     = 1'b1;
        end
      endcase
    end
  end

  // Register rising-edge state and outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q    <= CONVERT;
      step_q     <= 7'd0;
      mask_q     <= 10'd0;
      trial_q    <= 10'd0;
      index_q    <= MctFirst;
      inverted_q <= 1'b0;
      tally_q    <= 8'd0;
      direct_q   <= 8'd0;
      testing_q  <= 1'b0;
      smp        <= 1'b1;
      cmp_en     <= 1'b0;
      ota_en     <= 1'b0;
      int_rst    <= 1'b0;
      phase      <= 1'b0;
      code       <= 10'd0;
      done       <= 1'b0;
      mct        <= 4'd0;
      count_d    <= 8'd0;
      count_i    <= 8'd0;
      clip       <= 1'b0;
      valid      <= 1'b0;
    end else begin
      state_q    <= state_d;
      step_q     <= step_d;
      mask_q     <= mask_d;
      trial_q    <= trial_d;
      index_q    <= index_d;
      inverted_q <= inverted_d;
      tally_q    <= tally_d;
      direct_q   <= direct_d;
      testing_q  <= testing_d;
      smp        <= smp_d;
      cmp_en     <= cmp_en_d;
      ota_en     <= ota_en_d;
      int_rst    <= int_rst_d;
      phase      <= phase_d;
      code       <= code_d;
      done       <= done_d;
      mct        <= mct_d;
      count_d    <= direct_out_d;
      count_i    <= inverted_out_d;
      clip       <= clip_d;
      valid      <= valid_d;
    end
  end

  // Move the array mid-clock in test mode
  // The phase generator switches the top plates on the rising edge, so the
  // pattern, feedback enable and polarity are registered on the falling edge.
  // In conversion the falling-edge register follows the rising-edge pattern,
  // which keeps dac steady when the output select changes.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac_fall_q   <= 10'd0;
      up_fall_q    <= 1'b0;
      fb_on_fall_q <= 1'b0;
    end else begin
      case (state_q)
        WAKE, RESET: begin
          dac_fall_q   <= pattern_a;
          up_fall_q    <= 1'b0;
          fb_on_fall_q <= 1'b0;
        end
        PHI1: begin
          dac_fall_q   <= pattern_a;
          up_fall_q    <= cmp2;
          fb_on_fall_q <= 1'b0;
        end
        PHI2: begin
          dac_fall_q   <= pattern_b;
          fb_on_fall_q <= 1'b1;
        end
        IDLE: begin
          dac_fall_q   <= 10'd0;
          up_fall_q    <= 1'b0;
          fb_on_fall_q <= 1'b0;
        end
        default: begin
          dac_fall_q   <= trial_q;
          up_fall_q    <= 1'b0;
          fb_on_fall_q <= 1'b0;
        end
      endcase
    end
  end

  // Select the array drive
  // testing_q is a flop, so the select never glitches at a state change.
  assign dac   = testing_q ? dac_fall_q : trial_q;
  assign up    = testing_q & up_fall_q;
  assign fb_on = testing_q & fb_on_fall_q;

endmodule
