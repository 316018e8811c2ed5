`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       trk,
    output logic [9:0] code,
    output logic [9:0] data,
    output logic       eoc
);

  typedef enum logic [1:0] {
    HOLD    = 2'd0,
    TRACK   = 2'd1,
    CONVERT = 2'd2
  } state_t;

  state_t     state;
  logic       run_n;
  logic       start_q;
  logic       track_last;
  logic [9:0] trial;
  logic [9:0] decided;

  // cmp high: the trial level lies above the input, so the trial bit is cleared
  assign decided = cmp ? code & ~trial : code;

  // reset and start are taken on the falling edge of clk, half a cycle away from the
  // edge that uses them, because the user drives both from an edge of the external clock
  // that may lie anywhere near this clock's rising edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_n   <= 1'b0;
      start_q <= 1'b0;
    end else begin
      run_n   <= 1'b1;
      start_q <= start;
    end
  end

  // sequencer
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state      <= HOLD;
      trk        <= 1'b0;
      track_last <= 1'b0;
      trial      <= 10'd0;
      code       <= 10'd0;
      data       <= 10'd0;
      eoc        <= 1'b0;
    end else begin
      eoc <= 1'b0;
      case (state)
        HOLD: begin
          code <= 10'd0;
          if (start_q) begin
            state      <= TRACK;
            trk        <= 1'b1;
            track_last <= 1'b0;
          end
        end

        TRACK: begin
          track_last <= 1'b1;
          if (track_last) begin
            state <= CONVERT;
            trk   <= 1'b0;
            trial <= 10'b10_0000_0000;
            code  <= 10'b10_0000_0000;
          end
        end

        CONVERT: begin
          if (trial[0]) begin
            data       <= decided;
            eoc        <= 1'b1;
            state      <= HOLD;
            if (start_q) state <= TRACK;
            trk        <= start_q;
            track_last <= 1'b0;
            trial      <= 10'd0;
            code       <= 10'd0;
          end else begin
            code  <= decided | (trial >> 1);
            trial <= trial >> 1;
          end
        end

        default: begin
          state <= HOLD;
          trk   <= 1'b0;
          code  <= 10'd0;
        end
      endcase
    end
  end

endmodule
