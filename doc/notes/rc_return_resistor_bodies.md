# Gate resistor bodies in the DC return bench

## What failed

With the DAC gate resistors drawn, rc_return stopped at every corner in the clean-clone run of
commit 89ae993 with "terminal vss__label39xt378 joins no resistor". With that check passed
over, the bench ran at tt but printed contact_rise_mv 731 mV, the resistive solve took 261 CPU
seconds against 51 s after the fix, and its stack current differed by about 4 % from the solve
with the fix.

## Cause

The gate resistors have no guard ring, so their third terminal is the bare substrate, which
Magic's resistive netlist joins to vss only through resistors above 10 kohm. The bench
drops every resistor above 10 kohm before the solve, which left those 16 body nodes floating.
rcreturn::terminals also took every device line for a transistor, so it counted a resistor's
body as a transistor terminal on vss.

## Fix

- rcreturn::terminals reads the kit model of each device line and takes the terminals of
  transistors alone, and for_dc takes only transistors for shorted dummies.
- rcreturn::prune keeps the lowest resistor of any node whose every resistor lies above the
  threshold, so that no node floats.

rc_return at tt on commit 39dd8cd then read return_ohm 0.07545 and contact_rise_mv 8.71, and in
the clean-clone run of that commit row vss_return read 0.0869, 0.0755 and 0.0744 ohm at
ss_cold, tt and ff_hot.
