# Sign pairs on the extracted core

## What failed

The sign-pair bench (signpair) met 0.06 dB in all 30 samples on the schematic (worst 0.035 dB),
but on the extracted core, as drawn when it was run, one of 10 samples read 0.062 dB
(`signoff sim` at ss_cold and 2.4 V with the proposed row dac_sign_pair, samples 1 to 10). The
same bench without mismatch read Q-/Q+ at -0.027 dB and I-/I+ at +0.010 dB, where the
schematic reads under 0.001 dB, so most of the miss is systematic.

## Cause

Taken as half the complex sum of the + and - outputs, the 915 MHz output carries a part that
does not change sign with the DAC: 2.1 mV with the I DACs and 1.5 mV with the Q DACs,
against 0.03 mV on the schematic. The extraction couples the mixer gates unevenly to the two
drain nodes: gim to np 6.2 fF against gim to nm 2.2 fF, and gqm to np 6.2 fF against gqm to nm
2.2 fF, while gip and gqp see 2.0 and 2.1 fF. The double-balanced quads cancel their own
gate-drain feedthrough, but not this difference, so each LO leaks into the output. The leak
adds to one sign of a pair and subtracts from the other.

## Fix

Not made here, because it lies in the drawing of lah_core. The LO gate lines need equal
coupling to np and nm (mirror their crossings of the drain buses or shield them), after which
signpair without mismatch should again read both pairs under about 0.002 dB.
