// Self-checking testbench of lah_ctrl around the behavioural detector.
`timescale 1ns / 1ps

module lah_ctrl_tb;

  import lah_logic_pkg::*;

  localparam int  RATIOS        = 96;
  localparam real SPAN_DB       = 2.4;    // sweep ends, past the trim range of -1.98 to +1.90 dB
  localparam real BAND          = 0.003;  // about a fifth of a trim step
  localparam int  WAKE_TO_DONE  = 4 + 5 * 8 + 2;  // wait, five bits, last decision 2, done edge
  localparam real DONE_LIMIT_NS = 1000.0;
  localparam int  TIMEOUT       = 100;

  `include "lah_ctrl_driven.svh"

  realtime done_time = 0.0;
  always @(posedge done) done_time = $realtime;

  // REFERENCE SEARCH
  // Written from the calibration rule: trials MSB first from 00000, a trial
  // bit kept only when decision 1 (A = I, B = Q) and decision 2 (A = Q,
  // B = I) both find Q below I.

  function automatic logic [4:0] reference_trim(input real level_i, input real level_q, input real band);
    logic [4:0] found;
    logic [4:0] trial;
    real        level;
    bit         first, second;
    found = '0;
    for (int position = 4; position >= 0; position--) begin
      trial  = found | (5'd1 << position);
      level  = level_q * gain(trial, 1'b0);
      first  = level_i - level + band > 0.0;
      second = level - level_i + band > 0.0;
      if (first && !second) found = trial;
    end
    return found;
  endfunction

  // SEARCH
  // wake is driven 1 ns after an edge, as from a synchronous source, and is
  // high for one cycle. A restart raises it again restart_edge edges later.
  // Symbols change every cycle to show that the calibration owns the DACs.

  task automatic search(input string label, input int restart_edge, output logic [4:0] found);
    int      edges;
    int      flag_errors;
    realtime started;
    bit      finished;

    edges       = 0;
    flag_errors = 0;
    finished    = 1'b0;
    @(posedge clk) #1;
    model.clear();
    wake    = 1'b1;
    started = $realtime;

    while (!finished && edges < TIMEOUT) begin
      @(posedge clk) #1;
      edges++;
      wake = 1'b0;
      tx_i = $urandom;
      tx_q = $urandom;
      if (done === 1'b1) finished = 1'b1;
      else if (half !== 1'b0) flag_errors++;
      if (edges == restart_edge && !finished) begin
        wake         = 1'b1;
        started      = $realtime;
        edges        = 0;
        restart_edge = 0;
      end
    end
    found = trim;

    // after done
    repeat (4) begin
      @(posedge clk) #1;
      if (half !== 1'b1 || done !== 1'b1 || trim !== found) flag_errors++;
    end

    check(finished && edges == WAKE_TO_DONE && done_time - started <= DONE_LIMIT_NS,
          $sformatf("%s: done after %0d edges and %.1f ns, expected %0d edges within %.0f ns",
                    label, finished ? edges : 0, finished ? done_time - started : 0.0,
                    WAKE_TO_DONE, DONE_LIMIT_NS));
    check(flag_errors == 0, $sformatf("%s: half, done or trim wrong in %0d cycles", label, flag_errors));
    check(model.errors == 0, $sformatf("%s: %0d detector errors, first %s", label, model.errors,
                                       model.first_error));
  endtask

  // Sets the true levels from the I/Q ratio in dB and the band.
  task automatic set_levels(input real ratio_db, input real band);
    model.level_i = 1.0;
    model.level_q = 10.0 ** (-ratio_db / 20.0);
    model.band    = band;
  endtask

  // SWEEP

  task automatic sweep;
    real        ratio_db;
    real        bands[3];
    logic [4:0] found, expected;
    string      label;
    bands = '{0.0, BAND, -BAND};
    for (int index = 0; index < RATIOS; index++) begin
      ratio_db = -SPAN_DB + 2.0 * SPAN_DB * (index + 0.37) / RATIOS;
      foreach (bands[which]) begin
        set_levels(ratio_db, bands[which]);
        label = $sformatf("ratio %+.3f dB band %+.4f", ratio_db, bands[which]);
        search(label, 0, found);
        expected = reference_trim(model.level_i, model.level_q, model.band);
        check(found === expected, $sformatf("%s: trim %b, reference %b", label, found, expected));
      end
    end
  endtask

  // DISAGREEMENT
  // The true ratio puts Q 0.05 of a step below I at the trial of one bit, so
  // that a band of either sign larger than I - Q makes the two decisions
  // agree on A or agree on B there. Every other trial is at least 0.95 of a
  // step away, outside the band. Either way the bit must clear.

  task automatic disagreement;
    localparam logic [4:0] PATTERN = 5'b10110;
    logic [4:0] trial, found, expected, plain;
    real        band;
    string      label;
    for (int position = 4; position >= 0; position--) begin
      trial = (PATTERN & ~((5'd2 << position) - 5'd1)) | (5'd1 << position);
      for (int sign = 1; sign >= -1; sign -= 2) begin
        band          = sign * 0.002;
        model.level_i = 1.0;
        model.level_q = 69.1 / (55.0 + trial + 0.05);
        model.band    = band;
        label    = $sformatf("disagreement at bit %0d, trial %b, band %+.4f", position, trial, band);
        search(label, 0, found);
        expected = reference_trim(model.level_i, model.level_q, band);
        plain    = reference_trim(model.level_i, model.level_q, 0.0);
        check(found === expected && found[position] === 1'b0 && plain[position] === 1'b1,
              $sformatf("%s: trim %b, reference %b, %b without the band", label, found,
                        expected, plain));
      end
    end
  endtask

  // RESTART
  // A second wake at several points of a search, the last one on the edge
  // that would raise done, against the same search undisturbed.

  task automatic restart;
    int         edges[5];
    real        ratios_db[5];
    logic [4:0] undisturbed, found;
    string      label;
    edges     = '{2, 5, 13, 30, 45};
    ratios_db = '{-1.234, -0.411, 0.077, 0.693, 1.419};
    foreach (edges[index]) begin
      set_levels(ratios_db[index], BAND);
      label = $sformatf("ratio %+.3f dB undisturbed", ratios_db[index]);
      search(label, 0, undisturbed);
      label = $sformatf("ratio %+.3f dB restarted after %0d edges", ratios_db[index], edges[index]);
      search(label, edges[index], found);
      check(found === undisturbed, $sformatf("%s: trim %b, undisturbed %b", label, found,
                                             undisturbed));
    end
  endtask

  // CLASS-B MAPPER
  // Every symbol pair after done. Bit 4 is the sign, so a negative
  // magnitude goes to the minus DAC and the plus DAC is off.

  task automatic mapper;
    logic [4:0] symbol_i, symbol_q;
    logic [7:0] expected_i, expected_q;
    for (int pair = 0; pair < 1024; pair++) begin
      {symbol_i, symbol_q} = pair[9:0];
      tx_i = symbol_i;
      tx_q = symbol_q;
      @(posedge clk) #1;
      expected_i = symbol_i[4] ? {4'd0, symbol_i[3:0]} : {symbol_i[3:0], 4'd0};
      expected_q = symbol_q[4] ? {4'd0, symbol_q[3:0]} : {symbol_q[3:0], 4'd0};
      check({dip, dim} === expected_i && {dqp, dqm} === expected_q && done === 1'b1,
            $sformatf("mapper tx_i %b tx_q %b: dip %0d dim %0d dqp %0d dqm %0d", symbol_i, symbol_q,
                      dip, dim, dqp, dqm));
    end
  endtask

  // SEQUENCE

  initial begin
    #35 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    sweep();
    disagreement();
    restart();
    mapper();
    $display("logic bench: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  // A bench that hangs prints no summary, which fails the run.
  initial begin
    #5ms;
    $display("FAIL watchdog: the bench did not finish within 5 ms");
    $finish;
  end

endmodule
