# Logic

`rtl/lah_ctrl.sv` runs the wake calibration and maps the symbols. It has one clock (clk, 50 MHz),
and rst_n is asserted asynchronously and released on clk through two flops. While rst_n is low
every output is forced to a known level and every DAC code to 0.

| Port | Direction | Description |
|---|---|---|
| clk, rst_n, wake | input | clock, reset, and the start of a calibration on its rising edge |
| tx_i[4:0], tx_q[4:0] | input | symbol as sign (bit 4 set for negative) and magnitude |
| qam | input | 16-QAM mode, symbols mapped through the table while high |
| table_write, table_address[4:0], table_data[4:0] | input | table write port |
| cmp | input | comparator decision, high for hold A above hold B |
| dip, dim, dqp, dqm [3:0] | output | DAC codes |
| trim[4:0], half | output | Q trim and the half cell, high after done |
| sa, sb, az, pin, cclk | output | hold tracking, auto-zero, preamp input switches and comparator clock |
| done | output | calibration finished |

## 16-QAM mode

With qam high at a rising edge of clk, the symbol is looked up in a table of 16 entries, and the
class-B mapper sends the entry's words in place of tx_i and tx_q. The entry is named by the top
two bits of each word, so the magnitudes 5 and 15 name the inner and outer levels in both modes.

| Entry bit | Input | Meaning |
|---|---|---|
| 3 | tx_i[4] | I sign, 1 for negative |
| 2 | tx_i[3] | I level, 1 for outer |
| 1 | tx_q[4] | Q sign, 1 for negative |
| 0 | tx_q[3] | Q level, 1 for outer |

Bits 2:0 of tx_i and tx_q are ignored in this mode. Every entry holds an I half and a Q half,
each a 5-bit sign-magnitude word in the format of tx_i. A calibration keeps the DACs as in the
QPSK mode, and with qam low every output is exactly as it was before the table was added.

The table is written through a synchronous port:

| Item | Rule |
|---|---|
| Signals | table_write, table_address[4:0] and table_data[4:0], driven from clk like tx_i |
| Timing | sampled on the rising edge of clk with the input delays of tx_i (Flow) |
| Entry and half | table_address[4:1] selects the entry, table_address[0] the half (0 for I, 1 for Q) |
| Rate | one half on every edge with table_write high, so a whole table takes 32 edges |
| Taking effect | the symbol clocked on the write edge still gets the old word, and later symbols the new one |
| Mode and calibration | writes are taken with qam high or low and during a calibration |
| Reset contents | the uncorrected constellation, I half {entry[3], entry[2] ? 15 : 5} and Q half {entry[1], entry[0] ? 15 : 5} |
| Writes after reset | lost while rst_n is low and on the two edges that release the synchronizer, taken from the third rising edge after rst_n rises |

The table is reloaded by the synchronized reset, so a pulse on rst_n that spans no clock edge
also restores the uncorrected constellation.

The transistor benches run lah_ctrl in ngspice d_cosim through one of two wrappers.
`rtl/lah_ctrl_qam_cosim.sv` carries every input, the table port included, in a 26-bit input
vector (qamrun). `rtl/lah_ctrl_cosim.sv` holds it with qam, table_write, table_address and
table_data low, and its 14-bit vector serves txrun, the detector benches and the model's
calibration.

## Testbench

`benches/logic.tcl` compiles and runs three Icarus benches from `benches/logic/` and prints
`failures` and `reset_unknown` (the logic bench of `signoff/lahstack.toml`, rows logic_bench and
logic_reset). `failures` adds up the failed checks of lah_ctrl_tb and lah_ctrl_qam_tb, and each
bench must also run at least its own number of checks. All three decide as the envelope model
does: hold A and hold B take the level of the DAC state when sa or sb falls, the Q level is
scaled by the trim gain (55 + trim + half/2)/69.1, and the comparator gives A - B + offset > 0
on the rising edge of cclk and holds it.

lah_ctrl_tb checks:

- the search against a reference search written from the rule, for 96 true I/Q ratios from
  -2.4 to +2.4 dB, each with the offset at 0 and at plus and minus 0.003, with done after
  exactly 46 clock edges and within 1000 ns;
- the disagreement rule at every bit in both orders, with an offset that makes both
  decisions favour A or both favour B, where the bit must clear;
- half low until done and high after, and no change of trim, half or done for four cycles;
- a second wake after 2, 5, 13, 30 and 45 edges, which must end on the undisturbed trim;
- the detector protocol (only I-only or Q-only codes while a hold tracks, never az and pin
  together, cclk only with pin);
- the class-B mapper for all 1,024 (tx_i, tx_q) pairs after done.

lah_ctrl_qam_tb runs the same checks before any wake and after a calibration:

- the DAC codes of all 1,024 (tx_i, tx_q) pairs in 16-QAM mode with the table from reset, so
  that every entry is read through all 64 settings of the ignored bits;
- the same after a table is written on 32 consecutive edges in which every I half and every Q
  half is distinct, sign included, with no magnitude 0 and with unequal I and Q levels in every
  entry;
