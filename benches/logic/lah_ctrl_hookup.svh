// Outputs of lah_ctrl and the behavioural detector, placed in a logic bench after its inputs.

  logic       cmp;
  logic [3:0] dip, dim, dqp, dqm;
  logic [4:0] trim;
  logic       half, sa, sb, az, pin, cclk, done;

  lah_ctrl dut (.*);
  lah_decide_model model (.*);
