// Wake calibration of the Q trim, class-B symbol mapping and 16-QAM table of the Lahstack transmitter.
`timescale 1ns / 1ps

module lah_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic [4:0] tx_i,
    input  logic [4:0] tx_q,
    input  logic       qam,
    input  logic       table_write,
    input  logic [4:0] table_address,
    input  logic [4:0] table_data,
    input  logic       cmp,
    output logic [3:0] dip,
    output logic [3:0] dim,
    output logic [3:0] dqp,
    output logic [3:0] dqm,
    output logic [4:0] trim,
    output logic       half,
    output logic       sa,
    output logic       sb,
    output logic       az,
    output logic       pin,
    output logic       cclk,
    output logic       done
);

  localparam logic [3:0] CAL_CODE   = 4'd12;
  localparam logic [4:0] TRIM_START = 5'b10000;
  localparam logic [5:0] BIT_START  = 6'd4;   // first step after the settling wait
  localparam logic [5:0] LAST_STEP  = 6'd44;  // compare cycle for the last bit's decision 2

  // RESET SYNCHRONIZER

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // WAKE EDGE

  logic wake_last;
  logic start;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) wake_last <= 1'b0;
    else          wake_last <= wake;

  assign start = wake & ~wake_last;

  // STEP COUNTER

  logic       active, active_next;
  logic [5:0] step, step_next;

  always_comb begin
    active_next = active;
    step_next   = step;
    if (start) begin
      active_next = 1'b1;
      step_next   = '0;
    end else if (active) begin
      if (step == LAST_STEP) active_next = 1'b0;
      else                   step_next   = step + 6'd1;
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      active <= 1'b0;
      step   <= '0;
    end else begin
      active <= active_next;
      step   <= step_next;
    end

  // STEP DECODE

  logic [5:0] offset;
  logic [2:0] cycle, cycle_next;
  logic [2:0] bit_index;
  logic       searching, searching_next;

  assign offset         = step - BIT_START;
  assign cycle          = offset[2:0];
  assign cycle_next     = step_next[2:0] - BIT_START[2:0];
  assign bit_index      = offset[5:3];
  assign searching      = active && step >= BIT_START;
  assign searching_next = active_next && step_next >= BIT_START;

  // SAR REGISTER
  // A bit is kept only when decision 1 (A = I) and decision 2 (A = Q) both
  // say that Q is below I. Bit index 5 is the compare cycle after the last
  // bit, so it sets no trial bit.

  logic [5:0] bit_flag;
  logic [4:0] trial_mask, previous_mask;
  logic       decision_1;
  logic       keep;
  logic [4:0] trim_q;
  logic       half_q, done_q;

  assign bit_flag      = 6'b100000 >> bit_index;
  assign trial_mask    = bit_flag[5:1];
  assign previous_mask = bit_flag[4:0];
  assign keep          = decision_1 & ~cmp;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trim_q     <= TRIM_START;
      half_q     <= 1'b0;
      done_q     <= 1'b0;
      decision_1 <= 1'b0;
    end else if (start) begin
      trim_q <= TRIM_START;
      half_q <= 1'b0;
      done_q <= 1'b0;
    end else if (searching) begin
      if (cycle == 3'd4) decision_1 <= cmp;
      if (cycle == 3'd0)
        trim_q <= (trim_q & ~previous_mask) | (keep ? previous_mask : 5'b0) | trial_mask;
      if (step == LAST_STEP) begin
        half_q <= 1'b1;
        done_q <= 1'b1;
      end
    end

  // DETECTOR CONTROLS

  logic sa_q, sb_q, az_q, pin_q, cclk_q;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sa_q  <= 1'b0;
      sb_q  <= 1'b0;
      az_q  <= 1'b0;
      pin_q <= 1'b0;
    end else begin
      sa_q  <= searching_next && (cycle_next == 3'd1 || cycle_next == 3'd7);
      sb_q  <= searching_next && (cycle_next == 3'd3 || cycle_next == 3'd5);
      pin_q <= searching_next && (cycle_next == 3'd0 || cycle_next == 3'd4);
      az_q  <= searching_next && !(cycle_next == 3'd0 || cycle_next == 3'd4);
    end

  // The StrongARM clock rises half a cycle after pin, so the preamp has
  // settled, and the SR latch holds cmp for the next rising edge.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) cclk_q <= 1'b0;
    else          cclk_q <= pin_q;

  // 16-QAM TABLE
  // Entry {I sign, I level, Q sign, Q level} holds the two codes sent for that
  // symbol, each as sign and magnitude. Reset loads levels 1 and 3 as codes 5
  // and 15, the uncorrected constellation.

  localparam logic [3:0] INNER_CODE = 4'd5;
  localparam logic [3:0] OUTER_CODE = 4'd15;

  logic [4:0] table_i [16];
  logic [4:0] table_q [16];
  logic [3:0] symbol;
  logic [4:0] mapped_i, mapped_q;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      for (int entry = 0; entry < 16; entry++) begin
        table_i[entry] <= {entry[3], entry[2] ? OUTER_CODE : INNER_CODE};
        table_q[entry] <= {entry[1], entry[0] ? OUTER_CODE : INNER_CODE};
      end
    end else if (table_write) begin
      if (table_address[0]) table_q[table_address[4:1]] <= table_data;
      else                  table_i[table_address[4:1]] <= table_data;
    end

  assign symbol   = {tx_i[4], tx_i[3], tx_q[4], tx_q[3]};
  assign mapped_i = qam ? table_i[symbol] : tx_i;
  assign mapped_q = qam ? table_q[symbol] : tx_q;

  // DAC CODES

  logic [3:0] dip_q, dim_q, dqp_q, dqm_q;
  logic       i_phase_next;

  assign i_phase_next = ~cycle_next[1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dip_q <= '0;
      dim_q <= '0;
      dqp_q <= '0;
      dqm_q <= '0;
    end else if (searching_next) begin
      dip_q <= i_phase_next ? CAL_CODE : 4'd0;
      dim_q <= '0;
      dqp_q <= i_phase_next ? 4'd0 : CAL_CODE;
      dqm_q <= '0;
    end else if (active_next) begin
      dip_q <= '0;
      dim_q <= '0;
      dqp_q <= '0;
      dqm_q <= '0;
    end else begin
      dip_q <= mapped_i[4] ? 4'd0 : mapped_i[3:0];
      dim_q <= mapped_i[4] ? mapped_i[3:0] : 4'd0;
      dqp_q <= mapped_q[4] ? 4'd0 : mapped_q[3:0];
      dqm_q <= mapped_q[4] ? mapped_q[3:0] : 4'd0;
    end

  // OUTPUTS
  // Each output is also forced by rst_n itself. A simulator can miss the
  // reset edge at time zero, and the outputs must still be known while
  // rst_n is low with the clock stopped.

  assign dip  = rst_n ? dip_q  : 4'd0;
  assign dim  = rst_n ? dim_q  : 4'd0;
  assign dqp  = rst_n ? dqp_q  : 4'd0;
  assign dqm  = rst_n ? dqm_q  : 4'd0;
  assign trim = rst_n ? trim_q : TRIM_START;
  assign half = rst_n & half_q;
  assign done = rst_n & done_q;
  assign sa   = rst_n & sa_q;
  assign sb   = rst_n & sb_q;
  assign az   = rst_n & az_q;
  assign pin  = rst_n & pin_q;
  assign cclk = rst_n & cclk_q;

endmodule
