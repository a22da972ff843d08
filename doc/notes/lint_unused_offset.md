# Verilator lint on the step decode

## What failed

`verilator --lint-only -Wall rtl/lah_ctrl.sv` stopped on UNUSEDSIGNAL, because only bits 2:0 of the
next-step offset were read.

## Cause

The next cycle number was taken from a full 6-bit `step_next - 4`, of which only the low three bits
are needed.

## Fix

The next cycle number is now `step_next[2:0] - 4` in three bits. Lint is clean with `-Wall`, and the
Icarus testbench gives the same cycle table and trims as before.
