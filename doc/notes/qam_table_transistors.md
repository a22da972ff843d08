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

The model could not show this. Its phase tables come from model_rf, each DAC alone with the
drains on the supply, where a low code lags, and its AM-PM from model_load with I+ = Q+,
which turns the whole vector alike. No run that the model was fitted to had unequal axes.
A run of the whole transmitter at tt into the board (single axes at codes 5 and 15, then
(15, 5), (5, 15), (15, 15), (5, -5) and (-5, 15), 35 ns each, outside the benches) showed
the smaller axis of a mixed point turned ahead of the larger one, and every point with both
axes on turned by about 5 degrees against a single axis. Fitted to the 16 points of the
reset pass with a common rotation and gain free, one turn of each axis by the other axis's
share of the drive, at about 8 degrees, took the model's error against the transistors
from 3.5 % to 1.8 % (a script on the tt model card, not a bench).

## Fix

- The trial run with the first table, but with the outer codes of the four mixed-level
  pairs exchanged (I of (3, 1) and (3, -1), I of (-3, 1) and (-3, -1), Q of (1, 3) and
  (-1, 3), Q of (1, -3) and (-1, -3)), read 3.089 % at tt, which confirmed the sense of the
  error. That table was not kept.
- The model gained the cross-axis turn (Envelope model, Cross-axis turn). model_load now
  also steps (15, 5), (15, -5), (5, 15) and (-5, 15), and the turn is fitted to them. At tt
  it came out at 7.79 degrees, and the qam_table bench at tt found a table whose mixed
  pairs are symmetric (inner codes 4, outer codes 14 against an inner 4, corners 15).
- qamrun at tt through that table read 2.279 % (6.647 % through the reset table), with no
  symbol wrong and 8.354 dBm of mean output power against 8.780 dBm (`signoff sim
  signoff/lahstack.toml qamrun --corner tt` with the table of commit b9d25a4, lah_core extracted).
  Row qam_transistor is met.
