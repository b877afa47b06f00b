// prbs_pkg: the PRBS recurrences unrolled over a 32-bit word, shared by the generator (prbs) and the
// checker (chk) so that both follow one definition. Bit order (DR-9): bit 0 of a word is the oldest bit.
//   PRBS7:  s[n] = s[n-7] ^ s[n-6]      (x^7 + x^6 + 1)
//   PRBS31: s[n] = s[n-31] ^ s[n-28]    (x^31 + x^28 + 1)
package prbs_pkg;

  // The 32 bits that follow the word `prev` (prev[0] oldest) in the chosen sequence.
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
