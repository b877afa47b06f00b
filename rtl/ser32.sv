// ser32: 32:16 serialiser from the CK1 (1 GHz) word to the 16 CK2 (2 GHz) lines ("Levels, ports and the
// signals between them", section "The 16 CK2 lines"): a word's symbols 0..7 in one CK2 cycle, 8..15 in
// the next; q_o[j] = MSB line m of symbol j of the cycle, q_o[8 + j] = LSB line l (j = 0..7).
//
// Clock crossing: CK1 and CK2 come from one source and their rising edges coincide ("Brafi architecture",
// "Clocks, bit order and timing"), so this is a synchronous 2:1 relation, and no synchroniser is used. The
// word phase is carried by a toggle: tgl_q flips at every CK1 edge; ph_q copies it at every CK2 edge. At the
// CK2 edge midway through a CK1 cycle, tgl_q has flipped and ph_q not yet, so ld = tgl_q ^ ph_q marks that
// edge: it loads the first half of word_i into the output flops and holds the second half, which goes out
// at the next CK2 edge (the one that coincides with CK1's). word_i must come from CK1 flops (through
// logic): it is then sampled half a CK1 period (500 ps) after it was launched, and it holds until the next
// CK1 edge, so every path from CK1 into this block is timed over one CK2 period.
// Latency: the word launched at CK1 edge k leaves on q_o from CK2 edge 2k+1 (symbols 0..7) and 2k+2 (8..15).
// sym0_o is high in the CK2 cycles that carry symbols 0..7 of a word; it stays low until the first load.
module ser32 (
  input  logic        clk1_i,   // CK1, 1 GHz
  input  logic        clk2_i,   // CK2, 2 GHz, rising edges coincide with CK1's
  input  logic        rst_i,    // synchronous, CK1 domain; both clocks must run during reset
  input  logic [31:0] word_i,   // CK1 domain: word_i[2n] = m, word_i[2n+1] = l of symbol n
  output logic [15:0] q_o,      // CK2 domain, registered
  output logic        sym0_o    // CK2 domain, registered
);

  // CK1 side: the word-phase toggle.
  logic tgl_q;

  always_ff @(posedge clk1_i) begin
    if (rst_i) tgl_q <= 1'b0;
    else       tgl_q <= ~tgl_q;
  end

  // CK2 side.
  logic        ph_q;
  logic        ld;
  logic [15:0] first, second;
  logic [15:0] q_q, q_d, hold_q, hold_d;
  logic        sym0_q;

  assign ld = tgl_q ^ ph_q;

  always_comb begin
    for (int j = 0; j < 8; j++) begin
      first[j]      = word_i[2*j];             // m of symbol j
      first[8 + j]  = word_i[2*j + 1];         // l of symbol j
      second[j]     = word_i[2*(8 + j)];       // m of symbol 8 + j
      second[8 + j] = word_i[2*(8 + j) + 1];   // l of symbol 8 + j
    end
  end

  assign q_d    = ld ? first : hold_q;
  assign hold_d = ld ? second : hold_q;

  always_ff @(posedge clk2_i) begin
    if (rst_i) begin
      ph_q   <= 1'b0;
      q_q    <= '0;
      hold_q <= '0;
      sym0_q <= 1'b0;
    end else begin
      ph_q   <= tgl_q;
      q_q    <= q_d;
      hold_q <= hold_d;
      sym0_q <= ld;
    end
  end

  assign q_o    = q_q;
  assign sym0_o = sym0_q;

endmodule
