module control_bench;

  timeunit 1ns;
  timeprecision 100ps;

  localparam int FullCount = 511;
  localparam int ClearClocks = 8;
  localparam int ResetClocks = 2;
  localparam int SettleClocks = 3;
  localparam int ClockLimit = 200000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       comp = 1'b0;
  logic       cal = 1'b0;
  logic [1:0] mode = 2'b00;
  logic       reset, integrate, deintegrate, strobe, valid, overflow, mode_stale;
  logic [7:0] code;

  int trip_count = FullCount;
  int decisions = 0;
  int strobe_pulses = 0;
  logic deintegrating = 1'b0;
  int vectors = 0;
  int checks = 0;
  int failures = 0;
  int clock = 0;

  control dut (.*);

  // 20 MHz
  always #25 clk = ~clk;

  // behavioural comparator
  // The latch decides on each falling edge of strobe and its set-reset stage holds comp until the
  // next one, so a trip stays on comp through done, reset and integration. Decision k since
  // deintegrate rose is sampled on rising edge k; a count of 511 is a conversion that never trips.
  always @(posedge deintegrate) decisions = 0;

  always @(negedge strobe) begin
    decisions++;
    comp <= trip_count < FullCount && decisions >= trip_count;
  end

  task automatic check(string name, int actual, int expected);
    checks++;
    if (actual != expected) begin
      failures++;
      $display("fail: vector %0d clock %0d: %s %0d, expected %0d", vectors, clock, name, actual, expected);
    end
  endtask

  task automatic check_outputs(int code_expected, int valid_expected, int overflow_expected,
                               int stale_expected);
    check("code", int'(code), code_expected);
    check("valid", int'(valid), valid_expected);
    check("overflow", int'(overflow), overflow_expected);
    check("mode_stale", int'(mode_stale), stale_expected);
  endtask

  // switch controls after each rising edge of a conversion that de-integrates from clock ramp
  task automatic check_switches(int ramp, int finish);
    check("reset", int'(reset), int'(clock < ClearClocks || clock > finish));
    check("integrate", int'(integrate), int'(clock >= ClearClocks && clock < ramp));
    check("deintegrate", int'(deintegrate), int'(clock >= ramp && clock < finish));
  endtask

  // strobe pulses
  // strobe must rise once in the high half of every de-integration clock and in no other clock.
  // deintegrate is read just after the rising edge, since a reset in the low half clears it.
  always @(posedge strobe) strobe_pulses++;

  always @(posedge clk) begin
    #1;
    deintegrating = deintegrate;
  end

  always @(negedge clk) begin
    check("strobe pulses", strobe_pulses, int'(deintegrating));
    strobe_pulses = 0;
  end

  // asynchronous reset in the low half of a clock
  task automatic apply_reset(int code_expected, int valid_expected, int overflow_expected,
                             int stale_expected);
    rst_n = 1'b0;
    #1;
    check_outputs(code_expected, valid_expected, overflow_expected, stale_expected);
    repeat (ResetClocks) begin
      @(posedge clk);
      clock++;
    end
    @(negedge clk);
    rst_n = 1'b1;
    start = 1'b0;
    repeat (SettleClocks) begin
      @(posedge clk);
      clock++;
      #1;
      check_outputs(code_expected, valid_expected, overflow_expected, stale_expected);
      check("reset", int'(reset), 1);
      check("integrate", int'(integrate), 0);
      check("deintegrate", int'(deintegrate), 0);
    end
  endtask

  task automatic idle(int mode_given, string event_name, int at, int code_expected, int valid_expected,
                      int overflow_expected, int stale_expected);
    clock = 0;
    @(negedge clk);
    start = 1'b0;
    mode = mode_given[1:0];
    repeat (at) begin
      @(posedge clk);
      clock++;
      @(negedge clk);
    end
    if (event_name == "reset") apply_reset(code_expected, valid_expected, overflow_expected, stale_expected);
    else check_outputs(code_expected, valid_expected, overflow_expected, stale_expected);
  endtask

  // clock counts rising edges from the one that samples start
  task automatic convert(int count, int calibrating, int mode_given, string event_name, int event_mode, int at,
                         int ramp, int finish, int code_expected, int valid_expected, int overflow_expected,
                         int stale_expected);
    logic [7:0] code_held;
    logic       valid_held, overflow_held, stale_held;

    @(negedge clk);
    start = 1'b1;
    cal = calibrating[0];
    mode = mode_given[1:0];
    trip_count = count;
    code_held = code;
    valid_held = valid;
    overflow_held = overflow;
    stale_held = mode_stale;
    @(posedge clk);
    clock = 0;

    forever begin
      @(negedge clk);
      start = 1'b0;
      if (clock == at) begin
        case (event_name)
          "start": begin
            start = 1'b1;
            cal = !calibrating[0];
            mode = event_mode[1:0];
          end
          "cal": cal = !calibrating[0];
          "mode": mode = event_mode[1:0];
          "reset": begin
            apply_reset(code_expected, valid_expected, overflow_expected, stale_expected);
            return;
          end
          default: ;
        endcase
      end
      @(posedge clk);
      clock++;
      #1;
      check_switches(ramp, finish);
      if (clock <= finish) begin
        check("code", int'(code), int'(code_held));
        check("overflow", int'(overflow), int'(overflow_held));
        check("mode_stale", int'(mode_stale), int'(stale_held));
        check("valid", int'(valid), clock == finish ? 0 : int'(valid_held));
      end else begin
        check_outputs(code_expected, valid_expected, overflow_expected, stale_expected);
        return;
      end
    end
  endtask

  initial begin
    string path, line, operation, event_name;
    int file, fields, count, calibrating, mode_given, event_mode, at, ramp, finish;
    int code_expected, valid_expected, overflow_expected, stale_expected;

    if (!$value$plusargs("vectors=%s", path)) begin
      $display("bench: no +vectors= file given");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("bench: cannot open %s", path);
      $finish;
    end

    // power-up reset
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %d %d %d %s %d %d %d %d %d %d %d %d", operation, count, calibrating,
                       mode_given, event_name, event_mode, at, ramp, finish, code_expected, valid_expected,
                       overflow_expected, stale_expected);
      vectors++;
      if (fields != 13) begin
        $display("bench: vector %0d unreadable", vectors);
        $finish;
      end
      if (operation == "convert")
        convert(count, calibrating, mode_given, event_name, event_mode, at, ramp, finish, code_expected,
                valid_expected, overflow_expected, stale_expected);
      else if (operation == "idle")
        idle(mode_given, event_name, at, code_expected, valid_expected, overflow_expected, stale_expected);
      else begin
        $display("bench: vector %0d has unknown operation %s", vectors, operation);
        $finish;
      end
    end

    $display("bench: %0d vectors, %0d checks, %0d failures", vectors, checks, failures);
    $finish;
  end

  // a conversion that hangs ends the run without the summary line
  initial begin
    repeat (ClockLimit) @(posedge clk);
    $display("bench: clock limit of %0d reached", ClockLimit);
    $finish;
  end

endmodule
