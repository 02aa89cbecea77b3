module control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp,
    input  logic       cal,
    input  logic [1:0] mode,
    output logic       reset,
    output logic       integrate,
    output logic       deintegrate,
    output logic       strobe,
    output logic [7:0] code,
    output logic       valid,
    output logic       overflow,
    output logic       mode_stale
);

  localparam int ResetClocks = 8;
  localparam logic [8:0] FullCount = 9'd511;
  localparam logic [8:0] DesignStored = 9'd65;
  localparam int CodeOffset = 4;

  typedef enum logic [2:0] {
    Idle,
    Clear,
    Integrate,
    Deintegrate,
    Done
  } phase_t;

  // integration-time modes, sampled with start: 00 and 11 integrate 32 clocks, 01 integrates 64
  // (the fine span, 0 to 2.1 K) and 10 integrates 16 (the wide span, 0 to 7.1 K). 11 is stored as 00,
  // so that the two names of the 32-clock mode share one calibration.
  typedef enum logic [1:0] {
    Span32 = 2'b00,
    Span64 = 2'b01,
    Span16 = 2'b10
  } span_t;

  function automatic span_t span_of(logic [1:0] value);
    case (value)
      2'b01:   return Span64;
      2'b10:   return Span16;
      default: return Span32;
    endcase
  endfunction

  function automatic logic [8:0] integrate_last(span_t value);
    case (value)
      Span64:  return 9'd63;
      Span16:  return 9'd15;
      default: return 9'd31;
    endcase
  endfunction

  phase_t phase, phase_next;
  span_t  span, span_next;
  span_t  stored_span;
  logic [8:0] count, count_next;
  logic       full, full_next;
  logic       calibrating, calibrating_next;
  logic [8:0] count_plus;
  logic [8:0] stored;
  logic signed [10:0] offset_code;
  logic [7:0] clamped;
  logic       clamp_low, clamp_high;

  assign count_plus = count + 9'd1;

  // calibrated code, clamp(N - S + 4, 0, 255)
  assign offset_code = $signed({2'b00, count}) - $signed({2'b00, stored}) + 11'(CodeOffset);
  assign clamp_low   = offset_code < 0;
  assign clamp_high  = offset_code > 11'sd255;
  assign clamped     = clamp_low ? 8'd0 : clamp_high ? 8'd255 : offset_code[7:0];

  // sequencer
  always_comb begin
    phase_next = phase;
    count_next = count;
    full_next  = full;
    calibrating_next = calibrating;
    span_next  = span;
    case (phase)
      Idle: begin
        if (start) begin
          phase_next = Clear;
          count_next = '0;
          calibrating_next = cal;
          span_next = span_of(mode);
        end
      end
      Clear: begin
        count_next = count_plus;
        if (count == 9'(ResetClocks - 1)) begin
          phase_next = Integrate;
          count_next = '0;
        end
      end
      Integrate: begin
        count_next = count_plus;
        if (count == integrate_last(span)) begin
          phase_next = Deintegrate;
          count_next = '0;
          full_next  = 1'b0;
        end
      end
      // comp was decided in the low half of the clock just ended, so the
      // clock that trips is counted as well (one late count by design)
      Deintegrate: begin
        count_next = count_plus;
        if (comp || count_plus == FullCount) begin
          phase_next = Done;
          full_next  = count_plus == FullCount;
        end
      end
      Done: phase_next = Idle;
      default: phase_next = Idle;
    endcase
  end

  // count register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else count <= count_next;
  end

  // phase register clock
  // full, calibrating, span and the switch controls change only with the phase,
  // so their clock is gated off while the phase holds.
  logic phase_load, phase_clk;

  assign phase_load = phase_next != phase;

  sky130_fd_sc_hd__dlclkp_1 phase_gate (
      .CLK (clk),
      .GATE(phase_load),
      .GCLK(phase_clk)
  );

  // switch controls are registered from the next phase so they change
  // only on the rising edge and never glitch. Reset stays asserted while
  // idle to hold the capacitor cleared between conversions.
  always_ff @(posedge phase_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= Idle;
      full        <= 1'b0;
      calibrating <= 1'b0;
      span        <= Span32;
      reset       <= 1'b1;
      integrate   <= 1'b0;
      deintegrate <= 1'b0;
    end else begin
      phase       <= phase_next;
      full        <= full_next;
      calibrating <= calibrating_next;
      span        <= span_next;
      reset       <= phase_next == Idle || phase_next == Clear;
      integrate   <= phase_next == Integrate;
      deintegrate <= phase_next == Deintegrate;
    end
  end

  // comparator strobe
  // The latch is clocked only while de-integrating. The clock gate holds its output low, which
  // leaves the latch evaluating with the last trip's 1 on comp, so the gate is enabled from the
  // next phase and the first precharge rises on the edge into de-integration.
  sky130_fd_sc_hd__dlclkp_1 strobe_gate (
      .CLK (clk),
      .GATE(phase_next == Deintegrate),
      .GCLK(strobe)
  );

  // output register clock
  // The output register loads only on the clock that ends de-integration
  // and on the done clock, so its clock is gated off at every other edge
  // to save the clock-pin power of its 22 registers.
  logic output_load, output_clk;

  assign output_load = (phase == Deintegrate && phase_next == Done) || phase == Done;

  sky130_fd_sc_hd__dlclkp_1 output_gate (
      .CLK (clk),
      .GATE(output_load),
      .GCLK(output_clk)
  );

  // output register
  // valid drops for the done clock and rises with the new code, so every
  // conversion end shows as one rising edge of valid. A calibration
  // conversion stores its raw count and its span and outputs the count, limited to 255. S holds for
  // one span only, so a conversion in another span than the stored one raises mode_stale.
  always_ff @(posedge output_clk or negedge rst_n) begin
    if (!rst_n) begin
      code     <= '0;
      overflow <= 1'b0;
      valid    <= 1'b0;
      stored   <= DesignStored;
      stored_span <= Span32;
      mode_stale  <= 1'b0;
    end else if (phase == Deintegrate && phase_next == Done) begin
      valid <= 1'b0;
    end else if (phase == Done) begin
      valid <= 1'b1;
      if (calibrating) begin
        stored   <= count;
        stored_span <= span;
        code     <= count > 9'd255 ? 8'd255 : count[7:0];
        overflow <= full || count > 9'd255;
        mode_stale  <= 1'b0;
      end else begin
        code     <= clamped;
        overflow <= full || clamp_low || clamp_high;
        mode_stale  <= span != stored_span;
      end
    end
  end

endmodule
