# 16-QAM table on transistors

## What failed

The first qamrun at tt with the table found on the envelope model (`benches/qam_table_tt.txt`,
inner codes 4 and outer codes 13 to 15) read 4.377 % EVM through the table, against at most
3 % for row qam_transistor. Through the reset table the same run read 6.647 %, so the table
removed less than half of the error vector. No symbol was decided wrong in either pass
(`signoff sim signoff/lahstack.toml qamrun --corner tt`, lah_core extracted).

## Cause

Through the reset table the transistors place the inner level (code 5) about 17 % outside
its ideal point and turn it about 6.7 degrees ahead of the outer level (code 15), on both
axes. The lead shows as an error across the axis of the other component. At (3, +1) and
(3, -1) the I coordinate reads 0.12 low and 0.13 high, and at (+1, 3) and (-1, 3) the Q
coordinate reads 0.12 high and 0.12 low, in units of the inner level.

The table lowers the inner codes to 4, which takes out most of the 17 %. Its outer codes,
however, differ between the two points of such a pair in the sense that a lag of the inner
level would need. For example, (3, +1) gets I code 13 and (3, -1) gets 14, where the lead
on transistors asks for the opposite. Through the table the I coordinate of (3, +1) still
reads 0.17 low and that of (3, -1) 0.10 high. The outer corners, whose two components share
one level, are corrected in the right sense. One outer code moves a point by 0.2 of the inner
level, so even in the right sense such a pair can only be set to within 0.1.

The note on the model's AM-PM (`model_dac_phase.md`) gives the DAC's own phase against its
code with the drains on the supply, where a low code lags. In qamrun, with the stack and the board, the inner level leads. We
have not yet found whether the model's phase tables or AM-PM carry the opposite sign, or
whether the swing of the drains turns the phase of the low codes.

## Fix

Not fixed. A trial run with the same table, but with the outer codes of the four
mixed-level pairs exchanged (I of (3, 1) and (3, -1), I of (-3, 1) and (-3, -1), Q of (1, 3)
and (-1, 3), Q of (1, -3) and (-1, -3)), read 3.089 % at tt, which confirms the sense of the
error. Row qam_transistor stays on the pending list with its figure. The table search must
see the inner level's lead that qamrun measures, and `qamrun_points.txt` of each run holds
the points of both passes to compare the model with.
