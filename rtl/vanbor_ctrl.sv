module vanbor_ctrl (
  input  logic       clk,
  input  logic       clear_n,
  input  logic       vdd_good,
  input  logic       bg_ready,
  input  logic       decision,
  output logic       cal,
  output logic       preset,
  output logic       miller_on,
  output logic       cal_src,
  output logic       hold_fall,
  output logic       force_rise,
  output logic       armed,
  output logic       cal_done,
  output logic [4:0] code
);

  typedef enum logic [3:0] {
    IDLE, SETTLE, SEARCH, HOLD_PRESET, DROP_PRESET, CLOSE_LOOP, WAIT_LOOP,
    FORCE_RISE, CHECK, ARMED
  } state_t;

  state_t     state;
  logic [5:0] count;
  logic [4:0] code_flip;
  logic       hold_fall_n;
  logic       miller_off;
  logic       vdd_meta, vdd_sync;
  logic       bg_meta, bg_sync;
  logic       decision_fall;
  logic       stop;
  logic       gclk;
  logic       good;
  logic       calibrating;
  logic       searching;
  logic       abort;
  logic [2:0] bit_index;

  // clock gate
  // the enable is taken while clk is low, so gclk has no runt pulse when armed stops it
  always_latch begin
    if (!clk)
      stop = armed;
  end

  assign gclk = clk & ~stop;

  // registers whose reset value is 1 are kept inverted, so an all-zero power-up
  // state already equals the reset state before the first clock edge
  assign hold_fall = ~hold_fall_n;
  assign miller_on = ~miller_off;
  assign code      = code_flip ^ 5'b10000;

  // input synchronisers
  always_ff @(posedge gclk or negedge clear_n) begin
    if (!clear_n) begin
      vdd_meta <= 1'b0;
      vdd_sync <= 1'b0;
      bg_meta  <= 1'b0;
      bg_sync  <= 1'b0;
    end else begin
      vdd_meta <= vdd_good;
      vdd_sync <= vdd_meta;
      bg_meta  <= bg_ready;
      bg_sync  <= bg_meta;
    end
  end

  assign good        = vdd_sync & bg_sync;
  assign calibrating = state != IDLE && state != FORCE_RISE && state != CHECK && state != ARMED;
  assign searching   = state == SETTLE || state == SEARCH;
  assign bit_index   = 3'd4 - count[5:3];

  // decision capture on the falling edge of the last clock of a bit
  always_ff @(negedge gclk or negedge clear_n) begin
    if (!clear_n)
      decision_fall <= 1'b0;
    else if (state == SEARCH && count[2:0] == 3'd7)
      decision_fall <= decision;
  end

  // sequencer
  always_ff @(posedge gclk or negedge clear_n) begin
    if (!clear_n) begin
      state       <= IDLE;
      count       <= '0;
      code_flip   <= '0;
      cal         <= 1'b0;
      preset      <= 1'b0;
      miller_off  <= 1'b0;
      cal_src     <= 1'b0;
      hold_fall_n <= 1'b0;
      force_rise  <= 1'b0;
      armed       <= 1'b0;
      cal_done    <= 1'b0;
      abort       <= 1'b0;
    end else if (!good && searching) begin
      // an abandoned search leaves through the hand-over, so the loop never closes from a rail
      state      <= HOLD_PRESET;
      count      <= '0;
      preset     <= 1'b1;
      miller_off <= 1'b0;
      abort      <= 1'b1;
    end else begin
      if (!good && calibrating)
        abort <= 1'b1;

      case (state)
        IDLE: begin
          count <= '0;
          if (good) begin
            state      <= SETTLE;
            cal        <= 1'b1;
            cal_src    <= 1'b1;
            miller_off <= 1'b1;
          end
        end

        SETTLE: begin
          count <= count + 6'd1;
          if (count == 6'd3) begin
            state     <= SEARCH;
            count     <= '0;
            code_flip <= '0;
            preset    <= 1'b1;
          end
        end

        SEARCH: begin
          count  <= count + 6'd1;
          preset <= 1'b0;
          if (count[2:0] == 3'd7) begin
            code_flip[bit_index] <= (bit_index == 3'd4) ? ~decision_fall : decision_fall;
            if (bit_index != 3'd0) begin
              code_flip[bit_index - 3'd1] <= 1'b1;
              preset                      <= 1'b1;
            end
          end
          if (count == 6'd39) begin
            state     <= HOLD_PRESET;
            count     <= '0;
            preset     <= 1'b1;
            miller_off <= 1'b0;
          end
        end

        HOLD_PRESET: begin
          state  <= DROP_PRESET;
          preset <= 1'b0;
        end

        DROP_PRESET: begin
          state <= CLOSE_LOOP;
          cal   <= 1'b0;
        end

        CLOSE_LOOP: state <= WAIT_LOOP;

        WAIT_LOOP: begin
          count   <= '0;
          cal_src <= 1'b0;
          if (abort || !good) begin
            state     <= IDLE;
            code_flip <= '0;
            abort     <= 1'b0;
          end else begin
            state       <= FORCE_RISE;
            cal_done    <= 1'b1;
            hold_fall_n <= 1'b1;
            force_rise  <= 1'b1;
          end
        end

        // the rising tap is held until the reference has settled after the hand-over, because
        // a good report read on the disturbed reference would latch the falling tap
        FORCE_RISE: begin
          count <= count + 6'd1;
          if (count == 6'd7) begin
            state      <= CHECK;
            count      <= '0;
            force_rise <= 1'b0;
          end
        end

        CHECK: begin
          if (!vdd_sync)
            count <= '0;
          else if (count == 6'd3) begin
            state <= ARMED;
            armed <= 1'b1;
          end else
            count <= count + 6'd1;
        end

        ARMED: ;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
