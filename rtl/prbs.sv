// prbs: PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) generator, 32 bits a CK1 (1 GHz) cycle.
// Bit order ("Brafi architecture", "Clocks, bit order and timing"; DR-9): word bit 0 is the oldest bit
// and leaves first, so word_o[i] = s[32w + i] of the serial sequence s. The recurrences, unrolled over a word:
//   PRBS7:  s[n] = s[n-7] ^ s[n-6]
//   PRBS31: s[n] = s[n-31] ^ s[n-28]
// Each sequence keeps its own state (its last word), and both always run, so sel31_i may change at any time
// and the output is at once a valid stretch of the chosen sequence. No output inversion (ITU-T O.150 inverts
// PRBS31; this IP does not). Outputs reset to the first word after SEED.
module prbs #(
  parameter logic [31:0] SEED = 32'hFFFF_FFFF  // its last 31 (PRBS31) or 7 (PRBS7) bits not all 0
) (
  input  logic        clk_i,    // CK1
  input  logic        rst_i,    // synchronous, active high
  input  logic        sel31_i,  // 1: PRBS31, 0: PRBS7
  output logic [31:0] word_o    // bit 0 oldest
);

  import prbs_pkg::next_word;  // the 32 bits that follow a word in the chosen sequence

  localparam logic [31:0] Init7  = next_word(SEED, 1'b0);
  localparam logic [31:0] Init31 = next_word(SEED, 1'b1);

  logic [31:0] p7_q, p7_d, p31_q, p31_d;

  assign p7_d  = next_word(p7_q, 1'b0);
  assign p31_d = next_word(p31_q, 1'b1);

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      p7_q  <= Init7;
      p31_q <= Init31;
    end else begin
      p7_q  <= p7_d;
      p31_q <= p31_d;
    end
  end

  assign word_o = sel31_i ? p31_q : p7_q;

endmodule
