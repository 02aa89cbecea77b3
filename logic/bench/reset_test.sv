module reset_test;

  timeunit 1ns;
  timeprecision 100ps;

  localparam int ResetClocks = 4;
  localparam int IdleClocks = 5;
  localparam int Bits = 15;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       comp = 1'b0;
  logic       cal = 1'b0;
  logic [1:0] mode = 2'b00;
  logic       reset, integrate, deintegrate, strobe, valid, overflow, mode_stale;
  logic [7:0] code;

  logic [Bits-1:0] unknown = '0;
  int samples = 0;

  control dut (.*);

  function automatic string bit_name(int index);
    case (index)
      8: return "overflow";
      9: return "valid";
      10: return "strobe";
      11: return "deintegrate";
      12: return "integrate";
      13: return "reset";
      14: return "mode_stale";
      default: return $sformatf("code[%0d]", index);
    endcase
  endfunction

  // check every output bit for x or z
  task automatic sample;
    logic [Bits-1:0] outputs;

    outputs = {mode_stale, reset, integrate, deintegrate, strobe, valid, overflow, code};
    samples++;
    for (int index = 0; index < Bits; index++) begin
      if ($isunknown(outputs[index]) && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("unknown: %s is %b at sample %0d", bit_name(index), outputs[index], samples);
      end
    end
  endtask

  always #25 clk = ~clk;

  initial begin
    // rst_n starts unknown as at power-up, so its fall is an edge for the asynchronous reset
    #5 rst_n = 1'b0;
    #1 sample();
    repeat (ResetClocks) begin
      @(posedge clk);
      #1 sample();
    end

    @(negedge clk);
    rst_n = 1'b1;
    repeat (IdleClocks) begin
      @(posedge clk);
      #1 sample();
    end

    $display("reset test: %0d samples, %0d unknown output bits", samples, $countones(unknown));
    $finish;
  end

endmodule
