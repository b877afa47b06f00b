// brafi_logic: Brafi lane logic top
module brafi_logic #(
  parameter int unsigned SETTLE_ZT = 32,
  parameter int unsigned SETTLE_SAMPLE = 64,
  parameter int unsigned SETTLE_LDAC = 48,
  parameter int unsigned SETTLE_BIAS = 8192,
  parameter int unsigned SETTLE_LT = 512,
  parameter int unsigned SETTLE_LEVEL = 512,
  parameter int unsigned TIMEOUT_ZTRIM = 1 << 16,
  parameter int unsigned TIMEOUT_BIAS = 1 << 16,
  parameter int unsigned TIMEOUT_LTRIM = 1 << 22,
  parameter int unsigned TIMEOUT_FFE = 1 << 18,
  parameter int unsigned READ_AVG = 4,
  parameter int unsigned VDRV_LOW = 900,
  parameter int unsigned VDRV_HIGH = 1300,
  parameter int unsigned EYE_FLOOR = 120,
  parameter int unsigned RLM_MIN = 29491
) (
  input  logic        clk1_i,
  input  logic        clk2_i,
  input  logic        rst_i,
  // register port
  input  logic        reg_wr_i,
  input  logic [7:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  output logic [15:0] reg_rdata_o,
  // static codes
  output logic [4:0]  zt_o,
  output logic [5:0]  lt_o,
  output logic [2:0]  pre_o,
  output logic [6:0]  main_o,
  output logic [4:0]  post_o,
  // calibration path
  output logic        ztm_o,
  output logic [2:0]  cal_sel_o,
  output logic [1:0]  cal_ph_o,
  output logic        cmp_ck_o,
  output logic [10:0] ldac_o,
  input  logic        cmp_i,
  // data path
  output logic [15:0] q_o,
  input  logic        rx_vld_i,
  input  logic [31:0] rx_word_i,
  // status
  output logic [2:0]  state_o,
  output logic        done_o
);

  localparam int unsigned SettleWidth = 16;
  localparam logic [4:0]  ZtNominal = 5'd13;
  localparam logic [5:0]  LtNominal = 6'd32;

  logic                   prbs31, gray_on, zt_override, lt_override, restart, clear;
  logic [2:0]             ffe_pre;
  logic [4:0]             ffe_post;
  logic [4:0]             zt_value;
  logic [5:0]             lt_value;
  logic [10:0]            vdrv_low, vdrv_high;
  logic [15:0]            eye_floor, rlm_min;
  logic [SettleWidth-1:0] settle_zt, settle_sample, settle_ldac, settle_bias, settle_lt, settle_level;
  logic [9:0]             status_set;

  logic                   zt_start, zt_abort, zt_done, zt_end_code;
  logic [4:0]             zt_code;
  logic [2:0]             zt_sel;
  logic [1:0]             zt_ph;
  logic                   zt_ck;

  logic                   lt_start, lt_abort, lt_done, lt_fail_end, lt_fail_rlm, lt_fail_eye;
  logic [5:0]             lt_code;
  logic [1:0]             lt_level;
  logic [2:0]             lt_sel;
  logic [1:0]             lt_ph;
  logic                   lt_ck;
  logic [10:0]            lt_ldac;
  logic [15:0]            best_rlm;
  logic [3:0][15:0]       best_level;

  logic [2:0]             state;
  logic                   zt_trained, lt_trained, ffe_on, data;
  logic [2:0]             bias_sel;
  logic [1:0]             bias_ph;
  logic                   bias_ck;
  logic [10:0]            bias_ldac;

  logic                   prbs_rst, chk_rst;
  logic [31:0]            prbs_word, gray_lines, lines;
  logic                   lock;
  logic                   sym0_unused;
  logic [31:0]            errors, bits;

  regs #(
    .SETTLE_WIDTH  (SettleWidth),
    .LDAC_WIDTH    (11),
    .ZT_NOMINAL    (ZtNominal),
    .LT_NOMINAL    (LtNominal),
    .SETTLE_ZT     (SETTLE_ZT),
    .SETTLE_SAMPLE (SETTLE_SAMPLE),
    .SETTLE_LDAC   (SETTLE_LDAC),
    .SETTLE_BIAS   (SETTLE_BIAS),
    .SETTLE_LT     (SETTLE_LT),
    .SETTLE_LEVEL  (SETTLE_LEVEL),
    .VDRV_LOW      (VDRV_LOW),
    .VDRV_HIGH     (VDRV_HIGH),
    .EYE_FLOOR     (EYE_FLOOR),
    .RLM_MIN       (RLM_MIN)
  ) u_regs (
    .clk_i           (clk1_i),
    .rst_i           (rst_i),
    .wr_i            (reg_wr_i),
    .addr_i          (reg_addr_i),
    .wdata_i         (reg_wdata_i),
    .rdata_o         (reg_rdata_o),
    .prbs31_o        (prbs31),
    .gray_o          (gray_on),
    .zt_override_o   (zt_override),
    .lt_override_o   (lt_override),
    .restart_o       (restart),
    .clear_o         (clear),
    .ffe_pre_o       (ffe_pre),
    .ffe_post_o      (ffe_post),
    .zt_value_o      (zt_value),
    .lt_value_o      (lt_value),
    .vdrv_low_o      (vdrv_low),
    .vdrv_high_o     (vdrv_high),
    .eye_floor_o     (eye_floor),
    .rlm_min_o       (rlm_min),
    .settle_zt_o     (settle_zt),
    .settle_sample_o (settle_sample),
    .settle_ldac_o   (settle_ldac),
    .settle_bias_o   (settle_bias),
    .settle_lt_o     (settle_lt),
    .settle_level_o  (settle_level),
    .status_set_i    (status_set),
    .state_i         (state),
    .done_i          (data),
    .lock_i          (lock),
    .zt_found_i      (zt_code),
    .zt_used_i       (zt_o),
    .lt_found_i      (lt_code),
    .lt_used_i       (lt_o),
    .rlm_i           (best_rlm),
    .level_i         (best_level),
    .errors_i        (errors),
    .bits_i          (bits)
  );

  seq #(
    .SETTLE_WIDTH  (SettleWidth),
    .LDAC_WIDTH    (11),
    .TIMEOUT_ZTRIM (TIMEOUT_ZTRIM),
    .TIMEOUT_BIAS  (TIMEOUT_BIAS),
    .TIMEOUT_LTRIM (TIMEOUT_LTRIM),
    .TIMEOUT_FFE   (TIMEOUT_FFE)
  ) u_seq (
    .clk_i         (clk1_i),
    .rst_i         (rst_i),
    .restart_i     (restart),
    .zt_bypass_i   (zt_override),
    .lt_bypass_i   (lt_override),
    .settle_bias_i (settle_bias),
    .settle_ldac_i (settle_ldac),
    .settle_ffe_i  (settle_lt),
    .vdrv_low_i    (vdrv_low),
    .vdrv_high_i   (vdrv_high),
    .cmp_i         (cmp_i),
    .zt_start_o    (zt_start),
    .zt_abort_o    (zt_abort),
    .zt_done_i     (zt_done),
    .zt_end_code_i (zt_end_code),
    .lt_start_o    (lt_start),
    .lt_abort_o    (lt_abort),
    .lt_done_i     (lt_done),
    .lt_fail_end_i (lt_fail_end),
    .lt_fail_rlm_i (lt_fail_rlm),
    .lt_fail_eye_i (lt_fail_eye),
    .state_o       (state),
    .ztm_o         (ztm_o),
    .zt_trained_o  (zt_trained),
    .lt_trained_o  (lt_trained),
    .ffe_on_o      (ffe_on),
    .data_o        (data),
    .cal_sel_o     (bias_sel),
    .cal_ph_o      (bias_ph),
    .cmp_ck_o      (bias_ck),
    .ldac_o        (bias_ldac),
    .status_set_o  (status_set)
  );

  ztrim #(
    .ZT_WIDTH     (5),
    .ZT_NOMINAL   (ZtNominal),
    .SETTLE_WIDTH (SettleWidth)
  ) u_ztrim (
    .clk_i           (clk1_i),
    .rst_i           (rst_i),
    .start_i         (zt_start),
    .abort_i         (zt_abort),
    .settle_zt_i     (settle_zt),
    .settle_sample_i (settle_sample),
    .cmp_i           (cmp_i),
    .code_o          (zt_code),
    .cal_sel_o       (zt_sel),
    .cal_ph_o        (zt_ph),
    .cmp_ck_o        (zt_ck),
    .done_o          (zt_done),
    .end_code_o      (zt_end_code)
  );

  ltrim #(
    .LT_WIDTH     (6),
    .LDAC_WIDTH   (11),
    .SETTLE_WIDTH (SettleWidth),
    .READ_AVG     (READ_AVG)
  ) u_ltrim (
    .clk_i           (clk1_i),
    .rst_i           (rst_i),
    .start_i         (lt_start),
    .abort_i         (lt_abort),
    .settle_lt_i     (settle_lt),
    .settle_level_i  (settle_level),
    .settle_sample_i (settle_sample),
    .settle_ldac_i   (settle_ldac),
    .eye_floor_i     (eye_floor),
    .rlm_min_i       (rlm_min),
    .cmp_i           (cmp_i),
    .code_o          (lt_code),
    .level_o         (lt_level),
    .cal_sel_o       (lt_sel),
    .cal_ph_o        (lt_ph),
    .cmp_ck_o        (lt_ck),
    .ldac_o          (lt_ldac),
    .done_o          (lt_done),
    .fail_end_o      (lt_fail_end),
    .fail_rlm_o      (lt_fail_rlm),
    .fail_eye_o      (lt_fail_eye),
    .best_rlm_o      (best_rlm),
    .best_level_o    (best_level)
  );

  // merge the calibration path
  // Every idle owner holds its outputs at zero, so an OR merges them without a glitch.
  assign cal_sel_o = zt_sel | bias_sel | lt_sel;
  assign cal_ph_o  = zt_ph | bias_ph | lt_ph;
  assign cmp_ck_o  = zt_ck | bias_ck | lt_ck;
  assign ldac_o    = bias_ldac | lt_ldac;

  // select the static codes
  assign zt_o   = zt_override ? zt_value : (zt_trained ? zt_code : ZtNominal);
  assign lt_o   = lt_override ? lt_value : (lt_trained ? lt_code : LtNominal);
  assign pre_o  = ffe_on ? ffe_pre : 3'd0;
  assign post_o = ffe_on ? ffe_post : 5'd0;
  assign main_o = 7'd64 - 7'(pre_o) - 7'(post_o);

  assign state_o = state;
  assign done_o  = data;

  // send PRBS in DATA and the static level of ltrim before it
  assign prbs_rst = rst_i | ~data;
  assign chk_rst  = rst_i | ~data | clear;

  prbs u_prbs (
    .clk_i   (clk1_i),
    .rst_i   (prbs_rst),
    .sel31_i (prbs31),
    .word_o  (prbs_word)
  );

  gray u_gray (
    .en_i    (gray_on),
    .bits_i  (prbs_word),
    .lines_o (gray_lines)
  );

  assign lines = data ? gray_lines : {16{lt_level[0], lt_level[1]}};

  ser32 u_ser32 (
    .clk1_i (clk1_i),
    .clk2_i (clk2_i),
    .rst_i  (rst_i),
    .word_i (lines),
    .q_o    (q_o),
    .sym0_o (sym0_unused)
  );

  chk #(.CNT_W(32)) u_chk (
    .clk_i     (clk1_i),
    .rst_i     (chk_rst),
    .sel31_i   (prbs31),
    .vld_i     (rx_vld_i),
    .word_i    (rx_word_i),
    .lock_o    (lock),
    .err_cnt_o (errors),
    .bit_cnt_o (bits)
  );

endmodule
