# Comparator kickback above the rail

## What failed

With the first output stage of lah_preamp, a decide run at ff_hot showed the comparator input
(the preamp outp) at 2.55 V just after cclk fell, on a 1.98 V rail, and at 0.97 V just after it
rose. The clamp level is 1.58 V there. At ss_cold the input reached 1.96 V on a 1.62 V rail.
The decisions were right, but the input FETs of lah_sacmp saw more than vdd_lo, and on the
rising edge the input common mode fell by 0.6 V during regeneration.

## Cause

Between auto-zero phases the comparator inputs float. The 0.5 pF storage MIM sits in series
with the resistor-loaded second stage, so at the clock edge an input sees only about 50 fF.
When cclk falls, the precharge lifts the drains of the input pair while its channel is still
on, and the channel charge (W = 8 um, L = 0.5 um at that time) bootstraps the gates.

## Fix

- A 0.1 pF MIM from each preamp output to vss.
- The comparator input pair went back to W = 4 um, L = 0.5 um, which halves the channel
  charge.
- A 9 fF MIM on each drain of the input pair, which halves the clock feedthrough there.
- The extra MIM costs about 19 % of the signal at the comparator, so the second stage now runs
  at 72 uA into 17 kohm and the first stage at 54 uA into 17 kohm. This also shortens the
  settling after pin rises.

In the decide case at ff_hot the comparator inputs now stay between 1.45 V and 1.68 V. The
drains of the input pair still show a spike of about 30 ps to 2.15 V at the rising edge of
cclk.
