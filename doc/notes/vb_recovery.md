# vb recovery after a DAC switch

## What failed

The first lah_trim ran its DAC replica diodes at 84 uA (1 uA trim units) with a 30 uA replica
feed and a 1 mA follower of W = 2000 um, L = 0.5 um. In vb_step at tt, vbi was still 1.38 mV
low 15 ns after twelve unit gates switched on. The unit current moves by about 1.2 % a
millivolt there, and the target is 0.3 %.

## Cause

The follower gate (topi) is a soft node. When twelve 0.38 pF gates connect at 0 V, vbi dips
by 370 to 390 mV and the follower gate capacitance drags topi down almost as far. The replica
then turns off, ndi is starved, and the pair topi and ndi recovers slowly and with overshoot.
Only the replica and the diode restore topi, and both ran at tens of microamps.

## Fix

- We doubled and then tripled the replica chain. The trim unit is now 3 uA, the diode is
  three 15 um fingers at 252 uA, and the replica feed is 90 uA. Unit area grew to 96 um2
  (12 um by 8 um), so unit matching improved as well.
- A 0.8 pF MIM from topi to ndi keeps the replica conducting through the kick. Without it,
  the doubled chain still rang for about 10 ns and left 0.26 mV at 15 ns at tt.
- At twice the current the bench passed with twelve units, but fifteen units at ff_hot left
  0.58 %. At three times the current fifteen units stay within 0.22 % at every corner and
  twelve units within 0.12 %.
- A vb decap and a topi decap to vss were both tried and made the error larger, because they
  slow the follower or topi itself.

The block now draws 4.4 to 5.4 mW from vdd_lo over the corners.
