# Common-mode rejection of the envelope detector

## What failed

The first lah_envdet had a degenerated nfet pair (W = 16 um, L = 0.15 um, 1.2 kohm between
the sources) over two plain sinks of L = 0.15 um. In an early detector run at tt, a pure
common-mode drive of 0.76 V a side moved the hold by 22 mV against 95 mV for the same
differential drive, which is 12.8 dB against the 20 dB that the detector needs. An AC run
showed a common-mode gain of 0.52 from the pair gates to the pair drains, flat from 100 MHz
to 915 MHz.

## Cause

The sinks sat at Vds of about 0.24 V. At L = 0.15 um their output resistance was only a few
kohm, so the source nodes followed the gates and the pair passed common mode as if it had a
resistor tail. Moving the sinks to L = 0.5 um helped little (output resistance near 10 kohm),
and the capacitance of the source nodes then set a second limit of about 20 dB at 915 MHz.

## Fix

- Each sink (W = 25 um, L = 0.5 um) has a short cascode (W = 16 um, L = 0.15 um) above it.
  The bias branch was lengthened (10 kohm and 13 kohm under the pair bias) so that the sink
  still has about 0.15 V above its saturation voltage at ss_cold. With the first split of
  7 kohm and 9 kohm the sink sat at its saturation voltage there and ss_cold gave 18 dB.
- The cascode gates picked up 4 % of the gate common mode through the cascode Cgd. The
  cascode and sink gate nodes now carry 1.3 pF and 0.86 pF MIMs.
- A 12 fF MIM from each pair gate to its own drain injects a current that cancels most of the
  capacitive common-mode current of the source node. It was tuned in an AC sweep at tt.

The envdet bench now gives cmrr_db of about 31 at ss_cold, 44 at tt and 57 at ff_hot.
