# Accuracy of the long benches

The configuration runs every bench at reltol 1e-3, trtol 20 and a 40 ps maximum step, with
`set xtrtol=20` because ngspice forces trtol to 1 in decks with XSPICE devices. `make accuracy`
writes copies of the pa, dac and txrun decks under build/accuracy/ that set trtol 7 (and xtrtol 7)
with a 10 ps maximum step, and runs each once at tt beside the same bench at the configuration's
settings. Every figure below comes from the schematic (DAC units of 101 um2 and the wider gate
switches, before the core was drawn), run with `signoff sim`. pa at the CI settings was run
with `--schematic` on the same netlist.

We take a setting as good enough when no figure moves by more than a tenth of its margin to
its limit.

| Figure (bench) | Limit | CI settings | trtol 7, 10 ps | Change | Tenth of the margin |
|---|---|---|---|---|---|
| Output power at 2.4 V, dBm (pa) | at least 8 | 10.140 | 10.188 | +0.048 | 0.21 |
| Drain efficiency at 2.4 V, % (pa) | at least 18 | 24.86 | 25.14 | +0.28 | 0.69 |
| Peak Vds at 3.0 V, V (pa) | | 1.560 | 1.534 | -0.026 | |
| Largest DNL, LSB (dac) | at most 0.5 | 0.1723 | 0.1768 | +0.0045 | 0.033 |
| Smallest code step, LSB (dac) | at least 0 | 0.8802 | 0.8906 | +0.0104 | 0.088 |
| Full-code amplitude of I+, V (dac) | | 0.7475 | 0.7530 | +0.7 % | |
| Wake to done, ns (txrun) | at most 1000 | 919.19 | 919.17 | -0.02 | 8.1 |
| Trim code (txrun) | 1 to 30 | 14 | 14 | 0 | |
| Worst sign pair after calibration, dB (txrun) | at most 0.2 | 0.0238 | 0.0233 | -0.0005 | 0.018 |
| QPSK symbols wrong (txrun) | 0 | 0 | 0 | 0 | |
| I+ amplitude at code 12, V (txrun) | | 0.6093 | 0.6126 | +0.5 % | |

- Every figure moved by less than a tenth of its margin, so the CI settings stay as they are.
- The amplitudes read 0.5 to 0.7 % low at the CI settings, alike on every DAC, so ratios and
  the calibration do not see it.
- dac_step keeps its own tighter settings, because its figure is a fraction of a percent of an
  amplitude (see the dac_step accuracy note).
- On the shared machine the tight runs took 31 minutes (txrun) and 38 minutes (dac) of wall
  time, against 9 and 11 minutes at the CI settings.
