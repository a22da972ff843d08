# Hold ripple and settling

## What failed

The first max detector had followers of W = 4 um, a 40 uA sink and a 1 pF envelope MIM, with
the hold switch straight on the envelope node. An envdet run at tt showed 5.4 mV of 1.83 GHz
ripple on the envelope and 1.4 mV peak to peak on the hold while it tracked. The hold value
then depends on where in the ripple the switch opens, which is a different phase for every
sample.

A 2 kohm resistor in front of the switch brought the hold ripple to 0.2 mV, but the hold then
missed its final value by 0.17 mV, 20 ns after a 0.2 dB step (6.5 % of the step). A 2 pF
envelope MIM made this 0.35 mV.

## Cause

A peak detector trades ripple against small-signal speed. The followers restore the
envelope only near the peaks, and at W = 4 um they did so in strong inversion, which makes
the small-signal recovery after the hold shares its charge several times slower than the
ripple alone suggests.

## Fix

- Followers of W = 30 um, which conduct near subthreshold at the peaks, and a sink of about
  100 uA into a small envelope MIM (0.47 pF).
- Two RC poles behind the envelope: 1.1 kohm into a shared 1 pF, then 1.1 kohm in front of
  each switch into its 1.16 pF hold.

The envdet bench now gives a hold ripple of 0.07 to 0.25 mV peak to peak and a settling error
of at most 0.11 mV on a 3.1 mV step (3.5 %, ss_cold). The error scales with the step that the
hold makes. In the first compare of a bit, hold A steps from the Q level of the previous trial
code. A 0.8 dB step, run the same way at ss_cold, left 0.34 mV (0.02 dB). The second compare
has no such term. This error belongs to the band where the two decisions disagree.
