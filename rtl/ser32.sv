// ser32: 32:16 serialiser, CK1 to CK2
module ser32 (
  input  logic        clk1_i,   // CK1, 1 GHz
  input  logic        clk2_i,   // CK2, 2 GHz, rising edges coincide with CK1's
  input  logic        rst_i,    // synchronous, CK1 domain; both clocks must run during reset
  input  logic [31:0] word_i,   // CK1 domain: word_i[2n] = m, word_i[2n+1] = l of symbol n
  output logic [15:0] q_o,      // CK2 domain, registered
  output logic        sym0_o    // CK2 domain, registered
);

  // toggle the word phase on CK1
  // CK1 and CK2 share one source and their rising edges coincide, so the crossing has no synchroniser.
  // word_i must come from CK1 flops. It is sampled half a CK1 period after its launch and holds until the
  // next CK1 edge, so every path from CK1 into this block is timed over one CK2 period.
  logic tgl_q;

  always_ff @(posedge clk1_i) begin
    if (rst_i) tgl_q <= 1'b0;
    else       tgl_q <= ~tgl_q;
  end

  // load the first half at the CK2 edge midway through a CK1 cycle, the second half at the next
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
