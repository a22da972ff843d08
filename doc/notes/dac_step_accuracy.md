# dac_step accuracy

## What failed

Once the well diodes lost their series resistance, dac_step at ss_cold read 0.164 % against
0.076 % before. The row (at most 0.3 %) still held, but a figure that moves by half its margin
with the numerics can't be trusted.

## Cause

The bench takes the DAC current from the drop across the 0.3 ohm feed to the mixer, about
1.8 mV at 6 mA, so 0.1 % of error is under 2 uV. At the configuration's reltol 1e-3, trtol 20
and a 20 ps step that lies within the integration error of the transient after the step.
How the old diode models' stamps gave 0.076 % at the same settings was not run down.

## Fix

The deck sets its own reltol 1e-4, trtol 7 and a 10 ps maximum step. Run with `signoff sim` at
ss_cold, it read 0.099 %, the same as the CI deck rerun in ngspice with those settings
edited in, in 2.7 CPU-minutes.
