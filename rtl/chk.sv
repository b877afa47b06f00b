// chk: PRBS checker
module chk #(
  parameter int unsigned LOCK_WORDS = 1,   // error-free words in a row to lock (each tests >= 25 bits)
  parameter int unsigned LOSS_WORDS = 4,   // bad words in a row to drop lock
  parameter int unsigned LOSS_ERRS  = 8,   // a word with more wrong bits than this is bad
  parameter int unsigned CNT_W      = 32   // counter width
) (
  input  logic             clk_i,    // CK1
  input  logic             rst_i,    // synchronous, active high
  input  logic             sel31_i,  // 1: PRBS31, 0: PRBS7
  input  logic             vld_i,    // word_i holds 32 new bits this cycle
  input  logic [31:0]      word_i,   // received bits, bit 0 oldest
  output logic             lock_o,
  output logic [CNT_W-1:0] err_cnt_o,
  output logic [CNT_W-1:0] bit_cnt_o
);

  import prbs_pkg::next_word;  // the recurrence of prbs: the 32 bits that follow a word

  // predict each bit from received bits alone (hunt)
  // The recurrence holds at every bit position, so the hunt needs no word alignment.
  function automatic logic [31:0] self_sync(input logic [31:0] cur, input logic [31:0] prev,
                                            input logic sel31);
    logic [63:0] r;
    logic [31:0] p;
    r = {cur, prev};
    for (int i = 0; i < 32; i++) begin
      if (sel31) p[i] = r[i + 1] ^ r[i + 4];      // r[n-31] ^ r[n-28], n = 32 + i
      else       p[i] = r[i + 25] ^ r[i + 26];    // r[n-7]  ^ r[n-6]
    end
    return p;
  endfunction

  localparam int unsigned RunW = $clog2(LOCK_WORDS + LOSS_WORDS + 1);
  localparam logic [CNT_W-1:0] CntMax = '1;

  logic [31:0]      rx_q, ref_q, ref_d;     // last received word; last expected word (locked)
  logic             hist_q;                 // rx_q holds a received word
  logic             lock_q, lock_d;
  logic [RunW-1:0]  run_q, run_d;           // good words in a row (hunt), bad words in a row (locked)
  logic [CNT_W-1:0] err_q, err_d, bit_q, bit_d;

  logic [31:0] expect_w, diff, mask;
  logic [5:0]  nerr;

  // compare against the local copy once locked, so that one wrong bit counts once, not three times
  assign expect_w = lock_q ? next_word(ref_q, sel31_i) : self_sync(word_i, rx_q, sel31_i);
  // mask the bits of the first word that need an earlier one
  // PRBS7 tests bits 7..31 of the first word alone, and PRBS31 cannot lock on it.
  assign mask     = (lock_q || hist_q) ? 32'hFFFF_FFFF : (sel31_i ? 32'h0 : 32'hFFFF_FF80);
  assign diff     = (word_i ^ expect_w) & mask;

  always_comb begin
    nerr = '0;
    for (int i = 0; i < 32; i++) nerr = nerr + {5'b0, diff[i]};
  end

  always_comb begin
    lock_d = lock_q;
    run_d  = run_q;
    ref_d  = ref_q;
    err_d  = err_q;
    bit_d  = bit_q;
    if (vld_i) begin
      if (!lock_q) begin
        // lock on error-free words, never on an all-zero one, which a dead or reset line gives
        if (nerr == 6'd0 && mask != 32'b0 && word_i != 32'b0) begin
          if (32'(run_q) + 1 >= LOCK_WORDS) begin
            lock_d = 1'b1;
            run_d  = '0;
            ref_d  = word_i;                // seed of the local sequence
          end else begin
            run_d = run_q + 1'b1;
          end
        end else begin
          run_d = '0;
        end
      end else begin
        // count saturating, and drop the lock after LOSS_WORDS bad words in a row
        ref_d = expect_w;
        err_d = (err_q > CntMax - CNT_W'(nerr)) ? CntMax : err_q + CNT_W'(nerr);
        bit_d = (bit_q > CntMax - CNT_W'(32))   ? CntMax : bit_q + CNT_W'(32);
        if (32'(nerr) > LOSS_ERRS) begin
          if (32'(run_q) + 1 >= LOSS_WORDS) begin
            lock_d = 1'b0;
            run_d  = '0;
          end else begin
            run_d = run_q + 1'b1;
          end
        end else begin
          run_d = '0;
        end
      end
    end
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      lock_q <= 1'b0;
      run_q  <= '0;
      ref_q  <= '0;
    end else begin
      lock_q <= lock_d;
      run_q  <= run_d;
      ref_q  <= ref_d;
    end
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      rx_q   <= '0;
      hist_q <= 1'b0;
    end else if (vld_i) begin
      rx_q   <= word_i;
      hist_q <= 1'b1;
    end
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      err_q <= '0;
      bit_q <= '0;
    end else begin
      err_q <= err_d;
      bit_q <= bit_d;
    end
  end

  assign lock_o    = lock_q;
  assign err_cnt_o = err_q;
  assign bit_cnt_o = bit_q;

endmodule
