// odd parity of four bits as a two-level XOR tree
module parity4 (
  input  [3:0] data,
  output       odd
);
  wire low  = data[0] ^ data[1];
  wire high = data[2] ^ data[3];
  assign odd = low ^ high;
endmodule