- each half of each entry written alone while its own symbol is sent, with a word that no other
  entry holds, the old codes on the write edge and the new ones on the next, and all 16 entries
  read back after every write;
- the class-B mapper for all 1,024 pairs with qam low and a written table;
- 256 symbols with qam toggled at random boundaries, every fourth one a change of mode alone,
  each checked 4 ns after the inputs change (still the previous symbol) and after the next edge.

It then writes a new table on the first 32 edges of a calibration with random symbols and
mode, which must end after 46 edges on the trim of the same calibration without writes, with
only the calibration's codes on the DACs, and must leave the new table in place. A reset of
50 ns before the calibration and one of 4 ns (spanning no edge) after it must each reload the
uncorrected table, with writes on the first three edges after the release of which only the
third is kept. Whenever table_write is low, table_address and table_data are random.

lah_ctrl_reset_tb holds rst_n low from time zero with the clock stopped and the inputs unknown,
and counts every unknown output bit every nanosecond for 400 ns. The mode and the table port
stay unknown while the clock starts, and are driven low when rst_n is released. It then resets a
running calibration after 3, 17, 30 and 45 edges, for 50 ns and for 4 ns, and checks that the
logic stays idle until a new wake and that the new wake ends on the undisturbed trim.

## Flow

`flow/flow.tcl` takes lah_ctrl through the stock OpenROAD flow on sky130hd (`flow/config.mk`)
at a 20 ns clock and prints the routing violations and the worst setup and hold slacks at the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, each loaded alone with the
flow's SPEF and a 5 % derate on every cell and net delay (`flow/lah_ctrl.sdc`). It also
prints the cell area and the cell count of the flow's final report with the fill cells left
out (`area_um2` and `instances`), which have no limit. The flow repairs both corners. The
placement density is 0.45, below the platform's 0.60, so that the router can clear the via
stacks under the met4 straps (Detailed routing beside the strap via stacks). Its own
`make lvs` fails as installed on sky130hd and is not run.

| Input or output | Constraint |
|---|---|
| wake, tx_i, tx_q, qam, table_write, table_address, table_data | 6.0 ns after the rising edge at most, held 1.0 ns |
| cmp | 2.0 ns after the falling edge at most, held to the falling edge |
| rst_n | false path, the synchronizer's own paths and the recovery checks are timed |
| outputs | 6.0 ns before the next rising edge, 10 fF |

## Results

The figures below come from two runs on commit 7159c44. The logic bench rows are from
`signoff sim signoff/lahstack.toml logic`, and the flow rows from
`signoff sim signoff/lahstack.toml flow`, each from the project's root with `--out` in `build/`.

| Figure | Result | Row and limit | Run |
|---|---|---|---|
| Failed checks of lah_ctrl_tb and lah_ctrl_qam_tb | 0 of 2,251 and 0 of 11,397 | logic_bench, 0 | logic |
| Unknown output bits and failed checks of lah_ctrl_reset_tb | 0 (679 checks) | logic_reset, 0 | logic |
| Routing violations | 0 | flow_route, 0 | flow |
| Worst setup slack at the slow library, ns | 1.6311 | flow_setup_slow, at least 0 | flow |
| Worst hold slack at the slow library, ns | 0.3945 | flow_hold_slow, at least 0 | flow |
| Worst setup slack at the fast library, ns | 3.1575 | flow_setup_fast, at least 0 | flow |
| Worst hold slack at the fast library, ns | 0.1846 | flow_hold_fast, at least 0 | flow |
| Cell area without fill, um^2 (`area_um2`) | 10,897.95 | none | flow |
| Cells without fill (`instances`) | 1,050 | none | flow |

The table takes 160 of the 198 flops. The worst setup path at both libraries ends on cclk,
which is launched on the falling edge and leaves 4 ns to its output delay. The worst hold
paths at both libraries are removal checks of the reset synchronizer's output at its flops.
The flow took 433 s in the run above, against 217 s and 246 s for the logic without the table
in the clean-clone runs of commits f1a9558 and 3304b28. The routed netlist of the flow run
(`6_final.v`) also passes all three benches in Icarus with the kit's functional cell models
(`-DFUNCTIONAL -DUNIT_DELAY=#0`).

Two planted faults are aimed at logic_bench, and each was run as `signoff sim` of the logic
bench in a copy of commit 7159c44 with the patch applied:

| Patch | Slip | Failed checks |
|---|---|---|
| `tests/faults/logic_keeps_disagreement.patch` | a disagreement keeps the bit | 72 of lah_ctrl_tb (the 10 disagreement checks and 62 searches with an offset), 0 of lah_ctrl_qam_tb |
| `tests/faults/qam_index_swap.patch` | the I and Q levels swapped in the table index | 4,428 of lah_ctrl_qam_tb, 0 of lah_ctrl_tb |

Under the index swap the 16-QAM checks of the symbols with unequal I and Q levels fail, and
the class-B mapper with qam low passes. The unpatched copy passes both benches.
