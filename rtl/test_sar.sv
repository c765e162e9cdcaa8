`timescale 1ns / 1ps

// The comparator offset is not subtracted as a code. Subtracting a whole-code offset
// compares the pad with DAC(k + offset) instead of DAC(k), so the ladder's DNL enters
// the result and transitions near either end can never be returned. The tester
// removes the offset as a voltage instead: a calibration holds the trial at 128 and
// counts the ones among CAL_DECISIONS decisions while the pad is stepped, the pad
// level at which the decisions flip gives the offset against DAC(128) measured in
// observe mode, and every later forced level is corrected by it.
module test_sar #(
    parameter int EVAL_CYCLES   = 4,
    parameter int CAL_DECISIONS = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       start,
    input  logic       calibrate,
    input  logic       decision,
    output logic [7:0] trial,
    output logic       convert,
    output logic       clk_cmp,
    output logic       observe,
    output logic [7:0] result,
    output logic       busy,
    output logic       done,
    output logic [5:0] cal_ones,
    output logic       clipped
);

  localparam int BIT_CYCLES = EVAL_CYCLES + 2;
  localparam logic [1:0] MODE_OBSERVE = 2'd1;
  localparam logic [1:0] MODE_CONVERT = 2'd2;

  initial begin
    if (EVAL_CYCLES < 1 || EVAL_CYCLES > 13) $fatal(1, "EVAL_CYCLES out of range");
    if (CAL_DECISIONS < 1 || CAL_DECISIONS > 63) $fatal(1, "CAL_DECISIONS out of range");
  end

  // reset release
  logic [1:0] reset_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  wire reset_n = reset_sync[1];

  // tester inputs
  logic [1:0] mode_meta, mode_sync;
  logic [2:0] start_sync;
  logic [1:0] calibrate_sync;
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      mode_meta      <= 2'd0;
      mode_sync      <= 2'd0;
      start_sync     <= 3'b000;
      calibrate_sync <= 2'b00;
    end else begin
      mode_meta      <= mode;
      mode_sync      <= mode_meta;
      start_sync     <= {start_sync[1:0], start};
      calibrate_sync <= {calibrate_sync[0], calibrate};
    end
  wire start_rise = start_sync[1] && !start_sync[2];

  // mode, held while a search runs
  // observe only changes between searches, while the DAC path is idle.
  logic [1:0] mode_q;
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) mode_q <= 2'd0;
    else if (!busy) mode_q <= mode_sync;

  assign observe = (mode_q == MODE_OBSERVE);
  assign convert = (mode_q == MODE_CONVERT);

  // search
  // Between searches the trial rests at 128, the first trial of every search, because a
  // step of up to 128 codes does not settle within the one period that the first trial gets.
  logic [3:0] phase;
  logic [7:0] mask;
  logic       calibrating;
  logic [5:0] decisions_left;
  wire        bit_end = (phase == 4'(BIT_CYCLES - 1));
  wire  [7:0] kept = decision ? (trial & ~mask) : trial;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trial          <= 8'h80;
      clk_cmp        <= 1'b0;
      result         <= 8'd0;
      busy           <= 1'b0;
      done           <= 1'b0;
      cal_ones       <= 6'd0;
      clipped        <= 1'b0;
      phase          <= 4'd0;
      mask           <= 8'd0;
      calibrating    <= 1'b0;
      decisions_left <= 6'd0;
    end else if (!busy) begin
      clk_cmp <= 1'b0;
      if (start_rise && mode_q == MODE_CONVERT) begin
        busy        <= 1'b1;
        done        <= 1'b0;
        phase       <= 4'd0;
        mask        <= 8'h80;
        calibrating <= calibrate_sync[1];
        if (calibrate_sync[1]) begin
          cal_ones       <= 6'd0;
          decisions_left <= 6'(CAL_DECISIONS);
        end
      end
    end else begin
      phase <= bit_end ? 4'd0 : phase + 4'd1;
      if (phase == 4'd1) clk_cmp <= 1'b1;
      if (bit_end) begin
        clk_cmp <= 1'b0;
        if (calibrating) begin
          cal_ones       <= cal_ones + 6'(decision);
          decisions_left <= decisions_left - 6'd1;
          if (decisions_left == 6'd1) begin
            busy <= 1'b0;
            done <= 1'b1;
          end
        end else if (mask == 8'h01) begin
          trial   <= 8'h80;
          result  <= kept;
          clipped <= (kept == 8'h00) || (kept == 8'hff);
          busy    <= 1'b0;
          done    <= 1'b1;
        end else begin
          trial <= kept | (mask >> 1);
          mask  <= mask >> 1;
        end
      end
    end

endmodule
