`timescale 1ns / 1ps

module tb_logic;

  localparam int CAL_DECISIONS = 32;
  localparam int EVAL_CYCLES = 4;
  localparam int BIT_CYCLES = EVAL_CYCLES + 2;
  localparam realtime SETTLE = 3ns;

  // about the slowest decision of the comparator bench (slow_cold, top of the window)
  localparam realtime DECIDE = 16ns;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] mode = 2'd0;
  logic       start = 1'b0;
  logic       calibrate = 1'b0;
  logic       decision = 1'b0;
  wire  [7:0] trial, result;
  wire  [5:0] cal_ones;
  wire        convert, clk_cmp, observe, busy, done, clipped;

  test_sar #(
      .EVAL_CYCLES  (EVAL_CYCLES),
      .CAL_DECISIONS(CAL_DECISIONS)
  ) dut (.*);

  always #5 clk = ~clk;

  // DAC: trial applied by the retimer on the next edge, code 0 in mission mode
  real levels[256];
  logic [7:0] applied = 8'd0;
  always @(posedge clk) applied <= #SETTLE (convert === 1'b1) ? trial : (convert === 1'b0) ? 8'd0 : 8'bx;

  // comparator: 1 when dac_out is above the pad, held while clk_cmp is low
  real pad = 0.0;
  real offset = 0.0;
  real centre = 0.0;
  real slope = 0.0;
  real sigma = 0.0;
  int  seed = 1;

  always @(posedge clk_cmp) begin : evaluate
    real dac_out, common, noise, difference;
    logic [7:0] code;
    code = applied;
    noise = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    if (!$isunknown(code)) begin
      dac_out = levels[code];
      common = (dac_out + pad) / 2.0;
      difference = dac_out - pad + offset + slope * (common - centre) + noise;
    end
    #DECIDE;
    // a clock pulse shorter than the decision time leaves the latch as it was
    if (clk_cmp === 1'b1) decision = $isunknown(code) ? 1'bx : (difference > 0.0);
  end

  // decisions of each bit during conversions
  bit searching = 1'b0;
  int pulse = 0;
  int ones[8];
  int zeros[8];
  always @(negedge clk_cmp)
    if (searching) begin
      if (pulse < 8 && decision === 1'b1) ones[7-pulse]++;
      if (pulse < 8 && decision === 1'b0) zeros[7-pulse]++;
      pulse++;
    end

  // code held by the DAC between searches, -1 when unknown
  function automatic int resting();
    return $isunknown(applied) ? -1 : int'(applied);
  endfunction

  // one search with start and calibrate as the tester drives them, then two idle cycles
  task automatic search(input logic with_calibrate, output string status, output int rest);
    int cycles;
    int limit = with_calibrate ? CAL_DECISIONS * BIT_CYCLES + 20 : 8 * BIT_CYCLES + 20;
    calibrate = with_calibrate;
    @(negedge clk) start = 1'b1;
    cycles = 0;
    while (busy !== 1'b1 && cycles < 10) begin
      @(negedge clk);
      cycles++;
    end
    start = 1'b0;
    status = "ok";
    if (busy !== 1'b1) status = "timeout";
    cycles = 0;
    while (status == "ok" && !(busy === 1'b0 && done === 1'b1)) begin
      @(negedge clk);
      cycles++;
      if (cycles > limit) status = "timeout";
    end
    repeat (2) @(negedge clk);
    rest = resting();
  endtask

  // calibration: trial held at 128, the pad bisected on cal_ones
  real measured = 0.0;
  int  calibration_count = 0;

  task automatic run_calibration(input real span, input int steps);
    real low, high, middle;
    string status;
    int rest;
    low = levels[128] - span;
    high = levels[128] + span;
    status = "ok";
    for (int step = 0; step < steps && status == "ok"; step++) begin
      middle = (low + high) / 2.0;
      pad = middle;
      search(1'b1, status, rest);
      if (status == "ok" && $isunknown(cal_ones)) status = "unknown";
      if (status == "ok") begin
        if (2 * cal_ones > CAL_DECISIONS) low = middle;
        else high = middle;
      end
    end
    measured = (status == "ok") ? levels[128] - (low + high) / 2.0 : 0.0;
    $display("calibration %0d %.9e %s", calibration_count, measured, status);
    calibration_count++;
  endtask

  // conversion of a level, the pad corrected by the measured offset or not
  int conversion_count = 0;

  task automatic run_conversion(input real level, input int corrected);
    string status;
    int rest;
    pad = corrected ? level - measured : level;
    searching = 1'b1;
    pulse = 0;
    search(1'b0, status, rest);
    searching = 1'b0;
    if (status == "ok" && pulse != 8) status = "pulses";
    if (status == "ok" && ($isunknown(result) || $isunknown(clipped))) status = "unknown";
    if (status == "ok")
      $display("conversion %0d %.9e %0d %0d %0d ok", conversion_count, pad, result, clipped, rest);
    else $display("conversion %0d %.9e -1 -1 %0d %s", conversion_count, pad, rest, status);
    conversion_count++;
  endtask

  // plan, one command a line, in volts:
  //   comparator OFFSET CENTRE SLOPE SIGMA SEED
  //   calibrate SPAN STEPS
  //   convert LEVEL CORRECTED
  string levels_path, plan_path, command;
  int    file, count, commands;
  real   value, first, second, third, fourth;
  int    number;

  initial begin
    if (!$value$plusargs("levels=%s", levels_path) || !$value$plusargs("plan=%s", plan_path))
      $fatal(1, "+levels= and +plan= are required");

    file = $fopen(levels_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", levels_path);
    for (int code = 0; code < 256; code++)
      if ($fscanf(file, "%f", value) != 1) $fatal(1, "%s holds fewer than 256 levels", levels_path);
      else levels[code] = value;
    if ($fscanf(file, "%f", value) == 1) $fatal(1, "%s holds more than 256 levels", levels_path);
    $fclose(file);

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    mode = 2'd2;
    repeat (6) @(negedge clk);
    if (convert !== 1'b1) $fatal(1, "test_sar did not enter convert mode");
    $display("reset trial %0d", resting());

    file = $fopen(plan_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", plan_path);
    commands = 0;
    while ($fscanf(file, "%s", command) == 1) begin
      if (command == "comparator") begin
        count = $fscanf(file, "%f %f %f %f %d", first, second, third, fourth, number);
        if (count != 5) $fatal(1, "garbled comparator command");
        offset = first;
        centre = second;
        slope = third;
        sigma = fourth;
        seed = number;
        measured = 0.0;
      end else if (command == "calibrate") begin
        count = $fscanf(file, "%f %d", first, number);
        if (count != 2) $fatal(1, "garbled calibrate command");
        run_calibration(first, number);
      end else if (command == "convert") begin
        count = $fscanf(file, "%f %d", first, number);
        if (count != 2) $fatal(1, "garbled convert command");
        run_conversion(first, number);
      end else $fatal(1, "unknown command %s", command);
      commands++;
    end
    $fclose(file);

    for (int index = 7; index >= 0; index--) $display("decisions %0d %0d %0d", index, ones[index], zeros[index]);
    $display("finished %0d", commands);
    $finish;
  end

  initial begin
    #50ms;
    $fatal(1, "time-out");
  end

endmodule
