// ztrim: R_REF trim against REXT
module ztrim #(
  parameter int unsigned ZT_WIDTH = 5,
  parameter logic [ZT_WIDTH-1:0] ZT_NOMINAL = 5'd13,
  parameter int unsigned SETTLE_WIDTH = 16
) (
  input  logic                    clk_i,
  input  logic                    rst_i,
  input  logic                    start_i,
  input  logic                    abort_i,
  input  logic [SETTLE_WIDTH-1:0] settle_zt_i,
  input  logic [SETTLE_WIDTH-1:0] settle_sample_i,
  input  logic                    cmp_i,
  output logic [ZT_WIDTH-1:0]     code_o,
  output logic [2:0]              cal_sel_o,
  output logic [1:0]              cal_ph_o,
  output logic                    cmp_ck_o,
  output logic                    done_o,
  output logic                    end_code_o
);

  typedef enum logic [2:0] {
    Idle,
    SetCode,
    Sample,
    Hold,
    Compare,
    Strobe,
    Decide
  } state_e;

  localparam logic [ZT_WIDTH-1:0] CodeMax = '1;

  state_e                  state_q, state_d;
  logic [ZT_WIDTH-1:0]     code_q, code_d;
  logic [ZT_WIDTH-1:0]     bit_q, bit_d;
  logic [SETTLE_WIDTH-1:0] wait_q, wait_d;
  logic [2:0]              sel_q, sel_d;
  logic [1:0]              ph_q, ph_d;
  logic                    ck_q, ck_d;
  logic                    done_q, done_d;
  logic                    end_q, end_d;
  logic                    waited;
  logic [SETTLE_WIDTH-1:0] first_q;

  assign waited = wait_q <= SETTLE_WIDTH'(1);

  // choose the longer of the code and sample waits a cycle ahead, out of the state logic
  always_ff @(posedge clk_i) begin
    if (rst_i) first_q <= '0;
    else       first_q <= (settle_zt_i > settle_sample_i) ? settle_zt_i : settle_sample_i;
  end

  always_comb begin
    state_d = state_q;
    code_d  = code_q;
    bit_d   = bit_q;
    wait_d  = (wait_q != '0) ? wait_q - 1'b1 : wait_q;
    sel_d   = sel_q;
    ph_d    = ph_q;
    ck_d    = 1'b0;
    done_d  = 1'b0;
    end_d   = end_q;

    unique case (state_q)
      Idle: begin
        if (start_i) begin
          bit_d   = {1'b1, {(ZT_WIDTH-1){1'b0}}};
          code_d  = {1'b1, {(ZT_WIDTH-1){1'b0}}};
          sel_d   = 3'd1;
          ph_d    = 2'd0;
          wait_d  = first_q;
          state_d = SetCode;
        end
      end

      // wait for R_REF at the trial code with the trim current in it
      SetCode: begin
        if (waited) begin
          ph_d    = 2'd1;
          wait_d  = settle_sample_i;
          state_d = Sample;
        end
      end

      // track V(rref) on the sample capacitor, then hold it
      Sample: begin
        if (waited) begin
          ph_d    = 2'd2;
          state_d = Hold;
        end
      end

      // move the trim current to REXT a cycle after the hold
      // The sample switch opens on the phase decode, so a source change in the same cycle could reach the
      // held sample before the switch opens.
      Hold: begin
        sel_d   = 3'd2;
        wait_d  = settle_sample_i;
        state_d = Compare;
      end

      // wait for V(rext) at the comparator
      Compare: begin
        if (waited) begin
          ck_d    = 1'b1;
          state_d = Strobe;
        end
      end

      Strobe: state_d = Decide;

      // keep the bit while REXT is above R_REF
      Decide: begin
        if (!cmp_i) code_d = code_q & ~bit_q;
        if (bit_q == ZT_WIDTH'(1)) begin
          sel_d   = 3'd0;
          ph_d    = 2'd0;
          done_d  = 1'b1;
          end_d   = (code_d == '0) || (code_d == CodeMax);
          state_d = Idle;
        end else begin
          bit_d   = bit_q >> 1;
          code_d  = code_d | (bit_q >> 1);
          sel_d   = 3'd1;
          ph_d    = 2'd0;
          wait_d  = first_q;
          state_d = SetCode;
        end
      end

      default: state_d = Idle;
    endcase

    if (abort_i) begin
      sel_d   = 3'd0;
      ph_d    = 2'd0;
      ck_d    = 1'b0;
      done_d  = 1'b0;
      state_d = Idle;
    end
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      state_q <= Idle;
      bit_q   <= '0;
      wait_q  <= '0;
      done_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      bit_q   <= bit_d;
      wait_q  <= wait_d;
      done_q  <= done_d;
    end
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      code_q <= ZT_NOMINAL;
      end_q  <= 1'b0;
    end else begin
      code_q <= code_d;
      end_q  <= end_d;
    end
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      sel_q <= 3'd0;
      ph_q  <= 2'd0;
      ck_q  <= 1'b0;
    end else begin
      sel_q <= sel_d;
      ph_q  <= ph_d;
      ck_q  <= ck_d;
    end
  end

  assign code_o     = code_q;
  assign cal_sel_o  = sel_q;
  assign cal_ph_o   = ph_q;
  assign cmp_ck_o   = ck_q;
  assign done_o     = done_q;
  assign end_code_o = end_q;

endmodule
