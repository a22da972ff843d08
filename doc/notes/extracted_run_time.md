# Run time of the extracted core

## What failed

Once signoff/lahstack.toml simulated lah_core from its layout, the clean-clone `make test` took
58 minutes on 8 cores. txrun took 33 minutes a corner against 7 on the schematic, and dac ran
past its 40-minute limit at every corner, so dac_dnl and dac_monotonic got no value and the
configuration ended in SIGNOFF FAIL.

## Cause

The extracted netlist keeps every finger as a device of its own: 1,172 transistors and 553
capacitors (the dac run's cells.spice), where the schematic has 164 multi-finger devices. The
bridge-driven benches spend most of their time on the core's matrix, so they slow by about the
same factor. Neither the cost of the separate fingers nor that of the capacitors was measured
apart.

## Fix

Not made yet. The dac and txrun limits are 75 and 60 minutes so that the rows can be measured,
and no clean-clone run has used them. The run time stays on the pending list (ci_time) until
the extracted benches fit the 45 minutes of CI.
