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

- Follower and replica at L = 0.5 um, which roughly halves the DIBL term.
- Feed pfets at lower density (240 um of width for every 30 uA, L = 2 um), which keep about
  95 % of their current at 0.15 V.
- The replica is 5 % wider than the follower ratio, which centres what is left.

The offset is now -3.4 mV at ss_cold, +0.7 mV at tt and +4.2 mV at ff_hot. It is the same on
the I and Q sides, so it moves the DAC full scale and not the trim ratio.
