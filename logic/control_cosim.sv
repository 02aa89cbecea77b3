// vlnggen reorders named ports, so d_cosim sees two vectors:
//   in_vector[6:0]   = {mode[1:0], cal, comp, start, rst_n, clk}
//   out_vector[14:0] = {mode_stale, reset, integrate, deintegrate, strobe, valid, overflow, code[7:0]}
// A d_cosim node list is most significant bit first, for example
//   [mode1 mode0 cal comp start rst_n clk]
//   [mode_stale reset integrate deintegrate strobe valid overflow code7 ... code0]
module control_cosim (
    input  logic [6:0]  in_vector,
    output logic [14:0] out_vector
);

  logic       reset, integrate, deintegrate, strobe, valid, overflow, mode_stale;
  logic [7:0] code;

  control core (
      .clk        (in_vector[0]),
      .rst_n      (in_vector[1]),
      .start      (in_vector[2]),
      .comp       (in_vector[3]),
      .cal        (in_vector[4]),
      .mode       (in_vector[6:5]),
      .reset      (reset),
      .integrate  (integrate),
      .deintegrate(deintegrate),
      .strobe     (strobe),
      .code       (code),
      .valid      (valid),
      .overflow   (overflow),
      .mode_stale (mode_stale)
  );

  assign out_vector = {mode_stale, reset, integrate, deintegrate, strobe, valid, overflow, code};

endmodule
