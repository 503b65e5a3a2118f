// Handshake controller for d_cosim

// One input and one output vector, because vlnggen reorders scalar ports.
// In a d_cosim instance the first listed node is the most significant bit:
// [clk rst_n spike ack] and [req reset].
module aer_cosim (
  input  logic [3:0] in,
  output logic [1:0] out
);

  aer_handshake controller (
    .clk   (in[3]),
    .rst_n (in[2]),
    .spike (in[1]),
    .ack   (in[0]),
    .req   (out[1]),
    .reset (out[0])
  );

endmodule
