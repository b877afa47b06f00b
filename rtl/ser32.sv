// ser32: 32:16 serialiser, CK1 to CK2
module ser32 (
  input  logic        clk1_i,   // CK1, 1 GHz
  input  logic        clk2_i,   // CK2, 2 GHz, rising edges coincide with CK1's
  input  logic        rst_i,    // synchronous, CK1 domain; both clocks must run during reset
  input  logic [31:0] word_i,   // CK1 domain: word_i[2n] = m, word_i[2n+1] = l of symbol n
  output logic [15:0] q_o,      // CK2 domain, launched on the falling edge of CK2
  output logic        sym0_o    // CK2 domain, launched on the falling edge of CK2
);

  // register the word and toggle the word phase on CK1
  // CK1 and CK2 share one source and their rising edges coincide, so the crossing has no synchroniser.
  // Only word_q and tgl_q cross into CK2, each straight from its flop, and the CK2 flops take them at the
  // CK2 edge halfway through the CK1 cycle. Keep every path from CK1 into this block flop to flop (or
  // through the load mux alone), because it is timed over one CK2 period less the skew of the two trees.
  logic [31:0] word_q;
  logic        tgl_q;

  always_ff @(posedge clk1_i) begin
    if (rst_i) begin
      word_q <= '0;
      tgl_q  <= 1'b0;
    end else begin
      word_q <= word_i;
      tgl_q  <= ~tgl_q;
    end
  end

  // find the load edge from two copies of the phase
  // ph_q and ph2_q differ just before a CK2 edge that coincides with a CK1 edge, so ld_q is high in the
  // CK2 cycle that ends at the edge halfway through the CK1 cycle. The load select then comes from a CK2
  // flop, and it stays low in reset, where tgl_q does not toggle.
  logic ph_q, ph2_q, ld_q;

  always_ff @(posedge clk2_i) begin
    if (rst_i) begin
      ph_q  <= 1'b0;
      ph2_q <= 1'b0;
      ld_q  <= 1'b0;
    end else begin
      ph_q  <= tgl_q;
      ph2_q <= ph_q;
      ld_q  <= ph_q ^ ph2_q;
    end
  end

  // load the first half at the CK2 edge midway through a CK1 cycle, the second half at the next
  logic [15:0] first, second;
  logic [15:0] q_q, q_d, hold_q, hold_d;
  logic        sym0_q;

  always_comb begin
    for (int j = 0; j < 8; j++) begin
      first[j]      = word_q[2*j];             // m of symbol j
      first[8 + j]  = word_q[2*j + 1];         // l of symbol j
      second[j]     = word_q[2*(8 + j)];       // m of symbol 8 + j
      second[8 + j] = word_q[2*(8 + j) + 1];   // l of symbol 8 + j
    end
  end

  assign q_d    = ld_q ? first : hold_q;
  assign hold_d = ld_q ? second : hold_q;

  always_ff @(posedge clk2_i) begin
    if (rst_i) begin
      q_q    <= '0;
      hold_q <= '0;
      sym0_q <= 1'b0;
    end else begin
      q_q    <= q_d;
      hold_q <= hold_d;
      sym0_q <= ld_q;
    end
  end

  // launch the lines on the falling edge of CK2
  // rt2 takes the lines inside a window about the CK2 rising edge, and the clock tree, clock-to-q and port
  // delay of a rising-edge launch (about 220 ps) overshoot its late end. From the falling edge the lines
  // change 30-150 ps before the rising edge. The stage has no reset, because rst_i from CK1 would have a
  // quarter of a CK1 cycle to reach it; it copies q_q and sym0_q, which are reset, half a CK2 cycle later.
  logic [15:0] q_n;
  logic        sym0_n;

  always_ff @(negedge clk2_i) begin
    q_n    <= q_q;
    sym0_n <= sym0_q;
  end

  assign q_o    = q_n;
  assign sym0_o = sym0_n;

endmodule
