// power_tb: PRBS7 activity of the routed logic
`timescale 1ps / 1ps
module power_tb;

  localparam int unsigned DataCycles = 1016;  // eight PRBS7 periods of 127 words

  logic        clk1, clk2;
  logic        rst;
  logic        reg_wr;
  logic [7:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        cmp;
  logic        rx_vld;
  logic [31:0] rx_word;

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

  // run CK2 at 2 GHz and CK1 at 1 GHz, rising together
  initial begin clk2 = 1'b0; #250; forever begin clk2 = 1'b1; #250; clk2 = 1'b0; #250; end end
  initial begin clk1 = 1'b0; #250; forever begin clk1 = 1'b1; #500; clk1 = 1'b0; #500; end end

  // answer the VDRV window check as a driver inside it would
  // VDRV/2 sits between the default window edges (900 and 1300 codes), so it is above the low edge only.
  assign cmp = ldac < 11'd1100;

  // loop a PRBS7 stream back into the checker, as the bench receiver does
  logic loop_rst;
  logic [31:0] loop_word;

  prbs u_loop (
    .clk_i   (clk1),
    .rst_i   (loop_rst),
    .sel31_i (1'b0),
    .word_o  (loop_word)
  );

  always_ff @(posedge clk1) begin
    rx_vld  <= !loop_rst;
    rx_word <= loop_word;
  end

  task automatic write_reg(input logic [7:0] addr, input logic [15:0] data);
    @(negedge clk1);
    reg_wr    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge clk1);
    reg_wr = 1'b0;
  endtask

  int cycles;
  logic [15:0] errors, bits;

  initial begin
    rst = 1'b1;
    reg_wr = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    loop_rst = 1'b1;
    rx_vld = 1'b0;
    rx_word = '0;
    repeat (4) @(posedge clk1);
    @(negedge clk1);
    rst = 1'b0;

    // skip both trims with short settling, PRBS7 with Gray coding
    write_reg(8'h1B, 16'd4);
    write_reg(8'h1A, 16'd4);
    write_reg(8'h1C, 16'd4);
    write_reg(8'h00, 16'b0000_0000_0001_1110);

    // wait for DATA
    cycles = 0;
    while (!done && cycles < 2000) begin
      @(posedge clk1);
      cycles++;
    end
    if (!done) begin
      $display("power_tb: error: DATA not reached in %0d CK1 cycles (state %0d)", cycles, state);
      $finish(1);
    end
    $display("power_tb: DATA after %0d CK1 cycles", cycles);

    // start the loop-back and let the checker lock
    @(negedge clk1);
    loop_rst = 1'b0;
    repeat (64) @(posedge clk1);

    // record the activity over whole PRBS7 periods
    $dumpfile("power_tb.vcd");
    $dumpvars(0, dut);
    repeat (DataCycles) @(posedge clk1);
    $dumpoff;

    // read the checker's counters through the register port
    @(negedge clk1);
    reg_addr = 8'h20;
    repeat (2) @(negedge clk1);
    errors = reg_rdata;
    reg_addr = 8'h22;
    repeat (2) @(negedge clk1);
    bits = reg_rdata;
    $display("power_tb: %0d CK1 cycles recorded; checker: %0d errors, %0d bits (low words)", DataCycles, errors,
             bits);
    if (bits == 0) begin
      $display("power_tb: error: the checker counted no bit");
      $finish(1);
    end
    $finish(0);
  end

endmodule
