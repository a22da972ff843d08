// Inputs of lah_ctrl at rest, its outputs and the behavioural detector, and the 50 MHz clock.

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       wake  = 1'b0;
  logic [4:0] tx_i  = '0;
  logic [4:0] tx_q  = '0;
  logic       qam           = 1'b0;
  logic       table_write   = 1'b0;
  logic [4:0] table_address = '0;
  logic [4:0] table_data    = '0;

  `include "lah_ctrl_hookup.svh"

  always #10 clk = ~clk;
