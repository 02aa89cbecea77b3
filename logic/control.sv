module control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp,
    output logic       reset,
    output logic       integrate,
    output logic       deintegrate,
    output logic [7:0] code,
    output logic       valid,
    output logic       overflow
);

  localparam int ResetClocks = 8;
  localparam int IntegrateClocks = 32;
  localparam logic [7:0] FullScale = 8'd255;

  typedef enum logic [2:0] {
    Idle,
    Clear,
    Integrate,
    Deintegrate,
    Done
  } phase_t;

  phase_t phase, phase_next;
  logic [7:0] count, count_next;
  logic       full, full_next;
  logic [7:0] count_plus;

  assign count_plus = count + 8'd1;

  // sequencer
  always_comb begin
    phase_next = phase;
    count_next = count;
    full_next  = full;
    case (phase)
      Idle: begin
        if (start) begin
          phase_next = Clear;
          count_next = '0;
        end
      end
      Clear: begin
        count_next = count_plus;
        if (count == 8'(ResetClocks - 1)) begin
          phase_next = Integrate;
          count_next = '0;
        end
      end
      Integrate: begin
        count_next = count_plus;
        if (count == 8'(IntegrateClocks - 1)) begin
          phase_next = Deintegrate;
          count_next = '0;
          full_next  = 1'b0;
        end
      end
      // comp was decided in the low half of the clock just ended, so the
      // clock that trips is counted as well (one late count by design)
      Deintegrate: begin
        count_next = count_plus;
        if (comp || count_plus == FullScale) begin
          phase_next = Done;
          full_next  = count_plus == FullScale;
        end
      end
      Done: phase_next = Idle;
      default: phase_next = Idle;
    endcase
  end

  // switch controls are registered from the next phase so they change
  // only on the rising edge and never glitch. Reset stays asserted while
  // idle to hold the capacitor cleared between conversions.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= Idle;
      count       <= '0;
      full        <= 1'b0;
      reset       <= 1'b1;
      integrate   <= 1'b0;
      deintegrate <= 1'b0;
    end else begin
      phase       <= phase_next;
      count       <= count_next;
      full        <= full_next;
      reset       <= phase_next == Idle || phase_next == Clear;
      integrate   <= phase_next == Integrate;
      deintegrate <= phase_next == Deintegrate;
    end
  end

  // output register
  // valid drops for the done clock and rises with the new code, so every
  // conversion end shows as one rising edge of valid
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code     <= '0;
      overflow <= 1'b0;
      valid    <= 1'b0;
    end else if (phase == Deintegrate && phase_next == Done) begin
      valid <= 1'b0;
    end else if (phase == Done) begin
      code     <= count;
      overflow <= full;
      valid    <= 1'b1;
    end
  end

endmodule
