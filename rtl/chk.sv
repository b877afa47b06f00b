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

  // count the wrong bits in two stages, four bytes and then their sum, so that each stage is a short tree
  function automatic logic [3:0] count_byte(input logic [7:0] bits);
    logic [1:0] pair [4];
    for (int i = 0; i < 4; i++) pair[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i + 1]};
    return (4'(pair[0]) + 4'(pair[1])) + (4'(pair[2]) + 4'(pair[3]));
  endfunction

  localparam int unsigned HuntW = $clog2(LOCK_WORDS + 1);
  localparam int unsigned LossW = $clog2(LOSS_WORDS + 1);
  localparam int unsigned LowW  = 8;
  localparam int unsigned HighW = CNT_W - LowW;

  logic [31:0]      rx_q, ref_q, ref_d;     // last received word; last expected word (locked)
  logic             hist_q;                 // rx_q holds a received word
  logic             lock_q, lock_d, acquire, drop;
  logic [HuntW-1:0] hunt_q, hunt_d;         // good words in a row (hunt)
  logic [LossW-1:0] loss_q, loss_d;         // bad words in a row (locked)
  logic [1:0]       skip_q, skip_d;         // counts in the pipe from before the lock
  logic [31:0]      wrong_q, wrong_d;       // wrong bits of a word compared while locked
  logic             tally_q, tally_d;       // wrong_q holds such a word
  logic [3:0][3:0]  part_q;                 // its wrong bits by byte
  logic             part_v_q;               // part_q holds such counts
  logic [5:0]       nerr_q;                 // its wrong bits
  logic             count_q;                // nerr_q holds such a count

  logic [31:0] hunt_w, track_w, hunt_diff, track_diff, mask;
  logic        clean, bad;

  // compare with the hunt's prediction and with the local copy side by side, and let lock_q choose last
  // Once locked, the local copy makes one wrong bit count once, not three times.
  assign hunt_w     = self_sync(word_i, rx_q, sel31_i);
  assign track_w    = next_word(ref_q, sel31_i);
  // mask the bits of the first word that need an earlier one
  // PRBS7 tests bits 7..31 of the first word alone, and PRBS31 cannot lock on it.
  assign mask       = hist_q ? 32'hFFFF_FFFF : (sel31_i ? 32'h0 : 32'hFFFF_FF80);
  assign hunt_diff  = (word_i ^ hunt_w) & mask;
  assign track_diff = word_i ^ track_w;
  assign clean      = hunt_diff == 32'b0;

  // hunt on error-free words, and pass a locked word's wrong bits on to be counted
  always_comb begin
    acquire = 1'b0;
    hunt_d  = hunt_q;
    ref_d   = ref_q;
    wrong_d = '0;
    tally_d = 1'b0;
    if (vld_i) begin
      if (!lock_q) begin
        // lock on error-free words, never on an all-zero one, which a dead or reset line gives
        if (clean && mask != 32'b0 && word_i != 32'b0) begin
          if (32'(hunt_q) + 1 >= LOCK_WORDS) begin
            acquire = 1'b1;
            hunt_d  = '0;
            ref_d   = word_i;               // seed of the local sequence
          end else begin
            hunt_d = hunt_q + 1'b1;
          end
        end else begin
          hunt_d = '0;
        end
      end else begin
        ref_d   = track_w;
        wrong_d = track_diff;
        tally_d = 1'b1;
      end
    end
  end

  // drop the lock after LOSS_WORDS bad words in a row, three cycles late
  // The words that arrive meanwhile are still compared and counted as locked ones. After a lock, the
  // three counts still in the pipe belong to the last lock and are skipped.
  assign bad = 32'(nerr_q) > LOSS_ERRS;

  always_comb begin
    drop   = 1'b0;
    loss_d = loss_q;
    skip_d = (skip_q != '0) ? skip_q - 1'b1 : skip_q;
    if (acquire) begin
      loss_d = '0;
      skip_d = 2'd3;
    end else if (count_q && lock_q && skip_q == '0) begin
      if (bad) begin
        if (32'(loss_q) + 1 >= LOSS_WORDS) begin
          drop   = 1'b1;
          loss_d = '0;
        end else begin
          loss_d = loss_q + 1'b1;
        end
      end else begin
        loss_d = '0;
      end
    end
  end

  assign lock_d = (lock_q && !drop) || acquire;

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      lock_q <= 1'b0;
      hunt_q <= '0;
      loss_q <= '0;
      skip_q <= '0;
      ref_q  <= '0;
    end else begin
      lock_q <= lock_d;
      hunt_q <= hunt_d;
      loss_q <= loss_d;
      skip_q <= skip_d;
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

  // count the wrong bits of a locked word
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      wrong_q  <= '0;
      tally_q  <= 1'b0;
      part_q   <= '0;
      part_v_q <= 1'b0;
      nerr_q   <= '0;
      count_q  <= 1'b0;
    end else begin
      wrong_q  <= wrong_d;
      tally_q  <= tally_d;
      for (int k = 0; k < 4; k++) part_q[k] <= count_byte(wrong_q[8*k +: 8]);
      part_v_q <= tally_q;
      nerr_q   <= 6'(part_q[0]) + 6'(part_q[1]) + 6'(part_q[2]) + 6'(part_q[3]);
      count_q  <= part_v_q;
    end
  end

  // count errors and bits, saturating
  // Each counter adds into its low byte, and the carry steps the upper bits a cycle later, to an
  // increment formed ahead a byte a cycle. The low byte gains at most 32 a cycle, so a carry comes at most
  // every eighth cycle and the increment has settled by then. The low byte is shown a cycle late too, so
  // that the two halves always agree.
  localparam int unsigned HighBytes = HighW / 8;

  logic [LowW-1:0]           err_low_q, err_low_d, err_shown_q, bit_low_q, bit_low_d, bit_shown_q;
  logic                      err_carry_q, err_carry_d, bit_carry_q, bit_carry_d;
  logic [HighW-1:0]          err_high_q, bit_high_q;
  logic [HighBytes-1:0][7:0] err_next_q, bit_next_q;
  logic [HighBytes-1:0]      err_next_c_q, bit_next_c_q;
  logic                      err_full_q, bit_full_q;

  always_comb begin
    {err_carry_d, err_low_d} = {1'b0, err_low_q} + (LowW + 1)'(nerr_q);
    {bit_carry_d, bit_low_d} = {1'b0, bit_low_q} + (LowW + 1)'(32);
    if (!count_q) begin
      {err_carry_d, err_low_d} = {1'b0, err_low_q};
      {bit_carry_d, bit_low_d} = {1'b0, bit_low_q};
    end
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      err_low_q   <= '0;
      err_carry_q <= 1'b0;
      err_shown_q <= '0;
      bit_low_q   <= '0;
      bit_carry_q <= 1'b0;
      bit_shown_q <= '0;
    end else begin
      err_low_q   <= err_low_d;
      err_carry_q <= err_carry_d;
      err_shown_q <= err_low_q;
      bit_low_q   <= bit_low_d;
      bit_carry_q <= bit_carry_d;
      bit_shown_q <= bit_low_q;
    end
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      err_high_q <= '0;
      err_full_q <= 1'b0;
      bit_high_q <= '0;
      bit_full_q <= 1'b0;
    end else begin
      if (err_carry_q) begin
        err_high_q <= err_next_q;
        if (err_high_q == '1) err_full_q <= 1'b1;
      end
      if (bit_carry_q) begin
        bit_high_q <= bit_next_q;
        if (bit_high_q == '1) bit_full_q <= 1'b1;
      end
    end
  end

  // form the increments of the upper bits, byte k from the carry of byte k - 1 a cycle earlier
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      err_next_q   <= HighW'(1);
      err_next_c_q <= '0;
      bit_next_q   <= HighW'(1);
      bit_next_c_q <= '0;
    end else begin
      for (int k = 0; k < HighBytes; k++) begin
        {err_next_c_q[k], err_next_q[k]} <= {1'b0, err_high_q[8*k +: 8]}
                                            + 9'((k == 0) ? 1'b1 : err_next_c_q[(k == 0) ? 0 : k - 1]);
        {bit_next_c_q[k], bit_next_q[k]} <= {1'b0, bit_high_q[8*k +: 8]}
                                            + 9'((k == 0) ? 1'b1 : bit_next_c_q[(k == 0) ? 0 : k - 1]);
      end
    end
  end

  assign lock_o    = lock_q;
  assign err_cnt_o = err_full_q ? '1 : {err_high_q, err_shown_q};
  assign bit_cnt_o = bit_full_q ? '1 : {bit_high_q, bit_shown_q};

endmodule
