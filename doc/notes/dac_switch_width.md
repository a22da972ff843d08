# DAC gate switches after the unit resize

## What failed

With the DAC units grown from 45 to 101 um2 of gate (135 x 0.75 um) and the gate switches
left as they were, dac_step at ss_cold read the I+ output 0.87 % above its final amplitude
15 ns after the 0 to 12 step, against the 0.3 % of dac_step_settle (schematic, `signoff sim
signoff/lahstack.toml dac_step --corner ss_cold`, the bench reading the 915 MHz output
amplitude).

## Cause

The larger units put 2.25 times the gate capacitance on each line, about 7 pF on the
eight-unit line, and the pass devices had been sized for the old lines. Averaged over three LO
cycles, vbi was 0.12 mV above its final value 15 ns after the step, while the bit 3 gate line
was 0.57 mV above its own and fell by only a factor of four over the next 10 ns. Near
vb = 0.78 V at ss_cold both pass devices are close to threshold, so the line follows the
recovery overshoot of vbi slowly. At gm/Id of about 14 per volt the line error accounts for
the whole of the output error: 1.4 % per mV of line error matched it within 0.07 %
from 15 to 50 ns after the step.

## Fix

Every pass device (nfet and pfet) is 2.25 times as wide as before, the same ratio as the unit
gate area, so each line keeps its old time constant. The pull-downs and bit drivers are
unchanged, because only the pass devices set the approach to vb. With the change, the same
dac_step run read 0.051 %. pa at tt and 2.4 V read 10.14 dBm and 24.86 % before and after it,
and dac at tt read dnl_max_lsb 0.172 and step_min_lsb 0.880 (0.172 and 0.883 before).
