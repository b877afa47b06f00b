// chk_tb: checker at every bit offset
`timescale 1ps / 1ps
module chk_tb;
  localparam int NW = 56;          // words a case
  localparam int NB = 32 * NW;

  logic        clk = 1'b0, rst = 1'b1, sel31 = 1'b0, vld = 1'b0;
  logic [31:0] word = '0;
  logic        lock;
  logic [31:0] err_cnt, bit_cnt;

  chk #(.CNT_W(32)) dut (
    .clk_i(clk), .rst_i(rst), .sel31_i(sel31), .vld_i(vld), .word_i(word),
    .lock_o(lock), .err_cnt_o(err_cnt), .bit_cnt_o(bit_cnt)
  );

  always #500 clk = ~clk;          // CK1, 1 GHz

  logic s [0:NB + 64];             // the sequence
  logic r [0:NB + 64];             // received stream
  int   npass = 0, nfail = 0;

  task automatic make_seq(input bit p31);
    logic h [0:NB + 95];
    int a, b;
    a = p31 ? 31 : 7; b = p31 ? 28 : 6;
    for (int i = 0; i < 32; i++) h[i] = 1'b1;
    for (int i = 32; i < NB + 96; i++) h[i] = h[i - a] ^ h[i - b];
    for (int i = 0; i <= NB + 64; i++) s[i] = h[i + 32];
  endtask

  // Feed words first..last of r, one a clock; return the word after which lock first rose (-1: never).
  task automatic feed(input int first, input int last, output int lock_w);
    lock_w = -1;
    for (int w = first; w <= last; w++) begin
      for (int i = 0; i < 32; i++) word[i] = r[32 * w + i];
      vld = 1'b1;
      @(posedge clk); #1;
      if (lock && lock_w < 0) lock_w = w;
    end
    vld = 1'b0;
  endtask

  task automatic expect_(input bit ok, input string what);
    if (ok) npass++; else begin nfail++; $display("FAIL %s", what); end
  endtask

  initial begin
    int lock_w, relock_w, seed;
    bit dropped;
    seed = 1;
    for (int p = 0; p < 2; p++) begin
      make_seq(p[0]);
      // shift the stream by every bit offset, not only by whole symbols
      for (int off = 0; off < 32; off++) begin
        // off junk bits, then the sequence
        for (int t = 0; t <= NB + 64; t++) r[t] = (t < off) ? 1'($urandom(seed) >> 7) : s[t - off];
        seed = seed + 1;
        // one flipped bit in word 30, after lock
        r[32 * 30 + (off * 7) % 32] = ~r[32 * 30 + (off * 7) % 32];
        sel31 = p[0]; rst = 1'b1;
        repeat (2) @(posedge clk); #1;
        rst = 1'b0;
        feed(0, 39, lock_w);
        // let the count of the last words reach the counters
        repeat (6) @(posedge clk); #1;
        expect_(lock_w >= 0 && lock_w <= 4, $sformatf("PRBS%0d offset %0d: lock after word %0d", p ? 31 : 7, off, lock_w));
        expect_(err_cnt == 1, $sformatf("PRBS%0d offset %0d: %0d errors, one planted", p ? 31 : 7, off, err_cnt));
        expect_(bit_cnt == 32 * (39 - lock_w), $sformatf("PRBS%0d offset %0d: %0d bits compared, expected %0d",
                p ? 31 : 7, off, bit_cnt, 32 * (39 - lock_w)));
        // a slip: one bit lost from word 40 on
        for (int t = 32 * 40; t < NB; t++) r[t] = s[t - off + 1];
        dropped = 1'b0;
        relock_w = -1;
        for (int w = 40; w < NW; w++) begin
          for (int i = 0; i < 32; i++) word[i] = r[32 * w + i];
          vld = 1'b1;
          @(posedge clk); #1;
          if (!lock) dropped = 1'b1;
          if (dropped && lock && relock_w < 0) relock_w = w;
        end
        vld = 1'b0;
        expect_(dropped && relock_w > 0, $sformatf("PRBS%0d offset %0d: slip drops lock (%0d), relock after word %0d",
                p ? 31 : 7, off, dropped, relock_w));
      end
    end
    // the counters and lock clear on reset
    rst = 1'b1; @(posedge clk); #1; rst = 1'b0;
    expect_(err_cnt == 0 && bit_cnt == 0 && lock == 1'b0, "reset clears counters and lock");
    $display("chk_tb: %0d passed, %0d failed", npass, nfail);
    $finish;
  end
endmodule
