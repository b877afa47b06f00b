// gray: PAM4 Gray coding
module gray (
  input  logic        en_i,     // 1: Gray on
  input  logic [31:0] bits_i,   // data word, bit 0 oldest
  output logic [31:0] lines_o   // lines_o[2n] = m, lines_o[2n+1] = l of symbol n
);

  // code each symbol, so that the level steps by one between bit pairs 00, 01, 11, 10
  always_comb begin
    for (int n = 0; n < 16; n++) begin
      lines_o[2*n]     = bits_i[2*n];
      lines_o[2*n + 1] = bits_i[2*n + 1] ^ (en_i & bits_i[2*n]);
    end
  end

endmodule
