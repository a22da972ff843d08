# Run time of the low-code states

The first txrun at tt did not finish in 30 minutes, and stress_zero at tt needed more than
4 minutes for 10 ns, while pa at full code ran 150 ns in about a minute (schematic).

Causes found so far:
- The SR latch behind the comparator comes out of the operating point balanced near mid-rail.
  A bridge to the logic with one threshold there fired at every numerical ripple of cmp. The
  bench now reads cmp with thresholds at 0.3 and 0.7 of vdd_lo, and the logic samples it only
  in compare cycles.
- With the DACs at zero code the stack nodes carry only the keep-alive currents, and
  trapezoidal integration rang on them from step to step (sub-millivolt, alternating sign on
  np, nm and the mid nodes). Gear integration removed the ringing. pa agreed within 0.03 dB
  with gear at 40 ps and with either method at 10 ps.
- The switch bodies and other nodes near zero wander by tens of microvolts, and the default
  vntol of 1 uV then set the step. vntol of 0.1 mV and abstol of 1 nA cut a 10 ns zero-code
  run from 150 s to 27 s and moved pa by 0.002 dB.

A further lead: a 60 ns cut of the dac bench, whose DAC bits come from a d_source through
dac_bridge and which spends its first 40 ns at zero code, did not finish in 8 minutes at tt.
stress_zero, at zero code throughout but with its codes from static sources through 100 ohm,
finished 80 ns at 3.0 V and all three corners inside the 337 s of the clean-clone spec check.
The XSPICE bridges and event sources are the next suspect.

Still open: txrun and dac, which spend most of their time with one DAC or none switched on,
ran over 50 CPU-minutes a corner without finishing in the clean-clone run, against 20 and 8 planned. The ramp
bench stalls with "timestep too small" when the stack supply reaches 0 V and the stack nodes
float.
