# Run time of the low-code states

## What failed

The first txrun at tt did not finish in 30 minutes, and in the clean-clone run txrun and dac
each ran over 50 CPU-minutes a corner without finishing, against 20 and 8 planned. Both spend
most of their time with one DAC or none switched on. stress_zero at tt needed more than
4 minutes for 10 ns, while pa at full code ran 150 ns in about a minute (schematic).

## Causes

- The kit's well diode models (pw2dn and ps2dn) give rs as 900e-12 over an area that the model
  takes in um2, which leaves about 4 pohm in series with each tub. Its 1e11 S stamps round away
  every current below about 50 uA on the stack nodes, which then wander by millivolts, and
  Newton ran into its iteration floor at every timepoint of the zero-code state.
- ngspice lowers trtol to 1 in any deck that holds an XSPICE device, so every bench driven
  through bridges ran at trtol 1 while the others ran at 20. That gave 3 to 5 times the
  timepoints, with a third of them rejected.
- The SR latch behind the comparator comes out of the operating point balanced near mid-rail.
  A bridge to the logic with one threshold there fired at every numerical ripple of cmp.
- With the DACs at zero code, trapezoidal integration rang on the stack nodes from step to
  step, and nodes near zero wandering by tens of microvolts set the step through the default
  vntol of 1 uV.

## Fix

- lah_stack carries copies of the two well diode models without rs and otherwise unchanged,
  with the kit's corner parameters. pa at tt read 9.856 dBm (`signoff sim`,
  schematic) against 9.86 dBm in the first cut's clean-clone signoff run, and stress_zero's
  figures in the new clean-clone run agree with that run to their two decimals.
- `set xtrtol=20` in the configuration's start-up lines, so the bridge-driven benches run at
  the same trtol as the others. The log says "Override trtol to 20".
- The bridges drive the transmitter's pins through 100 ohm, as the static codes of the other
  benches do.
- cmp is read with thresholds at 0.3 and 0.7 of vdd_lo, and the logic samples it only in
  compare cycles.
- Gear integration, vntol of 0.1 mV and abstol of 1 nA. pa agreed within 0.03 dB with gear at
  40 ps and with either method at 10 ps.

## Result

After: measured by `signoff sim` on the schematic at tt, with the CPU time of the whole run.
Before: the first cut's clean-clone signoff run, and for ramp a `signoff sim` run at tt.

| Bench | Simulated | Before | After |
|---|---|---|---|
| txrun | 1506 ns | over 50 min, unfinished | 7.4 min |
| dac (32 ns a code) | 2088 ns | over 50 min, unfinished (20 ns a code) | 8.8 min |
| stress_zero | 80 ns | not measured alone | 0.4 min |
| ramp | 22.3 us | stalled at 511 ns (timestep too small as vdd reached 0 V) | 0.5 min |

The ramp bench had stalled once the stack supply reached 0 V and the stack nodes floated. With
the well diodes' rs gone it ran to the end at every corner, in `signoff sim` and in the
clean-clone signoff run. txrun, dac and ramp now run inside
the configuration at every corner.
