// Reset test of lah_ctrl with the clock stopped and in the middle of a calibration.
`timescale 1ns / 1ps

module lah_ctrl_reset_tb;

  import lah_logic_pkg::*;

  localparam int TIMEOUT = 100;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       wake  = 1'bx;
  logic [4:0] tx_i  = 'x;
  logic [4:0] tx_q  = 'x;
  logic       qam           = 1'bx;
  logic       table_write   = 1'bx;
  logic [4:0] table_address = 'x;
  logic [4:0] table_data    = 'x;

  `include "lah_ctrl_hookup.svh"

  bit running = 1'b0;
  always #10 if (running) clk = ~clk;

  int unknown = 0;   // unknown output bits over every sample

  // Counts the unknown output bits and checks the DAC codes while rst_n is low.
  task automatic sample(input string where);
    logic [27:0] outputs;
    int          count;
    outputs = {dip, dim, dqp, dqm, trim, half, sa, sb, az, pin, cclk, done};
    count   = 0;
    for (int position = 0; position < 28; position++)
      if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1) count++;
    if (count > 0) $display("UNKNOWN %s at %.3f ns: outputs %b", where, $realtime, outputs);
    unknown += count;
    check({dip, dim, dqp, dqm} === 16'd0,
          $sformatf("%s at %.3f ns: DAC codes %b while rst_n is low", where, $realtime,
                    {dip, dim, dqp, dqm}));
  endtask

  // Samples the outputs every nanosecond for length ns, half a nanosecond
  // off the clock edges.
  task automatic watch(input string label, input real length);
    for (real elapsed = 0.5; elapsed < length; elapsed += 1.0) begin
      #0.5 sample(label);
      #0.5;
    end
  endtask

  // Runs one calibration from a wake 1 ns after an edge. edges is 0 when
  // done never rose.
  task automatic calibrate(output logic [4:0] found, output int edges);
    @(posedge clk) #1;
    wake  = 1'b1;
    edges = 0;
    do begin
      @(posedge clk) #1;
      wake = 1'b0;
      edges++;
    end while (done !== 1'b1 && edges < TIMEOUT);
    if (done !== 1'b1) edges = 0;
    found = trim;
  endtask

  // MID-CALIBRATION RESET
  // rst_n falls 12 ns after an edge, between the clock edges, and is held
  // for length ns. A 4 ns reset spans no clock edge at all.

  task automatic reset_during(input real ratio_db, input int edge_count, input real length);
    logic [4:0] undisturbed, found;
    int         edges, active;
    string      label;

    model.level_i = 1.0;
    model.level_q = 10.0 ** (-ratio_db / 20.0);
    model.band    = 0.0;
    label = $sformatf("ratio %+.3f dB, %.0f ns reset after %0d edges", ratio_db, length,
                      edge_count);
    calibrate(undisturbed, edges);

    @(posedge clk) #1;
    wake = 1'b1;
    @(posedge clk) #1;
    wake = 1'b0;
    repeat (edge_count - 1) @(posedge clk);
    #12 rst_n = 1'b0;
    watch(label, length);
    rst_n = 1'b1;

    // the calibration must not go on without a new wake
    active = 0;
    repeat (60) begin
      @(posedge clk) #1;
      if (done !== 1'b0 || sa !== 1'b0 || sb !== 1'b0 || pin !== 1'b0 || cclk !== 1'b0) active++;
    end
    check(active == 0, $sformatf("%s: calibration went on in %0d cycles after the reset", label,
                                 active));

    calibrate(found, edges);
    check(edges > 0 && found === undisturbed,
          $sformatf("%s: trim %b after a new wake, undisturbed %b", label, found, undisturbed));
  endtask

  // SEQUENCE

  initial begin
    // clock stopped, rst_n low from time zero, wake and the symbols unknown
    watch("clock stopped", 400.0);

    // clock running, reset released between edges, the mode and the table
    // port unknown until the release
    wake    = 1'b0;
    tx_i    = '0;
    tx_q    = '0;
    running = 1'b1;
    watch("clock running", 47.0);
    qam           = 1'b0;
    table_write   = 1'b0;
    table_address = '0;
    table_data    = '0;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    reset_during(-0.917, 3, 50.0);
    reset_during(0.311, 17, 50.0);
    reset_during(1.093, 30, 50.0);
    reset_during(-1.382, 45, 50.0);
    reset_during(0.561, 3, 4.0);
    reset_during(-0.244, 17, 4.0);
    reset_during(1.472, 30, 4.0);
    reset_during(-0.608, 45, 4.0);

    $display("reset test: %0d checks, %0d failures, %0d unknown output bits", checks, failures,
             unknown);
    $finish;
  end

  initial begin
    #1ms;
    $display("FAIL watchdog: the reset test did not finish within 1 ms");
    $finish;
  end

endmodule
