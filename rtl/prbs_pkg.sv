// prbs_pkg: PRBS recurrences over a word
package prbs_pkg;

  // step the word, bit 0 oldest
  // PRBS7: s[n] = s[n-7] ^ s[n-6]; PRBS31: s[n] = s[n-31] ^ s[n-28]
  function automatic logic [31:0] next_word(input logic [31:0] prev, input logic sel31);
    logic [63:0] s;
    s = {32'b0, prev};
    for (int i = 0; i < 32; i++) begin
      if (sel31) s[32 + i] = s[i + 1] ^ s[i + 4];    // s[n-31] ^ s[n-28], n = 32 + i
      else       s[32 + i] = s[i + 25] ^ s[i + 26];  // s[n-7]  ^ s[n-6]
    end
    return s[63:32];
  endfunction

endpackage
