// vlnggen reorders named ports, so d_cosim sees two vectors:
//   in_vector[4:0]   = {cal, comp, start, rst_n, clk}
//   out_vector[13:0] = {reset, integrate, deintegrate, strobe, valid, overflow, code[7:0]}
// A d_cosim node list is most significant bit first, for example
//   [cal comp start rst_n clk] [reset integrate deintegrate strobe valid overflow code7 ... code0]
module control_cosim (
    input  logic [4:0]  in_vector,
    output logic [13:0] out_vector
);

  logic       reset, integrate, deintegrate, strobe, valid, overflow;
  logic [7:0] code;

  control core (
      .clk        (in_vector[0]),
      .rst_n      (in_vector[1]),
      .start      (in_vector[2]),
      .comp       (in_vector[3]),
      .cal        (in_vector[4]),
      .reset      (reset),
      .integrate  (integrate),
      .deintegrate(deintegrate),
      .strobe     (strobe),
      .code       (code),
      .valid      (valid),
      .overflow   (overflow)
  );

  assign out_vector = {reset, integrate, deintegrate, strobe, valid, overflow, code};

endmodule
