# LO driver amplitude

## What failed

The first lah_lodrv (pair W = 24 um, 250 ohm loads, 2.4 pF output coupling, 20 kohm bias
feeds from vgm) gave 0.505 V at the mixer gates in the lodrv bench at tt, against at least
0.6 V at ss_cold.

## Cause

The gain at the LO was too low for the 0.3 V input. About 9 % was lost in the divider between
the output coupling cap and the mixer gates, and the load resistance was small for the pair's
transconductance.

## Fix

- Pair width 32 um (12.6 mS at 2.1 mA, tt) and 300 ohm loads.
- Output coupling raised to 3.2 pF.
- The mixer gate feeds from vgm were cut to 5 kohm so that they settle in 17 ns on a supply
  ramp, which cost about 3 % of amplitude.

The bias divider is a res_high_po into a diode-connected copy of the pair. Its current falls
with vdd_lo at ss_cold and the load resistance rises there, so gm times the load stays within
about 6 % of its tt value over the corners. The amplitude is now 0.637 V at ss_cold, 0.645 V at tt and
0.605 V at ff_hot, and the gate peak at ff_hot is 1.84 V.
