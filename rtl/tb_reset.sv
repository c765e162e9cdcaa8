`timescale 1ns / 1ps

module tb_reset;

  localparam int OUTPUT_BITS = 28;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [1:0] mode = 2'bxx;
  logic       start = 1'bx;
  logic       calibrate = 1'bx;
  logic       decision = 1'bx;
  wire  [7:0] trial, result;
  wire  [5:0] cal_ones;
  wire        convert, clk_cmp, observe, busy, done, clipped;

  test_sar dut (.*);

  always #5 clk = ~clk;

  wire [OUTPUT_BITS-1:0] outputs = {trial, convert, clk_cmp, observe, result, busy, done, cal_ones, clipped};

  function automatic string bit_name(input int index);
    if (index >= 20) return $sformatf("trial[%0d]", index - 20);
    if (index == 19) return "convert";
    if (index == 18) return "clk_cmp";
    if (index == 17) return "observe";
    if (index >= 9) return $sformatf("result[%0d]", index - 9);
    if (index == 8) return "busy";
    if (index == 7) return "done";
    if (index >= 1) return $sformatf("cal_ones[%0d]", index - 1);
    return "clipped";
  endfunction

  // per output bit: checked while held, checked after release, ever unknown
  bit held_checked[OUTPUT_BITS];
  bit released_checked[OUTPUT_BITS];
  bit unknown[OUTPUT_BITS];
  int held_samples = 0;
  int released_samples = 0;
  int unknown_samples = 0;

  task automatic sample(input bit held, input string where);
    if (held) held_samples++;
    else released_samples++;
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      if (held) held_checked[index] = 1'b1;
      else released_checked[index] = 1'b1;
      if ($isunknown(outputs[index])) begin
        unknown_samples++;
        if (!unknown[index]) $display("unknown %s at %0t ps, %s", bit_name(index), $time, where);
        unknown[index] = 1'b1;
      end
    end
  endtask

  // searches seen, told apart by their length
  int searches = 0;
  int calibrations = 0;
  int busy_run = 0;
  always @(posedge clk) begin
    #2;
    if (busy === 1'b1) busy_run++;
    else if (busy_run > 0) begin
      if (done === 1'b1 && busy_run > 100) calibrations++;
      else if (done === 1'b1) searches++;
      busy_run = 0;
    end
  end

  // reset asserted between clock edges, every input unknown while it is held
  task automatic hold_reset(input int cycles, input string where);
    #3;
    mode = 2'bxx;
    start = 1'bx;
    calibrate = 1'bx;
    decision = 1'bx;
    rst_n = 1'b0;
    #1 sample(1'b1, where);
    repeat (cycles) begin
      @(posedge clk) #1 sample(1'b1, where);
      @(negedge clk) #1 sample(1'b1, where);
    end
    busy_run = 0;
  endtask

  int seed = 20261;
  int both_checked = 0;
  int unknown_bits = 0;

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // reset released with random known inputs
  // The inputs stay unknown through the first clock edge after release, while the
  // reset synchroniser still holds the logic. decision stays unknown whenever no search
  // runs, as the comparator latch is before its first evaluation.
  task automatic run_random(input int cycles, input string where);
    int start_left = 0;
    @(negedge clk) rst_n = 1'b1;
    @(posedge clk) #1 sample(1'b0, where);
    @(negedge clk);
    mode = 2'd2;
    start = 1'b0;
    calibrate = 1'b0;
    decision = 1'b0;

    repeat (cycles) begin
      @(posedge clk) #1 sample(1'b0, where);
      @(negedge clk) #1 sample(1'b0, where);
      decision = (busy === 1'b1) ? 1'(draw(2)) : 1'bx;
      if (draw(48) == 0) mode = draw(2) ? 2'd2 : 2'(draw(4));
      if (start_left > 0) start_left--;
      else if (busy === 1'b0 && draw(6) == 0) begin
        calibrate = draw(4) == 0;
        start_left = 3 + draw(3);
      end
      start = start_left > 0;
    end
  endtask

  // a search or calibration started and then cut by reset
  task automatic start_search(input logic with_calibrate, input int cycles);
    @(negedge clk);
    mode = 2'd2;
    start = 1'b0;
    calibrate = with_calibrate;
    decision = 1'b0;
    repeat (6) @(negedge clk);
    while (busy !== 1'b0) @(negedge clk);
    start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
    repeat (cycles) begin
      @(posedge clk) #1 sample(1'b0, "search before reset");
      @(negedge clk) decision = draw(2);
    end
    if (busy !== 1'b1) $display("reset missed search %b", with_calibrate);
  endtask

  initial begin
    #2;
    hold_reset(10, "held after power-up");
    run_random(3000, "released after power-up");

    start_search(1'b0, 20);
    hold_reset(5, "held in a search");
    run_random(2000, "released after a search");

    start_search(1'b1, 60);
    hold_reset(5, "held in a calibration");
    run_random(2000, "released after a calibration");

    for (int index = 0; index < OUTPUT_BITS; index++) begin
      if (held_checked[index] && released_checked[index]) both_checked++;
      if (unknown[index]) unknown_bits++;
    end
    $display("reset samples %0d %0d %0d", held_samples, released_samples, unknown_samples);
    $display("reset searches %0d %0d", searches, calibrations);
    $display("reset unknown_outputs %0d", unknown_bits);
    $display("reset checked_bits %0d", both_checked);
    $display("reset finished");
    $finish;
  end

  initial begin
    #1ms;
    $display("reset time-out");
    $fatal(1, "time-out");
  end

endmodule
