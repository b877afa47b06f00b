// gray: PAM4 Gray coding of a 32-bit word, symbol by symbol ("Levels, ports and the signals between them",
// section Conventions).
// Symbol n (n = 0..15) carries data bits 2n (MSB) and 2n+1 (LSB). Out, in the same places, its two lines:
//   m = b_msb,  l = b_msb ^ b_lsb   (en_i = 1, the default register setting)
//   m = b_msb,  l = b_lsb           (en_i = 0, plain binary)
// so that the level L = 2m + l steps by one between neighbouring bit pairs 00, 01, 11, 10.
// Combinational: it sits between prbs's register and ser32's load flops.
module gray (
  input  logic        en_i,     // 1: Gray on
  input  logic [31:0] bits_i,   // data word, bit 0 oldest
  output logic [31:0] lines_o   // lines_o[2n] = m, lines_o[2n+1] = l of symbol n
);

  always_comb begin
    for (int n = 0; n < 16; n++) begin
      lines_o[2*n]     = bits_i[2*n];
      lines_o[2*n + 1] = bits_i[2*n + 1] ^ (en_i & bits_i[2*n]);
    end
  end

endmodule
