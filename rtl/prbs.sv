// prbs: PRBS7 and PRBS31 generator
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

  // run both sequences, so that sel31_i may change at any time
  // Neither output is inverted, although ITU-T O.150 inverts PRBS31.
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
