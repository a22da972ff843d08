// One input vector and one output vector around lah_ctrl for ngspice d_cosim.
`timescale 1ns / 1ps

// The first node of each d_cosim vector is the vector's most significant bit.
// Each vector must stay within 32 bits, the width the Icarus shim handles.
module lah_ctrl_cosim (
    input  wire [13:0] digital_in,   // clk rst_n wake cmp tx_i[4:0] tx_q[4:0]
    output wire [27:0] digital_out   // done trim[4:0] half sa sb az pin cclk dip dim dqp dqm
);

  wire        clk   = digital_in[13];
  wire        rst_n = digital_in[12];
  wire        wake  = digital_in[11];
  wire        cmp   = digital_in[10];
  wire  [4:0] tx_i  = digital_in[9:5];
  wire  [4:0] tx_q  = digital_in[4:0];

  wire  [3:0] dip, dim, dqp, dqm;
  wire  [4:0] trim;
  wire        half, sa, sb, az, pin, cclk, done;

  lah_ctrl ctrl (
      .clk          (clk),
      .rst_n        (rst_n),
      .wake         (wake),
      .tx_i         (tx_i),
      .tx_q         (tx_q),
      .qam          (1'b0),
      .table_write  (1'b0),
      .table_address(5'd0),
      .table_data   (5'd0),
      .cmp          (cmp),
      .dip          (dip),
      .dim          (dim),
      .dqp          (dqp),
      .dqm          (dqm),
      .trim         (trim),
      .half         (half),
      .sa           (sa),
      .sb           (sb),
      .az           (az),
      .pin          (pin),
      .cclk         (cclk),
      .done         (done)
  );

  assign digital_out = {done, trim, half, sa, sb, az, pin, cclk, dip, dim, dqp, dqm};

endmodule
