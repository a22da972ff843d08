# Model fault aimed at the cal row

## What failed

The circuit fault that moves a figure of the model (the trim's half cell entered 1.6 um long
for 16 um, tests/faults/trim_half_length.patch) was first aimed at the cal row. It was caught
in all 30 samples (0.459 to 0.565 dB after the calibration), but its fault run took 1,484 s and
the clean-clone run of commit f1a9558 took 52 minutes, against at most 45.

A first candidate, one unit of the I- DAC's bit 3 moved to the bit-0 gate line in the layout's
array map alone, never ran: `signoff extract` stops when LVS fails, so the fault's build
crashed instead of the row failing.

## Cause

signoff gives every fault run an equal share of the cores, two of eight with three faults
listed, and the cal row reruns all 30 samples at 80 to 130 CPU seconds each under load.

## Fix

The same patch is aimed at trim_step_residual in every run, where it reads 9.8 of the
allowance in one 95 s run, and at the cal row as well only with `signoff run --release`. The
clean-clone run of commit 3304b28 then took 33 minutes, all three faults in 95 s.
