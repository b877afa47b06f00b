// seq: start-up sequencer
module seq #(
  parameter int unsigned SETTLE_WIDTH = 16,
  parameter int unsigned LDAC_WIDTH = 11,
  parameter int unsigned TIMER_WIDTH = 24,
  parameter int unsigned TIMEOUT_ZTRIM = 1 << 16,
  parameter int unsigned TIMEOUT_BIAS = 1 << 16,
  parameter int unsigned TIMEOUT_LTRIM = 1 << 22,
  parameter int unsigned TIMEOUT_FFE = 1 << 18
) (
  input  logic                    clk_i,
  input  logic                    rst_i,
  input  logic                    restart_i,
  input  logic                    zt_bypass_i,
  input  logic                    lt_bypass_i,
  input  logic [SETTLE_WIDTH-1:0] settle_bias_i,
  input  logic [SETTLE_WIDTH-1:0] settle_ldac_i,
  input  logic [SETTLE_WIDTH-1:0] settle_ffe_i,
  input  logic [LDAC_WIDTH-1:0]   vdrv_low_i,
  input  logic [LDAC_WIDTH-1:0]   vdrv_high_i,
  input  logic                    cmp_i,
  output logic                    zt_start_o,
  output logic                    zt_abort_o,
  input  logic                    zt_done_i,
  input  logic                    zt_end_code_i,
  output logic                    lt_start_o,
  output logic                    lt_abort_o,
  input  logic                    lt_done_i,
  input  logic                    lt_fail_end_i,
  input  logic                    lt_fail_rlm_i,
  input  logic                    lt_fail_eye_i,
  output logic [2:0]              state_o,
  output logic                    ztm_o,
  output logic                    zt_trained_o,
  output logic                    lt_trained_o,
  output logic                    ffe_on_o,
  output logic                    data_o,
  output logic [2:0]              cal_sel_o,
  output logic [1:0]              cal_ph_o,
  output logic                    cmp_ck_o,
  output logic [LDAC_WIDTH-1:0]   ldac_o,
  output logic [9:0]              status_set_o
);

  typedef enum logic [2:0] {
    Reset    = 3'd0,
    Ztrim    = 3'd1,
    BiasWait = 3'd2,
    Ltrim    = 3'd3,
    FfeLoad  = 3'd4,
    Data     = 3'd5
  } state_e;

  typedef enum logic [2:0] {
    BiasSettle,
    LowWait,
    LowStrobe,
    LowDecide,
    HighWait,
    HighStrobe,
    HighDecide
  } bias_e;

  // status bits
  localparam int unsigned ZtEnd      = 0;
  localparam int unsigned ZtTimeout  = 1;
  localparam int unsigned BiasLow    = 2;
  localparam int unsigned BiasHigh   = 3;
  localparam int unsigned LtSkip     = 4;
  localparam int unsigned LtEnd      = 5;
  localparam int unsigned LtRlm      = 6;
  localparam int unsigned LtEye      = 7;
  localparam int unsigned LtTimeout  = 8;
  localparam int unsigned FfeTimeout = 9;

  // count the time-outs in steps of 256 cycles
  // A prescaler with a registered tick and a registered compare keep every carry chain and the compare out
  // of the state logic. A time-out ends a cycle after its count, at most. The timer wraps only in DATA,
  // which has no time-out.
  localparam int unsigned PrescaleWidth = 8;
  localparam int unsigned TickWidth = TIMER_WIDTH - PrescaleWidth;
  localparam logic [PrescaleWidth-1:0] PrescaleLast = '1;

  // round each time-out up to whole steps
  function automatic logic [TickWidth-1:0] steps(input int unsigned cycles);
    return TickWidth'((cycles + (1 << PrescaleWidth) - 1) >> PrescaleWidth);
  endfunction

  state_e                  state_q, state_d;
  bias_e                   bias_q, bias_d;
  logic [PrescaleWidth-1:0] prescale_q, prescale_d;
  logic                    tick_q, tick_d;
  logic [TickWidth-1:0]    timer_q, timer_d;
  logic [TickWidth/8-1:0][7:0] timer_next_q;
  logic [TickWidth/8-1:0]  timer_next_c_q;
  logic                    expired_q, expired_d;
  logic [SETTLE_WIDTH-1:0] wait_q, wait_d;
  logic                    above_low_q, above_low_d;
  logic                    ztm_q, ztm_d;
  logic                    zt_trained_q, zt_trained_d;
  logic                    lt_trained_q, lt_trained_d;
  logic                    ffe_on_q, ffe_on_d;
  logic                    zt_start_q, zt_start_d;
  logic                    zt_abort_q, zt_abort_d;
  logic                    lt_start_q, lt_start_d;
  logic                    lt_abort_q, lt_abort_d;
  logic [2:0]              sel_q, sel_d;
  logic [1:0]              ph_q, ph_d;
  logic                    ck_q, ck_d;
  logic [LDAC_WIDTH-1:0]   ldac_q, ldac_d;
  logic [9:0]              set_q, set_d;

  logic                    waited;
  logic                    timed_out;
  logic                    over;

  assign waited    = wait_q <= SETTLE_WIDTH'(1);
  assign timed_out = expired_q;

  always_comb begin
    unique case (state_q)
      Ztrim:    over = timer_q >= steps(TIMEOUT_ZTRIM);
      BiasWait: over = timer_q >= steps(TIMEOUT_BIAS);
      Ltrim:    over = timer_q >= steps(TIMEOUT_LTRIM);
      FfeLoad:  over = timer_q >= steps(TIMEOUT_FFE);
      default:  over = 1'b0;
    endcase
  end

  always_comb begin
    state_d      = state_q;
    bias_d       = bias_q;
    prescale_d   = prescale_q + 1'b1;
    tick_d       = prescale_q == PrescaleLast - 1'b1;
    timer_d      = tick_q ? timer_next_q : timer_q;
    expired_d    = over;
    wait_d       = (wait_q != '0) ? wait_q - 1'b1 : wait_q;
    above_low_d  = above_low_q;
    ztm_d        = ztm_q;
    zt_trained_d = zt_trained_q;
    lt_trained_d = lt_trained_q;
    ffe_on_d     = ffe_on_q;
    zt_start_d   = 1'b0;
    zt_abort_d   = 1'b0;
    lt_start_d   = 1'b0;
    lt_abort_d   = 1'b0;
    sel_d        = sel_q;
    ph_d         = ph_q;
    ck_d         = 1'b0;
    ldac_d       = ldac_q;
    set_d        = '0;

    unique case (state_q)
      Reset: begin
        ztm_d        = 1'b0;
        zt_trained_d = 1'b0;
        lt_trained_d = 1'b0;
        ffe_on_d     = 1'b0;
        if (zt_bypass_i) begin
          state_d = BiasWait;
        end else begin
          ztm_d        = 1'b1;
          zt_trained_d = 1'b1;
          zt_start_d   = 1'b1;
          state_d      = Ztrim;
        end
      end

      // run the binary search of zt
      Ztrim: begin
        if (zt_done_i) begin
          ztm_d = 1'b0;
          if (zt_end_code_i) begin
            zt_trained_d = 1'b0;
            set_d[ZtEnd] = 1'b1;
          end
          state_d = BiasWait;
        end else if (timed_out) begin
          ztm_d            = 1'b0;
          zt_trained_d     = 1'b0;
          zt_abort_d       = 1'b1;
          set_d[ZtTimeout] = 1'b1;
          state_d          = BiasWait;
        end
      end

      // check VDRV/2 inside the window, again and again until the time-out
      BiasWait: begin
        unique case (bias_q)
          BiasSettle: begin
            if (waited) begin
              wait_d = settle_ldac_i;
              bias_d = LowWait;
            end
          end
          LowWait: begin
            if (waited) begin
              ck_d   = 1'b1;
              bias_d = LowStrobe;
            end
          end
          LowStrobe: bias_d = LowDecide;
          LowDecide: begin
            above_low_d = cmp_i;
            ldac_d      = vdrv_high_i;
            wait_d      = settle_ldac_i;
            bias_d      = HighWait;
          end
          HighWait: begin
            if (waited) begin
              ck_d   = 1'b1;
              bias_d = HighStrobe;
            end
          end
          HighStrobe: bias_d = HighDecide;
          HighDecide: begin
            ldac_d = vdrv_low_i;
            wait_d = settle_ldac_i;
            bias_d = LowWait;
            if (above_low_q && !cmp_i) begin
              sel_d  = 3'd0;
              ph_d   = 2'd0;
              ldac_d = '0;
              if (lt_bypass_i) begin
                ffe_on_d = 1'b1;
                wait_d   = settle_ffe_i;
                state_d  = FfeLoad;
              end else begin
                lt_trained_d = 1'b1;
                lt_start_d   = 1'b1;
                state_d      = Ltrim;
              end
            end
          end
          default: bias_d = BiasSettle;
        endcase
        if (timed_out) begin
          sel_d    = 3'd0;
          ph_d     = 2'd0;
          ck_d     = 1'b0;
          ldac_d   = '0;
          lt_start_d   = 1'b0;
          lt_trained_d = 1'b0;
          set_d[BiasLow]  = !above_low_q;
          set_d[BiasHigh] = above_low_q;
          set_d[LtSkip]   = 1'b1;
          ffe_on_d = 1'b1;
          wait_d   = settle_ffe_i;
          state_d  = FfeLoad;
        end
      end

      // run LTRIM over every lt code
      Ltrim: begin
        if (lt_done_i) begin
          set_d[LtEnd] = lt_fail_end_i;
          set_d[LtRlm] = lt_fail_rlm_i;
          set_d[LtEye] = lt_fail_eye_i;
          if (lt_fail_end_i || lt_fail_rlm_i || lt_fail_eye_i) lt_trained_d = 1'b0;
          ffe_on_d = 1'b1;
          wait_d   = settle_ffe_i;
          state_d  = FfeLoad;
        end else if (timed_out) begin
          lt_trained_d     = 1'b0;
          lt_abort_d       = 1'b1;
          set_d[LtTimeout] = 1'b1;
          ffe_on_d = 1'b1;
          wait_d   = settle_ffe_i;
          state_d  = FfeLoad;
        end
      end

      // wait for the taps and the last level code
      FfeLoad: begin
        if (waited) begin
          state_d = Data;
        end else if (timed_out) begin
          set_d[FfeTimeout] = 1'b1;
          state_d = Data;
        end
      end

      Data: ;

      default: state_d = Reset;
    endcase

    // enter BIAS_WAIT with VDRV/2 selected against the low edge
    if (state_d == BiasWait && state_q != BiasWait) begin
      bias_d      = BiasSettle;
      above_low_d = 1'b0;
      sel_d       = 3'd5;
      ph_d        = 2'd3;
      ldac_d      = vdrv_low_i;
      wait_d      = settle_bias_i;
    end

    // restart the timer in every new state
    if (state_d != state_q) begin
      prescale_d = '0;
      tick_d     = 1'b0;
      timer_d    = '0;
      expired_d  = 1'b0;
    end

    // restart from the top, dropping whatever runs
    if (restart_i) begin
      zt_abort_d = state_q == Ztrim;
      lt_abort_d = state_q == Ltrim;
      zt_start_d = 1'b0;
      lt_start_d = 1'b0;
      sel_d      = 3'd0;
      ph_d       = 2'd0;
      ck_d       = 1'b0;
      ldac_d     = '0;
      set_d      = '0;
      ztm_d      = 1'b0;
      ffe_on_d   = 1'b0;
      prescale_d = '0;
      tick_d     = 1'b0;
      timer_d    = '0;
      expired_d  = 1'b0;
      state_d    = Reset;
    end
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      state_q     <= Reset;
      bias_q      <= BiasSettle;
      wait_q      <= '0;
      above_low_q <= 1'b0;
    end else begin
      state_q     <= state_d;
      bias_q      <= bias_d;
      wait_q      <= wait_d;
      above_low_q <= above_low_d;
    end
  end

  // form the timer's increment a byte a cycle, well before the next tick
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      timer_next_q   <= TickWidth'(1);
      timer_next_c_q <= '0;
    end else begin
      for (int k = 0; k < TickWidth / 8; k++) begin
        {timer_next_c_q[k], timer_next_q[k]} <= {1'b0, timer_q[8*k +: 8]}
                                                + 9'((k == 0) ? 1'b1 : timer_next_c_q[(k == 0) ? 0 : k - 1]);
      end
    end
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      prescale_q <= '0;
      tick_q     <= 1'b0;
      timer_q    <= '0;
      expired_q  <= 1'b0;
    end else begin
      prescale_q <= prescale_d;
      tick_q     <= tick_d;
      timer_q    <= timer_d;
      expired_q  <= expired_d;
    end
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      ztm_q        <= 1'b0;
      zt_trained_q <= 1'b0;
      lt_trained_q <= 1'b0;
      ffe_on_q     <= 1'b0;
      zt_start_q   <= 1'b0;
      zt_abort_q   <= 1'b0;
      lt_start_q   <= 1'b0;
      lt_abort_q   <= 1'b0;
      set_q        <= '0;
    end else begin
      ztm_q        <= ztm_d;
      zt_trained_q <= zt_trained_d;
      lt_trained_q <= lt_trained_d;
      ffe_on_q     <= ffe_on_d;
      zt_start_q   <= zt_start_d;
      zt_abort_q   <= zt_abort_d;
      lt_start_q   <= lt_start_d;
      lt_abort_q   <= lt_abort_d;
      set_q        <= set_d;
    end
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      sel_q  <= 3'd0;
      ph_q   <= 2'd0;
      ck_q   <= 1'b0;
      ldac_q <= '0;
    end else begin
      sel_q  <= sel_d;
      ph_q   <= ph_d;
      ck_q   <= ck_d;
      ldac_q <= ldac_d;
    end
  end

  assign state_o      = state_q;
  assign ztm_o        = ztm_q;
  assign zt_trained_o = zt_trained_q;
  assign lt_trained_o = lt_trained_q;
  assign ffe_on_o     = ffe_on_q;
  assign data_o       = state_q == Data;
  assign zt_start_o   = zt_start_q;
  assign zt_abort_o   = zt_abort_q;
  assign lt_start_o   = lt_start_q;
  assign lt_abort_o   = lt_abort_q;
  assign cal_sel_o    = sel_q;
  assign cal_ph_o     = ph_q;
  assign cmp_ck_o     = ck_q;
  assign ldac_o       = ldac_q;
  assign status_set_o = set_q;

endmodule
