`timescale 1ns / 1ps

module trim #(
  // The 50 us wait after a code change is over twice the slowest amplitude
  // recovery measured on transistors after a bit 5 switch from a settled sine
  // (code 32 to 31, 23.7 us at ff_3v6_85, powerup bench). The first code waits
  // 60 us, the start-up limit of the IP, because start may come together with en.
  parameter int unsigned WAIT_START = 600,
  parameter int unsigned WAIT_CODE = 500,
  parameter int unsigned PERIODS = 256,
  // An osc period outside 4 to 64 clk cycles (2.5 MHz to 156 kHz) is no
  // oscillation of the core: chatter below, a dead oscillator above.
  parameter int unsigned PERIOD_MIN = 4,
  parameter int unsigned PERIOD_MAX = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        osc,
  input  logic [15:0] target,
  output logic [5:0]  code,
  output logic        done,
  output logic        err
);

  localparam logic [5:0] CODE_CENTRE = 6'd32;
  localparam logic [5:0] CODE_LAST = 6'd63;
  localparam logic [15:0] COUNT_FULL = 16'hffff;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    ARM,
    COUNT,
    DECIDE,
    FINISH,
    FAIL
  } state_t;

  typedef enum logic [1:0] {
    SEARCH,
    RESULT,
    BELOW,
    ABOVE
  } phase_t;

  state_t state;
  phase_t phase;

  // reset asserted at once, released on clk
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n <= reset_meta;
    end
  end

  // osc synchroniser and rising-edge detect
  logic osc_meta, osc_sync, osc_last;
  logic osc_edge;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      osc_meta <= 1'b0;
      osc_sync <= 1'b0;
      osc_last <= 1'b0;
    end else begin
      osc_meta <= osc;
      osc_sync <= osc_meta;
      osc_last <= osc_sync;
    end
  end

  assign osc_edge = osc_sync & ~osc_last;

  // start edge
  logic start_last;
  logic start_rise;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) start_last <= 1'b0;
    else start_last <= start;
  end

  assign start_rise = start & ~start_last;

  // counters
  logic [$clog2(WAIT_START + 1) - 1:0] wait_count;
  logic [$clog2(PERIOD_MAX + 1) - 1:0] period_count;
  logic [$clog2(PERIODS + 1) - 1:0] edge_count;
  logic [15:0] cycle_count;
  logic [15:0] cycle_next;
  logic [15:0] measured;

  assign cycle_next = (cycle_count == COUNT_FULL) ? COUNT_FULL : cycle_count + 16'd1;

  // search registers
  logic [5:0] result;
  logic [2:0] bit_index;
  logic [5:0] best_code;
  logic [15:0] best_count;
  logic best_valid;

  logic [5:0] trial;
  logic wait_over;
  logic period_short;
  logic period_long;

  assign trial = result | (6'd1 << bit_index);
  assign wait_over = (wait_count == '0);
  assign period_short = osc_edge && (period_count < PERIOD_MIN - 1);
  assign period_long = !osc_edge && (period_count >= PERIOD_MAX - 1);

  // distance to target
  logic [15:0] measured_error;
  logic [15:0] best_error;
  logic measured_nearer;

  assign measured_error = (measured > target) ? measured - target : target - measured;
  assign best_error = (best_count > target) ? best_count - target : target - best_count;
  assign measured_nearer = !best_valid || (measured_error < best_error);

  // next code to count after the search, or none
  logic next_valid;
  logic [5:0] next_code;
  phase_t next_phase;

  always_comb begin
    next_valid = 1'b0;
    next_code = result;
    next_phase = ABOVE;
    if (phase == SEARCH && !best_valid) begin
      next_valid = 1'b1;
      next_code = result;
      next_phase = RESULT;
    end else if ((phase == SEARCH || phase == RESULT) && result != 6'd0) begin
      next_valid = 1'b1;
      next_code = result - 6'd1;
      next_phase = BELOW;
    end else if (phase != ABOVE && result != CODE_LAST) begin
      next_valid = 1'b1;
      next_code = result + 6'd1;
      next_phase = ABOVE;
    end
  end

  // search sequence
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      phase <= SEARCH;
      code <= CODE_CENTRE;
      done <= 1'b0;
      err <= 1'b0;
      wait_count <= '0;
      period_count <= '0;
      edge_count <= '0;
      cycle_count <= '0;
      measured <= '0;
      result <= '0;
      bit_index <= '0;
      best_code <= CODE_CENTRE;
      best_count <= '0;
      best_valid <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start_rise) begin
            done <= 1'b0;
            err <= 1'b0;
            phase <= SEARCH;
            result <= '0;
            bit_index <= 3'd5;
            best_valid <= 1'b0;
            code <= CODE_CENTRE;
            wait_count <= WAIT_START[$bits(wait_count) - 1:0];
            state <= SETTLE;
          end
        end

        SETTLE: begin
          if (wait_over) begin
            period_count <= '0;
            state <= ARM;
          end else begin
            wait_count <= wait_count - 1'b1;
          end
        end

        // the count starts on an osc edge, bounded by PERIOD_MAX
        ARM: begin
          if (osc_edge) begin
            period_count <= '0;
            edge_count <= '0;
            cycle_count <= '0;
            state <= COUNT;
          end else if (period_long) begin
            state <= FAIL;
          end else begin
            period_count <= period_count + 1'b1;
          end
        end

        COUNT: begin
          cycle_count <= cycle_next;
          if (period_short || period_long) begin
            state <= FAIL;
          end else if (osc_edge) begin
            period_count <= '0;
            edge_count <= edge_count + 1'b1;
            if (edge_count == PERIODS - 1) begin
              measured <= cycle_next;
              state <= DECIDE;
            end
          end else begin
            period_count <= period_count + 1'b1;
          end
        end

        DECIDE: begin
          if (phase == SEARCH) begin
            if (measured <= target) begin
              result <= trial;
              best_code <= trial;
              best_count <= measured;
              best_valid <= 1'b1;
            end
          end else if (measured_nearer) begin
            best_code <= code;
            best_count <= measured;
            best_valid <= 1'b1;
          end

          if (phase == SEARCH && bit_index != 3'd0) begin
            bit_index <= bit_index - 3'd1;
            code <= ((measured <= target) ? trial : result) | (6'd1 << (bit_index - 3'd1));
            wait_count <= WAIT_CODE[$bits(wait_count) - 1:0];
            state <= SETTLE;
          end else begin
            state <= FINISH;
          end
        end

        // after the search: the result, if never counted, then its neighbours
        FINISH: begin
          if (next_valid) begin
            phase <= next_phase;
            code <= next_code;
            wait_count <= WAIT_CODE[$bits(wait_count) - 1:0];
            state <= SETTLE;
          end else begin
            code <= best_code;
            err <= (best_code == 6'd0 && best_count > target)
                || (best_code == CODE_LAST && best_count < target);
            done <= 1'b1;
            state <= IDLE;
          end
        end

        FAIL: begin
          code <= CODE_CENTRE;
          err <= 1'b1;
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
