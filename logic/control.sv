module control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp,
    input  logic       cal,
    output logic       reset,
    output logic       integrate,
    output logic       deintegrate,
    output logic       strobe,
    output logic [7:0] code,
    output logic       valid,
    output logic       overflow
);

  localparam int ResetClocks = 8;
  localparam int IntegrateClocks = 32;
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

  phase_t phase, phase_next;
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
    case (phase)
      Idle: begin
        if (start) begin
          phase_next = Clear;
          count_next = '0;
          calibrating_next = cal;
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
        if (count == 9'(IntegrateClocks - 1)) begin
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
  // full, calibrating and the switch controls change only with the phase,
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
      reset       <= 1'b1;
      integrate   <= 1'b0;
      deintegrate <= 1'b0;
    end else begin
      phase       <= phase_next;
      full        <= full_next;
      calibrating <= calibrating_next;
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
  // to save the clock-pin power of its 19 registers.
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
  // conversion stores its raw count and outputs it, limited to 255.
  always_ff @(posedge output_clk or negedge rst_n) begin
    if (!rst_n) begin
      code     <= '0;
      overflow <= 1'b0;
      valid    <= 1'b0;
      stored   <= DesignStored;
    end else if (phase == Deintegrate && phase_next == Done) begin
      valid <= 1'b0;
    end else if (phase == Done) begin
      valid <= 1'b1;
      if (calibrating) begin
        stored   <= count;
        code     <= count > 9'd255 ? 8'd255 : count[7:0];
        overflow <= full || count > 9'd255;
      end else begin
        code     <= clamped;
        overflow <= full || clamp_low || clamp_high;
      end
    end
  end

endmodule
