// lane_path_tb: data path loop-back in Icarus
`timescale 1ps / 1ps
module lane_path_tb;
  localparam int NSYM = 16 * 40;

  logic        clk1, clk2, rst = 1'b1, sel31 = 1'b0, gray = 1'b1, rx_vld = 1'b0;
  logic [31:0] rx_word = '0;
  logic [31:0] word, lines, err_cnt, bit_cnt;
  logic [15:0] q;
  logic        sym0, lock;

  lane_path dut (
    .clk1_i(clk1), .clk2_i(clk2), .rst_i(rst), .sel31_i(sel31), .gray_i(gray),
    .word_o(word), .lines_o(lines), .q_o(q), .sym0_o(sym0),
    .rx_vld_i(rx_vld), .rx_word_i(rx_word), .lock_o(lock), .err_cnt_o(err_cnt), .bit_cnt_o(bit_cnt)
  );

  // run CK1 and CK2 as two processes rising together at 250 ps + k * 1000 ps
  // The crossing in ser32 must not depend on which process runs first.
  initial begin clk2 = 1'b0; #250; forever begin clk2 = 1'b1; #250; clk2 = 1'b0; #250; end end
  initial begin clk1 = 1'b0; #250; forever begin clk1 = 1'b1; #500; clk1 = 1'b0; #500; end end

  int npass = 0, nfail = 0;
  int lv [0:NSYM - 1];

  task automatic expect_(input bit ok, input string what);
    if (ok) npass++; else begin nfail++; $display("FAIL %s", what); end
  endtask

  initial begin
    int n, lock_w;
    bit started;
    for (int c = 0; c < 4; c++) begin
      sel31 = c[1]; gray = ~c[0];
      // reset, inputs driven 100 ps after a CK1 edge
      @(posedge clk1); #100; rst = 1'b1;
      repeat (3) @(posedge clk1);
      #100;
      // XOR reduction, not $isunknown: Icarus 13.0 gives $isunknown({a, b}) = 1 for known a and b.
      expect_((^{word, lines, q, sym0, lock, err_cnt, bit_cnt}) !== 1'bx,
              $sformatf("case %0d: an output is unknown after reset: %h %h %h %b %b %h %h", c, word, lines, q, sym0, lock, err_cnt, bit_cnt));
      rst = 1'b0;
      // read the lines back, from the first CK2 cycle that carries symbols 0..7
      n = 0; started = 1'b0;
      while (n < NSYM) begin
        @(posedge clk2); #50;
        if (sym0) started = 1'b1;
        if (started) for (int j = 0; j < 8; j++) begin lv[n] = 2 * q[j] + q[8 + j]; n++; end
      end
      // decode and feed the checker, one word a CK1 cycle
      lock_w = -1;
      @(posedge clk1); #100;
      for (int w = 0; w < NSYM / 16; w++) begin
        for (int s = 0; s < 16; s++) begin
          rx_word[2 * s]     = lv[16 * w + s][1];                                   // b_msb = L >> 1
          rx_word[2 * s + 1] = gray ? (lv[16 * w + s][1] ^ lv[16 * w + s][0]) : lv[16 * w + s][0];
        end
        rx_vld = 1'b1;
        @(posedge clk1); #100;
        if (lock && lock_w < 0) lock_w = w;
      end
      rx_vld = 1'b0;
      // let the count of the last words reach the counters
      repeat (6) @(posedge clk1); #100;
      expect_(lock_w >= 0 && lock_w <= 3, $sformatf("case %0d (PRBS%0d, Gray %0d): lock after word %0d",
              c, sel31 ? 31 : 7, gray, lock_w));
      expect_(err_cnt == 0 && bit_cnt == 32 * (NSYM / 16 - 1 - lock_w),
              $sformatf("case %0d: %0d errors in %0d bits", c, err_cnt, bit_cnt));
    end
    $display("lane_path_tb: %0d passed, %0d failed", npass, nfail);
    $finish;
  end
endmodule
