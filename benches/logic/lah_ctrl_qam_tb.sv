// Self-checking testbench of the 16-QAM table of lah_ctrl, before any wake and after a calibration.
`timescale 1ns / 1ps

module lah_ctrl_qam_tb;

  import lah_logic_pkg::*;

  localparam int WAKE_TO_DONE = 4 + 5 * 8 + 2;
  localparam int TIMEOUT      = 100;
  localparam int MODE_SYMBOLS = 256;

  `include "lah_ctrl_driven.svh"

  // REFERENCE TABLE

  logic [4:0] reference_i [16];
  logic [4:0] reference_q [16];
  bit         done_expected = 1'b0;

  function automatic logic [4:0] uncorrected(input bit sign, input bit outer);
    return {sign, outer ? 4'd15 : 4'd5};
  endfunction

  task automatic reference_reset;
    for (int entry = 0; entry < 16; entry++) begin
      reference_i[entry] = uncorrected(entry[3], entry[2]);
      reference_q[entry] = uncorrected(entry[1], entry[0]);
    end
  endtask

  // Word number 0 to 29 as sign and a magnitude of 1 to 15. Magnitude 0 is
  // left out because +0 and -0 give the same DAC codes.
  function automatic logic [4:0] word(input int number);
    number = number % 30;
    return {number >= 15, 4'(number % 15 + 1)};
  endfunction

  // plus DAC, minus DAC
  function automatic logic [7:0] codes(input logic [4:0] value);
    return value[4] ? {4'd0, value[3:0]} : {value[3:0], 4'd0};
  endfunction

  function automatic logic [3:0] symbol_of(input logic [4:0] symbol_i, input logic [4:0] symbol_q);
    return {symbol_i[4], symbol_i[3], symbol_q[4], symbol_q[3]};
  endfunction

  // dip, dim, dqp, dqm
  function automatic logic [15:0] expected(input logic [4:0] symbol_i, input logic [4:0] symbol_q,
                                           input bit mode);
    logic [3:0] entry;
    entry = symbol_of(symbol_i, symbol_q);
    if (mode) return {codes(reference_i[entry]), codes(reference_q[entry])};
    return {codes(symbol_i), codes(symbol_q)};
  endfunction

  function automatic logic [15:0] dac;
    return {dip, dim, dqp, dqm};
  endfunction

  // CLOCK STEP
  // Inputs change 1 ns after each rising edge. A write driven for an edge
  // enters the reference table after it, and the port is then left with a
  // random address and word and table_write low, which must write nothing.

  task automatic step;
    @(posedge clk) #1;
    if (table_write === 1'b1) begin
      if (table_address[0]) reference_q[table_address[4:1]] = table_data;
      else                  reference_i[table_address[4:1]] = table_data;
    end
    table_write   = 1'b0;
    table_address = $urandom;
    table_data    = $urandom;
  endtask

  task automatic drive_write(input int entry, input bit q_half, input logic [4:0] value);
    table_write   = 1'b1;
    table_address = {4'(entry), q_half};
    table_data    = value;
  endtask

  task automatic check_dac(input string label, input logic [15:0] wanted);
    check(dac() === wanted && done === done_expected,
          $sformatf("%s: dip %0d dim %0d dqp %0d dqm %0d done %b, expected %0d %0d %0d %0d done %b",
                    label, dip, dim, dqp, dqm, done, wanted[15:12], wanted[11:8], wanted[7:4],
                    wanted[3:0], done_expected));
  endtask

  // ALL SYMBOL PAIRS
  // Every (tx_i, tx_q) pair, so in 16-QAM mode every entry is read through
  // all 64 settings of the bits that the index ignores.

  task automatic pairs(input string label, input bit mode);
    for (int pair = 0; pair < 1024; pair++) begin
      {tx_i, tx_q} = pair[9:0];
      qam = mode;
      step();
      check_dac($sformatf("%s, qam %b tx_i %b tx_q %b", label, mode, tx_i, tx_q),
                expected(tx_i, tx_q, mode));
    end
  endtask

  // Any tx word pair that names the entry
  task automatic drive_entry(input int entry);
    logic [2:0] low_i, low_q;
    low_i = $urandom;
    low_q = $urandom;
    tx_i  = {entry[3], entry[2], low_i};
    tx_q  = {entry[1], entry[0], low_q};
    qam   = 1'b1;
  endtask

  // TABLE WRITES
  // A whole table on 32 consecutive edges, I half before Q half of each entry

  task automatic write_table(input int scale_i, input int offset_i, input int scale_q,
                             input int offset_q);
    for (int entry = 0; entry < 16; entry++)
      for (int q_half = 0; q_half < 2; q_half++) begin
        drive_write(entry, q_half, q_half ? word(scale_q * entry + offset_q)
                                          : word(scale_i * entry + offset_i));
        step();
      end
  endtask

  // A word of the half that no entry holds, so that a write that strays to
  // another entry shows there
  function automatic logic [4:0] unused_word(input bit q_half, input int start);
    logic [4:0] candidate;
    bit         taken;
    for (int number = start; number < start + 30; number++) begin
      candidate = word(number);
      taken     = 1'b0;
      for (int entry = 0; entry < 16; entry++)
        if ((q_half ? reference_q[entry] : reference_i[entry]) === candidate) taken = 1'b1;
      if (!taken) return candidate;
    end
    return 5'bx;
  endfunction

  // ONE ENTRY AT A TIME
  // Each half of each entry is written while its own symbol is sent. The
  // DAC codes of the write edge still come from the old word and those of
  // the next edge from the new one. Every entry is then read back.

  task automatic single_writes(input string label);
    logic [15:0] previous;
    logic [4:0]  value;
    string       name;
    for (int entry = 0; entry < 16; entry++)
      for (int q_half = 0; q_half < 2; q_half++) begin
        name = $sformatf("%s, entry %0d %s half", label, entry, q_half ? "Q" : "I");
        drive_entry(entry);
        step();
        previous = expected(tx_i, tx_q, 1'b1);
        value  = unused_word(q_half, 7 * entry + 3 * q_half);
        drive_write(entry, q_half, value);
        step();
        check_dac({name, " written, on the write edge"}, previous);
        step();
        check_dac({name, " written, on the next edge"}, expected(tx_i, tx_q, 1'b1));
        for (int other = 0; other < 16; other++) begin
          drive_entry(other);
          step();
          check_dac($sformatf("%s written, entry %0d", name, other), expected(tx_i, tx_q, 1'b1));
        end
      end
  endtask

  // MODE CHANGES
  // A new symbol every edge, qam toggled at random boundaries, and on every
  // fourth boundary the same tx words so that only the mode changes. The
  // codes of the previous symbol must stay until the next edge.

  task automatic mode_changes(input string label);
    logic [15:0] held, wanted;
    bit          mode;
    mode = 1'b0;
    qam  = mode;
    step();
    held = expected(tx_i, tx_q, mode);
    for (int index = 0; index < MODE_SYMBOLS; index++) begin
      if (index % 4 == 3) mode = ~mode;
      else begin
        tx_i = $urandom;
        tx_q = $urandom;
        if ($urandom % 2) mode = ~mode;
      end
      qam    = mode;
      wanted = expected(tx_i, tx_q, mode);
      #4 check_dac($sformatf("%s, symbol %0d, previous symbol held", label, index), held);
      step();
      check_dac($sformatf("%s, symbol %0d, qam %b tx_i %b tx_q %b", label, index, mode, tx_i, tx_q),
                wanted);
      held = wanted;
    end
  endtask

  // CALIBRATION
  // wake high for one cycle, random symbols and mode on every cycle. With
  // writing set, a new table is written on the first 32 edges, and the codes
  // must stay those of the calibration (I-only, Q-only or all 0) until done.

  task automatic calibrate(input string label, input bit writing, output logic [4:0] found);
    int    edges, foreign, writes;
    bit    dac_owned;
    logic [4:0] value;

    edges   = 0;
    foreign = 0;
    writes  = 0;
    model.clear();
    wake = 1'b1;
    do begin
      if (writing && writes < 32) begin
        value = writes[0] ? word(17 * writes[4:1] + 1) : word(11 * writes[4:1] + 3);
        drive_write(writes[4:1], writes[0], value);
        writes++;
      end
      step();
      wake = 1'b0;
      tx_i = $urandom;
      tx_q = $urandom;
      qam  = $urandom;
      edges++;
      dac_owned = dac() === {4'd12, 12'd0} || dac() === {8'd0, 4'd12, 4'd0} || dac() === 16'd0;
      if (done !== 1'b1 && !dac_owned) foreign++;
    end while (done !== 1'b1 && edges < TIMEOUT);
    found = trim;
    done_expected = 1'b1;

    check(done === 1'b1 && edges == WAKE_TO_DONE && writes == (writing ? 32 : 0),
          $sformatf("%s: done %b after %0d edges and %0d writes, expected %0d edges", label, done,
                    edges, writes, WAKE_TO_DONE));
    check(model.errors == 0 && foreign == 0,
          $sformatf("%s: %0d detector errors (first %s), %0d cycles with codes not from the calibration",
                    label, model.errors, model.first_error, foreign));
  endtask

  // RESET
  // rst_n falls 12 ns after an edge for length ns, so a 4 ns pulse spans no
  // edge. Writes on the two edges that release the synchronizer are lost, and
  // the write on the third edge is kept.

  task automatic reset_pulse(input real length);
    @(posedge clk) #12;
    rst_n = 1'b0;
    #(length) rst_n = 1'b1;
    reference_reset();
    done_expected = 1'b0;

    drive_write(0, 1'b0, word(2));
    @(posedge clk) #1;
    drive_write(5, 1'b1, word(23));
    @(posedge clk) #1;
    drive_write(10, 1'b0, word(9));
    step();
  endtask

  // TABLE CHECKS
  // The same checks before any wake and after a calibration

  task automatic table_checks(input string label);
    pairs({label, ", uncorrected table"}, 1'b1);
    write_table(7, 0, 13, 2);
    pairs({label, ", written table"}, 1'b1);
    single_writes(label);
    pairs({label, ", class-B mapper with a written table"}, 1'b0);
    mode_changes(label);
  endtask

  // SEQUENCE

  initial begin
    logic [4:0] undisturbed, found;

    reference_reset();
    #35 rst_n = 1'b1;
    repeat (4) step();

    table_checks("before any wake");
    reset_pulse(50.0);
    pairs("50 ns reset before any wake", 1'b1);

    model.level_i = 1.0;
    model.level_q = 10.0 ** (-0.693 / 20.0);
    model.band    = 0.003;
    calibrate("calibration", 1'b0, undisturbed);
    table_checks("after a calibration");

    calibrate("calibration with table writes", 1'b1, found);
    check(found === undisturbed,
          $sformatf("calibration with table writes: trim %b, undisturbed %b", found, undisturbed));
    pairs("table written during a calibration", 1'b1);

    reset_pulse(4.0);
    pairs("4 ns reset after a calibration", 1'b1);

    $display("qam bench: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL watchdog: the 16-QAM bench did not finish within 5 ms");
    $finish;
  end

endmodule
