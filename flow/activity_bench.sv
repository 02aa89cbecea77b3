`timescale 1ns / 1ps

module activity_bench;

  // raw counts from the column model at 0 K (calibration) and 2 K
  localparam int CalibrationCount = 61;
  localparam int MeasureCount = 175;
  localparam int Conversions = 24;
  localparam int CodeOffset = 4;
  localparam int ConversionClocks = 8 + 32 + MeasureCount + 1;
  localparam int ClockLimit = 20000;

  reg        clk = 1'b0;
  reg        rst_n = 1'b0;
  reg        start = 1'b0;
  reg        comp = 1'b0;
  reg        cal = 1'b0;
  reg  [1:0] mode = 2'b00;
  wire       reset, integrate, deintegrate, strobe, valid, overflow, mode_stale;
  wire [7:0] code;

  integer trip_count = CalibrationCount;
  integer decisions = 0;
  integer strobe_pulses = 0;
  integer clocks = 0;
  integer conversions = 0;
  integer failures = 0;
  bit     dump_next = 1'b0;
  string  dump;

  control dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .comp(comp),
      .cal(cal),
      .mode(mode),
      .reset(reset),
      .integrate(integrate),
      .deintegrate(deintegrate),
      .strobe(strobe),
      .code(code),
      .valid(valid),
      .overflow(overflow),
      .mode_stale(mode_stale)
  );

  // 20 MHz
  always #25 clk = ~clk;

  always @(posedge clk) clocks <= clocks + 1;

  // behavioural comparator
  // it decides on each falling edge of strobe and holds comp until the next, so a trip stays on
  // comp through done, reset and integration; decision k is sampled on rising edge k after
  // deintegrate rose
  always @(posedge deintegrate) decisions = 0;

  always @(negedge strobe) begin
    decisions = decisions + 1;
    comp <= decisions >= trip_count;
  end

  always @(posedge strobe) strobe_pulses = strobe_pulses + 1;

  task automatic check(string name, integer actual, integer expected);
    if (actual !== expected) begin
      failures++;
      $display("fail: conversion %0d: %s %0d, expected %0d", conversions, name, actual, expected);
    end
  endtask

  // start in the low half of a clock, then wait for valid to rise
  // clocks are counted from the edge that samples start
  task automatic convert(integer count, bit calibrating, integer code_expected);
    integer first;

    @(negedge clk);
    if (dump_next) begin
      $dumpfile(dump);
      $dumpvars(0, dut);
      dump_next = 1'b0;
    end
    start = 1'b1;
    cal = calibrating;
    trip_count = count;
    @(posedge clk);
    #1;
    first = clocks;
    strobe_pulses = 0;
    @(negedge clk);
    start = 1'b0;
    @(posedge valid);
    #1;
    check("clocks", clocks - first, ConversionClocks - MeasureCount + count);
    check("strobe pulses", strobe_pulses, count);
    check("code", code, code_expected);
    check("overflow", overflow, 0);
    check("mode_stale", mode_stale, 0);
    check("reset", reset, 1);
    check("integrate", integrate, 0);
    check("deintegrate", deintegrate, 0);
  endtask

  initial begin
    if (!$value$plusargs("vcd=%s", dump)) begin
      $display("activity bench: no +vcd= file given");
      $finish;
    end

    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    convert(CalibrationCount, 1'b1, CalibrationCount);

    // the dump covers whole clocks from the next start to the end of the last conversion
    dump_next = 1'b1;
    for (conversions = 1; conversions <= Conversions; conversions++)
      convert(MeasureCount, 1'b0, MeasureCount - CalibrationCount + CodeOffset);
    @(negedge clk);
    $dumpflush;

    $display("activity bench: %0d conversions, %0d failures", Conversions, failures);
    $finish;
  end

  initial begin
    repeat (ClockLimit) @(posedge clk);
    $display("activity bench: clock limit of %0d reached", ClockLimit);
    $finish;
  end

endmodule
