# Trim span at the output

## What failed

The trim mirror steps the Q reference from 70 to 101 units against 84.1 on the I side, which
the plan puts at -1.6 to +1.6 dB. At the DAC output, with Q+ at code 12 and RF on the LO, the
span is 2.82 dB at tt and 2.95 dB at ss_cold (model_agree at 2.4 V in the clean-clone run of
commit 3304b28), about -1.4 to +1.4 dB,
so the mean step is 0.09 dB and not 0.10 dB.

## Cause

The DAC units do not carry their reference current exactly in proportion. A larger reference
raises every unit's gate and drain current, the mixer sources sit lower, and the units lose
a little of their current to the drain voltage. The output moves about 0.9 of the reference.

## Fix

None. The smaller span still covers the untrimmed I/Q ratio of every mismatch sample (at most
0.35 dB, make mc), and the finer step lowers the rounding term of the budget. The model takes
the trim table from the transistors at each corner, so the cal and trim_step rows judge the
trim as built.
