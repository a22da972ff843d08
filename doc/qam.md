# 16-QAM on transistors

The qamrun bench sends 16-QAM through the whole transmitter on transistors after its wake
calibration, twice: once through the table that reset loads into lah_ctrl, and once through
the predistortion table of `benches/qam_table_tt.txt`, which the bench writes through the
logic's table port. It is the transistor check of the table found on the envelope model
(row qam_transistor, EVM through the table at most 3 % at tt).

The deck `benches/qamrun.sp` is txrun's with the d_cosim wrapper that carries the 16-QAM port
(`build/rtl/lah_ctrl_qam_cosim.vvp`). lah_tx runs with lah_core from its extracted layout
(`build/extracted/lah_core_sim.spice`, capacitance only, parallel fingers merged) and its other
blocks from their schematics, with lah_board, lah_lo and lah_iref. The clock comes through
50 ohm, every logic output drives its pin through 100 ohm, and cmp is read through the bridge
with thresholds at 0.3 and 0.7 of vdd_lo. The solver settings are those of the configuration,
as for txrun (gear, 40 ps maximum step, trtol 20 for the bridges).

`benches/qamrun.tcl` is a command bench. It reads the table, writes the d_source vector
`qamrun.vec` and the deck into the run folder, runs ngspice once and demodulates v(rf).

## Sequence

Inputs change 1 ns after a rising clock edge and are taken by the next one. A symbol holds
for two edges (40 ns), as in txrun.

| Time (ns) | Inputs |
|---|---|
| 0 | rst_n low |
| 12 | rst_n released |
| 66 to 86 | wake, the calibration starts (done by about 985 ns) |
| 1006 | qam high, first pass: entries 0 to 15 in order, 40 ns each |
| 1646 | second pass: entries 0 to 15 again, through the written table |
| 2286 | qam low, codes 0; the run ends at 2306 ns |

Entry k of the table is written during the next symbol of the first pass, the I half at the
symbol's first edge and the Q half at its second. Entry 15 goes in with the first symbol of
the second pass, which maps through entry 0. We interleave the writes with the first pass to
keep the run at 32 symbols, where a gap for 32 writes would add 640 ns (about 28 % more run
time). An entry is never written while its own symbol is sent. The DAC codes are registered
again at every edge, so a write at the symbol's own second edge would change its code halfway
through its window.

The symbol of entry 8 si + 4 li + 2 sq + lq is sent as tx_i and tx_q of magnitude 5 (inner)
or 15 (outer), with the sign bits set for negative. The logic uses only bits 4 and 3 of each
word in the 16-QAM mode.

## Windows and figures

Each symbol is demodulated over the last 25 whole LO cycles (27.3 ns) ending 0.5 ns before
the edge that takes the next symbol, as in txrun. The measured points of each pass are
compared with the ideal points at levels 1 and 3 after lahmeas::normalise has removed the
pass's common rotation and gain. Shortening the window to 10 LO cycles lowered both EVM figures
of the first tt run (test table) by 0.04 to 0.05 %, so the windows see settled codes.

| Figure | Meaning |
|---|---|
| evm_reset_pct, evm_table_pct | RMS error vector over RMS ideal point of the 16 symbols, % |
| symbol_errors_reset, symbol_errors_table | symbols decided wrong by minimum distance |
| pout_reset_dbm, pout_table_dbm | mean output power of the 16 symbols into the 50 ohm load, from the demodulated amplitudes |
| trim_code, cal_ns | trim found and time from wake to done, as txrun reads them |
| cpu_s | CPU time of the ngspice run |

`qamrun_points.txt` in the run folder holds the normalised points of both passes (columns
pass, entry, i_sent, q_sent, i_measured, q_measured) for a constellation plot.

## Table file

`benches/qam_table_tt.txt` holds one line per entry (entry, I code, Q code), with lines
starting with # as comments. The bench stops with an error unless every entry 0 to 15 is given
exactly once, with whole-number codes from -15 to 15 that are not 0 and carry the signs of
their entry. A table numbered in another order or with I and Q swapped fails on the signs.

## Results

The figures below are from `signoff sim signoff/lahstack.toml qamrun --corner C` on commit
39dd8cd, with the table of commit b9d25a4 in benches/qam_table_tt.txt (found on the model of
that commit at tt, with its cross-axis turn), lah_core extracted. The run at tt is the one of
the clean-clone sign-off, and those at ss_cold and ff_hot ran alone, as `make qamrun-corners`
runs them.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| EVM through the reset table, % | 5.430 | 6.924 | 8.022 |
| Symbol errors through the reset table | 0 | 0 | 0 |
| Output power through the reset table, dBm | 7.815 | 8.970 | 9.405 |
| EVM through the tt table, % (row qam_transistor at tt, at most 3) | 2.009 | 2.585 | 3.584 |
| Symbol errors through the tt table | 0 | 0 | 0 |
| Output power through the tt table, dBm | 7.387 | 8.545 | 8.982 |
| Trim code | 14 | 14 | 14 |
| CPU time of the ngspice run, s | 215 | 198 | 203 |

The table lowers the EVM on transistors by a factor of 2.2 to 2.7 at every corner and costs
0.42 to 0.43 dB of mean output power. One table found at tt carries to ss_cold, and at ff_hot
it leaves 3.6 %, where the model of that corner finds its own table at 1.43 % (Envelope model,
Results). No row holds the other corners. On commit b9d25a4, before the DAC gate resistors
and the shorter vb followers, the same table read 1.993, 2.279 and 3.024 % at ss_cold, tt and
ff_hot, and the model of this commit finds a tt table that differs from it in twelve entries,
by one or two codes (datasheet, 16-QAM mode).

The first table, found before the model had its cross-axis turn, read 4.318, 4.377 and
5.334 % at ss_cold, tt and ff_hot (bench of commit 80c0889, table of commit 02421ef). It set
the outer codes of the mixed-level points, such as (3, 1) against (3, -1), as for a lag of
the inner level, where the transistors show a lead of about 7 degrees (16-QAM table on
transistors).

Before the table was committed, the write port was checked with a test table
(`tests/cases/qamrun_table_skewed.txt`) that puts the inner I level at code 6 and the inner
Q level at code 4. At tt the inner I coordinates moved from 1.11 to 1.22 through the reset
table to 1.34 to 1.40 through the test table, and the inner Q coordinates from 1.12 to 1.23
to 0.89 to 1.03, as written. The first pass of that run gave the same figures as the reset
pass above to the last digit.

The planted fault qam_index_swap is caught by the logic bench. qamrun takes 12 CPU-minutes,
so it is not run as a fault run, and it has not been run with the fault.

## Run time

On commit 39dd8cd the ngspice run takes 198 CPU seconds for 2306 ns at tt (clean-clone run)
and 215 and 203 s at ss_cold and ff_hot, run alone. On commit b9d25a4 it took 697 to 820 s,
against about 7.4 CPU-minutes for txrun's 1506 ns, and 13 to 22 minutes of wall time with the
machine at a load of five to seven, so the bench's limit is 40 minutes. Whether the DAC gate
resistors, the shorter vb followers or the machine made the runs three times faster was not
traced.
The other corners are run by `make qamrun-corners` for the record, not in CI.
