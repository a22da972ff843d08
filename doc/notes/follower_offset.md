# Follower offset over corners

## What failed

With the vb followers at L = 0.25 um, the trim bench showed vbi 12 mV above the diode voltage
at ff_hot, and with the first replica feed it showed vbi 9 mV below it at ss_cold. The DAC
unit current moves by about 1.2 % a millivolt at tt, so this offset alone spread the DAC full
scale by some 20 % over the corners.

## Cause

Two effects add up.

- DIBL. The follower sits at Vds = vdd_lo - vb (0.83 V at ss_cold, 1.26 V at ff_hot) while
  the diode-connected replica sits at its own Vgs (about 0.55 to 0.67 V). At L = 0.25 um the
  difference shifts Vgs by roughly 15 mV/V.
- Feed headroom. At ss_cold topq reaches 1.49 V at code 31, which leaves the replica feed
  0.13 V. The first feed (W = 80 um, L = 2 um for 30 uA) lost 5 to 10 % of its current
  there, so the replica ran below the follower density.

## Fix

- Feed pfets at lower density (240 um of width for every 30 uA, L = 2 um), which keep about
  95 % of their current at 0.15 V.
- The replica is 5 % wider than the follower ratio, which centres what is left.
- Follower and replica at L = 0.5 um, which roughly halved the DIBL term and left -3.4, +0.7
  and +4.2 mV at ss_cold, tt and ff_hot. They are back at L = 0.25 um for the follower's step
  response (Stack stress when the codes step).

The trim bench (schematic) reads -3.3 mV at ss_cold, +3.1 mV at tt and +8.5 mV at ff_hot on
commit 7979b68.
The offset is the same on the I and Q sides, so it moves the DAC full scale and hardly the
trim ratio.
