// regs: host register file
module regs #(
  parameter int unsigned SETTLE_WIDTH = 16,
  parameter int unsigned LDAC_WIDTH = 11,
  parameter logic [4:0]  ZT_NOMINAL = 5'd13,
  parameter logic [5:0]  LT_NOMINAL = 6'd32,
  parameter int unsigned SETTLE_ZT = 32,
  parameter int unsigned SETTLE_SAMPLE = 64,
  parameter int unsigned SETTLE_LDAC = 48,
  parameter int unsigned SETTLE_BIAS = 8192,
  parameter int unsigned SETTLE_LT = 512,
  parameter int unsigned SETTLE_LEVEL = 512,
  parameter int unsigned VDRV_LOW = 900,
  parameter int unsigned VDRV_HIGH = 1300,
  parameter int unsigned EYE_FLOOR = 120,
  parameter int unsigned RLM_MIN = 29491
) (
  input  logic                    clk_i,
  input  logic                    rst_i,
  input  logic                    wr_i,
  input  logic [7:0]              addr_i,
  input  logic [15:0]             wdata_i,
  output logic [15:0]             rdata_o,
  // control
  output logic                    prbs31_o,
  output logic                    gray_o,
  output logic                    zt_override_o,
  output logic                    lt_override_o,
  output logic                    restart_o,
  output logic                    clear_o,
  output logic [2:0]              ffe_pre_o,
  output logic [4:0]              ffe_post_o,
  output logic [4:0]              zt_value_o,
  output logic [5:0]              lt_value_o,
  output logic [LDAC_WIDTH-1:0]   vdrv_low_o,
  output logic [LDAC_WIDTH-1:0]   vdrv_high_o,
  output logic [15:0]             eye_floor_o,
  output logic [15:0]             rlm_min_o,
  output logic [SETTLE_WIDTH-1:0] settle_zt_o,
  output logic [SETTLE_WIDTH-1:0] settle_sample_o,
  output logic [SETTLE_WIDTH-1:0] settle_ldac_o,
  output logic [SETTLE_WIDTH-1:0] settle_bias_o,
  output logic [SETTLE_WIDTH-1:0] settle_lt_o,
  output logic [SETTLE_WIDTH-1:0] settle_level_o,
  // status
  input  logic [9:0]              status_set_i,
  input  logic [2:0]              state_i,
  input  logic                    done_i,
  input  logic                    lock_i,
  input  logic [4:0]              zt_found_i,
  input  logic [4:0]              zt_used_i,
  input  logic [5:0]              lt_found_i,
  input  logic [5:0]              lt_used_i,
  input  logic [15:0]             rlm_i,
  input  logic [3:0][15:0]        level_i,
  input  logic [31:0]             errors_i,
  input  logic [31:0]             bits_i
);

  // addresses
  localparam logic [7:0] AddrCtrl        = 8'h00;
  localparam logic [7:0] AddrFfe         = 8'h01;
  localparam logic [7:0] AddrZtOverride  = 8'h02;
  localparam logic [7:0] AddrLtOverride  = 8'h03;
  localparam logic [7:0] AddrStatus      = 8'h04;
  localparam logic [7:0] AddrState       = 8'h05;
  localparam logic [7:0] AddrZt          = 8'h06;
  localparam logic [7:0] AddrLt          = 8'h07;
  localparam logic [7:0] AddrRlm         = 8'h08;
  localparam logic [7:0] AddrLevel0      = 8'h09;
  localparam logic [7:0] AddrLevel1      = 8'h0A;
  localparam logic [7:0] AddrLevel2      = 8'h0B;
  localparam logic [7:0] AddrLevel3      = 8'h0C;
  localparam logic [7:0] AddrVdrvLow     = 8'h10;
  localparam logic [7:0] AddrVdrvHigh    = 8'h11;
  localparam logic [7:0] AddrEyeFloor    = 8'h12;
  localparam logic [7:0] AddrRlmMin      = 8'h13;
  localparam logic [7:0] AddrSettleZt    = 8'h18;
  localparam logic [7:0] AddrSettleSample = 8'h19;
  localparam logic [7:0] AddrSettleLdac  = 8'h1A;
  localparam logic [7:0] AddrSettleBias  = 8'h1B;
  localparam logic [7:0] AddrSettleLt    = 8'h1C;
  localparam logic [7:0] AddrSettleLevel = 8'h1D;
  localparam logic [7:0] AddrErrorsLow   = 8'h20;
  localparam logic [7:0] AddrErrorsHigh  = 8'h21;
  localparam logic [7:0] AddrBitsLow     = 8'h22;
  localparam logic [7:0] AddrBitsHigh    = 8'h23;

  logic                    prbs31_q, gray_q, zt_override_q, lt_override_q;
  logic                    restart_q, clear_q;
  logic [2:0]              pre_q;
  logic [4:0]              post_q;
  logic [4:0]              zt_value_q;
  logic [5:0]              lt_value_q;
  logic [9:0]              status_q, status_d;
  logic [LDAC_WIDTH-1:0]   vdrv_low_q, vdrv_high_q;
  logic [15:0]             eye_floor_q, rlm_min_q;
  logic [SETTLE_WIDTH-1:0] settle_zt_q, settle_sample_q, settle_ldac_q;
  logic [SETTLE_WIDTH-1:0] settle_bias_q, settle_lt_q, settle_level_q;
  logic [15:0]             errors_high_q, bits_high_q;
  logic [15:0]             rdata_q, rdata_d;

  // control and codes
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      prbs31_q      <= 1'b0;
      gray_q        <= 1'b1;
      zt_override_q <= 1'b0;
      lt_override_q <= 1'b0;
      restart_q     <= 1'b0;
      clear_q       <= 1'b0;
    end else begin
      restart_q <= 1'b0;
      clear_q   <= 1'b0;
      if (wr_i && addr_i == AddrCtrl) begin
        prbs31_q      <= wdata_i[0];
        gray_q        <= wdata_i[1];
        zt_override_q <= wdata_i[2];
        lt_override_q <= wdata_i[3];
        restart_q     <= wdata_i[4];
        clear_q       <= wdata_i[5];
      end
    end
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      pre_q      <= '0;
      post_q     <= '0;
      zt_value_q <= ZT_NOMINAL;
      lt_value_q <= LT_NOMINAL;
    end else if (wr_i) begin
      if (addr_i == AddrFfe) begin
        pre_q  <= wdata_i[2:0];
        post_q <= wdata_i[12:8];
      end
      if (addr_i == AddrZtOverride) zt_value_q <= wdata_i[4:0];
      if (addr_i == AddrLtOverride) lt_value_q <= wdata_i[5:0];
    end
  end

  // limits of the trims
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      vdrv_low_q  <= LDAC_WIDTH'(VDRV_LOW);
      vdrv_high_q <= LDAC_WIDTH'(VDRV_HIGH);
      eye_floor_q <= 16'(EYE_FLOOR);
      rlm_min_q   <= 16'(RLM_MIN);
    end else if (wr_i) begin
      if (addr_i == AddrVdrvLow)  vdrv_low_q  <= wdata_i[LDAC_WIDTH-1:0];
      if (addr_i == AddrVdrvHigh) vdrv_high_q <= wdata_i[LDAC_WIDTH-1:0];
      if (addr_i == AddrEyeFloor) eye_floor_q <= wdata_i;
      if (addr_i == AddrRlmMin)   rlm_min_q   <= wdata_i;
    end
  end

  // settle counts
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      settle_zt_q     <= SETTLE_WIDTH'(SETTLE_ZT);
      settle_sample_q <= SETTLE_WIDTH'(SETTLE_SAMPLE);
      settle_ldac_q   <= SETTLE_WIDTH'(SETTLE_LDAC);
      settle_bias_q   <= SETTLE_WIDTH'(SETTLE_BIAS);
      settle_lt_q     <= SETTLE_WIDTH'(SETTLE_LT);
      settle_level_q  <= SETTLE_WIDTH'(SETTLE_LEVEL);
    end else if (wr_i) begin
      if (addr_i == AddrSettleZt)     settle_zt_q     <= wdata_i[SETTLE_WIDTH-1:0];
      if (addr_i == AddrSettleSample) settle_sample_q <= wdata_i[SETTLE_WIDTH-1:0];
      if (addr_i == AddrSettleLdac)   settle_ldac_q   <= wdata_i[SETTLE_WIDTH-1:0];
      if (addr_i == AddrSettleBias)   settle_bias_q   <= wdata_i[SETTLE_WIDTH-1:0];
      if (addr_i == AddrSettleLt)     settle_lt_q     <= wdata_i[SETTLE_WIDTH-1:0];
      if (addr_i == AddrSettleLevel)  settle_level_q  <= wdata_i[SETTLE_WIDTH-1:0];
    end
  end

  // hold failures until written with ones
  // A failure in the same cycle as the clear wins, so none is lost.
  always_comb begin
    status_d = status_q;
    if (wr_i && addr_i == AddrStatus) status_d = status_q & ~wdata_i[9:0];
    status_d = status_d | status_set_i;
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) status_q <= '0;
    else       status_q <= status_d;
  end

  // latch the upper counter halves when the lower ones are read
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      errors_high_q <= '0;
      bits_high_q   <= '0;
    end else begin
      if (addr_i == AddrErrorsLow) errors_high_q <= errors_i[31:16];
      if (addr_i == AddrBitsLow)   bits_high_q   <= bits_i[31:16];
    end
  end

  always_comb begin
    unique case (addr_i)
      AddrCtrl:         rdata_d = {12'b0, lt_override_q, zt_override_q, gray_q, prbs31_q};
      AddrFfe:          rdata_d = {3'b0, post_q, 5'b0, pre_q};
      AddrZtOverride:   rdata_d = {11'b0, zt_value_q};
      AddrLtOverride:   rdata_d = {10'b0, lt_value_q};
      AddrStatus:       rdata_d = {done_i, 1'b0, lock_i, 3'b0, status_q};
      AddrState:        rdata_d = {13'b0, state_i};
      AddrZt:           rdata_d = {3'b0, zt_used_i, 3'b0, zt_found_i};
      AddrLt:           rdata_d = {2'b0, lt_used_i, 2'b0, lt_found_i};
      AddrRlm:          rdata_d = rlm_i;
      AddrLevel0:       rdata_d = level_i[0];
      AddrLevel1:       rdata_d = level_i[1];
      AddrLevel2:       rdata_d = level_i[2];
      AddrLevel3:       rdata_d = level_i[3];
      AddrVdrvLow:      rdata_d = 16'(vdrv_low_q);
      AddrVdrvHigh:     rdata_d = 16'(vdrv_high_q);
      AddrEyeFloor:     rdata_d = eye_floor_q;
      AddrRlmMin:       rdata_d = rlm_min_q;
      AddrSettleZt:     rdata_d = 16'(settle_zt_q);
      AddrSettleSample: rdata_d = 16'(settle_sample_q);
      AddrSettleLdac:   rdata_d = 16'(settle_ldac_q);
      AddrSettleBias:   rdata_d = 16'(settle_bias_q);
      AddrSettleLt:     rdata_d = 16'(settle_lt_q);
      AddrSettleLevel:  rdata_d = 16'(settle_level_q);
      AddrErrorsLow:    rdata_d = errors_i[15:0];
      AddrErrorsHigh:   rdata_d = errors_high_q;
      AddrBitsLow:      rdata_d = bits_i[15:0];
      AddrBitsHigh:     rdata_d = bits_high_q;
      default:          rdata_d = '0;
    endcase
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) rdata_q <= '0;
    else       rdata_q <= rdata_d;
  end

  assign prbs31_o        = prbs31_q;
  assign gray_o          = gray_q;
  assign zt_override_o   = zt_override_q;
  assign lt_override_o   = lt_override_q;
  assign restart_o       = restart_q;
  assign clear_o         = clear_q;
  assign ffe_pre_o       = pre_q;
  assign ffe_post_o      = post_q;
  assign zt_value_o      = zt_value_q;
  assign lt_value_o      = lt_value_q;
  assign vdrv_low_o      = vdrv_low_q;
  assign vdrv_high_o     = vdrv_high_q;
  assign eye_floor_o     = eye_floor_q;
  assign rlm_min_o       = rlm_min_q;
  assign settle_zt_o     = settle_zt_q;
  assign settle_sample_o = settle_sample_q;
  assign settle_ldac_o   = settle_ldac_q;
  assign settle_bias_o   = settle_bias_q;
  assign settle_lt_o     = settle_lt_q;
  assign settle_level_o  = settle_level_q;
  assign rdata_o         = rdata_q;

endmodule
