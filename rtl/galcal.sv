// Calibration sequencer

// Keep a time unit, because d_cosim rounds ngspice's time to it.
`timescale 1ns / 1ps

module galcal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic [7:0] trim_in,
    input  logic [3:0] code_in,
    input  logic       cmp,
    output logic [7:0] trim,
    output logic [3:0] code,
    output logic       calen,
    output logic       calrst,
    output logic       calint,
    output logic       calchp,
    output logic       done
);

  localparam logic [7:0] SETTLE_CLOCKS = 8'd128;
  localparam logic [6:0] RESET_CLOCKS = 7'd4;
  localparam logic [6:0] INTEGRATE_CLOCKS = 7'd32;
  localparam logic [6:0] WAIT_CLOCKS = 7'd4;

  // the replica's tail follows the code, so it is calibrated at code 4
  localparam logic [3:0] CAL_CODE = 4'd4;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    RESET,
    INTEGRATE,
    WAIT
  } state_t;

  state_t state, state_next;
  logic [6:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [7:0] offset_code, offset_code_next;
  logic calen_next, calrst_next, calint_next, calchp_next, done_next;
  logic [1:0] start_sync;
  logic [1:0] cmp_sync;
  logic start_last;
  logic start_rise;
  logic cmp_high;

  // synchronise START and CALCMP
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 2'b00;
      cmp_sync   <= 2'b00;
      start_last <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      cmp_sync   <= {cmp_sync[0], cmp};
      start_last <= start_sync[1];
    end
  end

  assign start_rise = start_sync[1] && !start_last;
  assign cmp_high   = cmp_sync[1];

  // sequence the successive approximation
  always_comb begin
    state_next       = state;
    count_next       = count;
    bit_index_next   = bit_index;
    offset_code_next = offset_code;
    calen_next       = calen;
    calrst_next      = 1'b0;
    calint_next      = 1'b0;
    calchp_next      = 1'b0;
    done_next        = done;

    case (state)
      IDLE: begin
        if (start_rise) begin
          // The first trial, u = 128, is t = 0, and settling runs at it.
          state_next       = SETTLE;
          count_next       = 7'(SETTLE_CLOCKS - 8'd1);
          bit_index_next   = 3'd7;
          offset_code_next = 8'h80;
          calen_next       = 1'b1;
          done_next        = 1'b0;
        end else if (load) begin
          offset_code_next = trim_in ^ 8'h80;
          done_next        = 1'b0;
        end
      end

      SETTLE: begin
        if (count == 7'd0) begin
          state_next  = RESET;
          count_next  = RESET_CLOCKS - 7'd1;
          calrst_next = 1'b1;
        end else begin
          count_next = count - 7'd1;
        end
      end

      RESET: begin
        if (count == 7'd0) begin
          state_next  = INTEGRATE;
          count_next  = INTEGRATE_CLOCKS - 7'd1;
          calint_next = 1'b1;
        end else begin
          count_next  = count - 7'd1;
          calrst_next = 1'b1;
        end
      end

      INTEGRATE: begin
        if (count == 7'd0) begin
          state_next = WAIT;
          count_next = WAIT_CLOCKS - 7'd1;
        end else begin
          // Chop + - - + over 8, 16 and 8 clocks, so that a fixed skew between
          // CALINT and CALCHP cancels.
          count_next  = count - 7'd1;
          calint_next = 1'b1;
          calchp_next = (count_next >= 7'd8) && (count_next < 7'd24);
        end
      end

      WAIT: begin
        if (count == 7'd0) begin
          // A high CALCMP says gm, and so f0, is too high: drop the bit.
          if (cmp_high) offset_code_next[bit_index] = 1'b0;

          if (bit_index == 3'd0) begin
            state_next = IDLE;
            calen_next = 1'b0;
            done_next  = 1'b1;
          end else begin
            state_next                       = RESET;
            count_next                       = RESET_CLOCKS - 7'd1;
            bit_index_next                   = bit_index - 3'd1;
            offset_code_next[bit_index_next] = 1'b1;
            calrst_next                      = 1'b1;
          end
        end else begin
          count_next = count - 7'd1;
        end
      end

      default: begin
        state_next = IDLE;
        calen_next = 1'b0;
      end
    endcase
  end

  // hold the state and the registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      count       <= 7'd0;
      bit_index   <= 3'd0;
      offset_code <= 8'h80;
      calen       <= 1'b0;
      calrst      <= 1'b0;
      calint      <= 1'b0;
      calchp      <= 1'b0;
      done        <= 1'b0;
    end else begin
      state       <= state_next;
      count       <= count_next;
      bit_index   <= bit_index_next;
      offset_code <= offset_code_next;
      calen       <= calen_next;
      calrst      <= calrst_next;
      calint      <= calint_next;
      calchp      <= calchp_next;
      done        <= done_next;
    end
  end

  // convert the offset-binary code back to two's complement
  assign trim = {~offset_code[7], offset_code[6:0]};
  assign code = calen ? CAL_CODE : code_in;

endmodule
