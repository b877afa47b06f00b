// reset_tb: unknown output bits of brafi_logic after reset
`timescale 1ps / 1ps
module reset_tb;

  logic        clk1, clk2;
  logic        rst;
  logic        reg_wr = 1'b0;
  logic [7:0]  reg_addr = 8'h00;
  logic [15:0] reg_wdata = 16'h0000;
  logic        cmp = 1'b0;
  logic        rx_vld = 1'b0;
  logic [31:0] rx_word = 32'h0;

  logic [15:0] reg_rdata;
  logic [4:0]  zt;
  logic [5:0]  lt;
  logic [2:0]  pre;
  logic [6:0]  main_code;
  logic [4:0]  post;
  logic        ztm;
  logic [2:0]  cal_sel;
  logic [1:0]  cal_ph;
  logic        cmp_ck;
  logic [10:0] ldac;
  logic [15:0] q;
  logic [2:0]  state;
  logic        done;

  logic [79:0] outputs;

  brafi_logic dut (
    .clk1_i      (clk1),
    .clk2_i      (clk2),
    .rst_i       (rst),
    .reg_wr_i    (reg_wr),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_rdata_o (reg_rdata),
    .zt_o        (zt),
    .lt_o        (lt),
    .pre_o       (pre),
    .main_o      (main_code),
    .post_o      (post),
    .ztm_o       (ztm),
    .cal_sel_o   (cal_sel),
    .cal_ph_o    (cal_ph),
    .cmp_ck_o    (cmp_ck),
    .ldac_o      (ldac),
    .cmp_i       (cmp),
    .q_o         (q),
    .rx_vld_i    (rx_vld),
    .rx_word_i   (rx_word),
    .state_o     (state),
    .done_o      (done)
  );

  assign outputs = {reg_rdata, zt, lt, pre, main_code, post, ztm, cal_sel, cal_ph, cmp_ck, ldac, q, state, done};

  // run CK2 at 2 GHz and CK1 at 1 GHz, rising together
  initial begin clk2 = 1'b0; #250; forever begin clk2 = 1'b1; #250; clk2 = 1'b0; #250; end end
  initial begin clk1 = 1'b0; #250; forever begin clk1 = 1'b1; #500; clk1 = 1'b0; #500; end end

  // Count bit by bit with an XOR reduction, because Icarus 13.0 gives $isunknown of a concatenation of
  // known values as 1.
  function automatic int unknown_bits(input logic [79:0] v);
    int n = 0;
    for (int i = 0; i < 80; i++) if ((^v[i]) === 1'bx) n++;
    return n;
  endfunction

  int unknown_before, unknown_held, unknown_after;

  initial begin
    rst = 1'b1;

    // see the unknowns before the first edge, or the count is blind
    #100;
    unknown_before = unknown_bits(outputs);
    $display("reset_tb: %0d of 80 output bits unknown before the first clock edge", unknown_before);

    // hold reset for four CK1 cycles
    repeat (4) @(posedge clk1);
    #100;
    unknown_held = unknown_bits(outputs);
    $display("reset_tb: %0d unknown with reset held", unknown_held);

    // release reset and look again a cycle later
    rst = 1'b0;
    @(posedge clk1);
    #100;
    unknown_after = unknown_bits(outputs);
    $display("reset_tb: %0d unknown a cycle after reset fell (state %0d, zt %0d, lt %0d)", unknown_after, state, zt, lt);
    if (unknown_held + unknown_after > 0) $display("reset_tb: unknown bits %b", outputs);

    if (unknown_before == 0) begin
      $display("reset_tb: error: no unknown bit before reset, so the count cannot see one");
      $finish(1);
    end
    $display("reset_unknown = %0d", unknown_held + unknown_after);
    $finish(0);
  end

endmodule
