// simulation only: the flow maps this name to the kit's clock-gate cell
module sky130_fd_sc_hd__dlclkp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

  logic enable;

  // transparent while the clock is low, so the enable is held through the high phase
  always_latch begin
    if (!CLK) enable = GATE;
  end

  assign GCLK = CLK & enable;

endmodule
