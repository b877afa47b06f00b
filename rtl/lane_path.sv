// lane_path: data path wrapper for lane_io
module lane_path (
  input  logic        clk1_i,       // CK1, 1 GHz
  input  logic        clk2_i,       // CK2, 2 GHz, edges aligned with CK1's
  input  logic        rst_i,        // synchronous, CK1 domain
  input  logic        sel31_i,      // 1: PRBS31, 0: PRBS7 (both ends)
  input  logic        gray_i,       // 1: Gray coding on
  output logic [31:0] word_o,       // prbs word, bit 0 oldest
  output logic [31:0] lines_o,      // after gray
  output logic [15:0] q_o,          // the 16 CK2 lines
  output logic        sym0_o,       // q_o carries symbols 0..7 of a word
  input  logic        rx_vld_i,     // receive side, CK1 domain
  input  logic [31:0] rx_word_i,
  output logic        lock_o,
  output logic [31:0] err_cnt_o,
  output logic [31:0] bit_cnt_o
);

  prbs u_prbs (
    .clk_i   (clk1_i),
    .rst_i   (rst_i),
    .sel31_i (sel31_i),
    .word_o  (word_o)
  );

  gray u_gray (
    .en_i    (gray_i),
    .bits_i  (word_o),
    .lines_o (lines_o)
  );

  ser32 u_ser32 (
    .clk1_i (clk1_i),
    .clk2_i (clk2_i),
    .rst_i  (rst_i),
    .word_i (lines_o),
    .q_o    (q_o),
    .sym0_o (sym0_o)
  );

  chk #(.CNT_W(32)) u_chk (
    .clk_i     (clk1_i),
    .rst_i     (rst_i),
    .sel31_i   (sel31_i),
    .vld_i     (rx_vld_i),
    .word_i    (rx_word_i),
    .lock_o    (lock_o),
    .err_cnt_o (err_cnt_o),
    .bit_cnt_o (bit_cnt_o)
  );

endmodule
