// lah_ctrl for ngspice d_cosim with the 16-QAM mode off and its table port idle.
`timescale 1ns / 1ps

// The first node of each d_cosim vector is the vector's most significant bit.
module lah_ctrl_cosim (
    input  wire [13:0] digital_in,   // clk rst_n wake cmp tx_i[4:0] tx_q[4:0]
    output wire [27:0] digital_out   // done trim[4:0] half sa sb az pin cclk dip dim dqp dqm
);

  lah_ctrl_qam_cosim ctrl (
      .digital_in ({digital_in, 12'd0}),
      .digital_out(digital_out)
  );

endmodule
