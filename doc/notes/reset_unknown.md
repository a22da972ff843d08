# Unknown logic outputs during reset

## What failed

We ran lah_ctrl in Icarus 13 with `rst_n` declared as `logic rst_n = 0` and the clock stopped, and
printed the outputs at 1 ns and 21 ns. With every output taken straight from its flop, all 28 output
bits read x.

## Cause

A variable initialised in its declaration takes its value before any process waits on it, so
`negedge rst_n` never fires and the asynchronous reset branch does not run until the first clock
edge. The d_cosim shim sets the wrapper's inputs to 0 at the start of simulation in the same way.

## Fix

Every output is also forced by `rst_n` itself: the DAC codes to 0, trim to 10000 and the other
outputs to 0. The same run then reads the reset values with no x, and the testbench run with
mid-calibration reset still gives the undisturbed trim. The flops keep their asynchronous reset,
so on silicon the forcing only repeats what the flops already hold.
