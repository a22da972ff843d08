# Run time of the extracted core

## What failed

Once signoff/lahstack.toml simulated lah_core from its layout, the clean-clone `make test` took
58 minutes on 8 cores. txrun took 33 minutes a corner against 7 on the schematic, and dac ran
past its 40-minute limit at every corner, so dac_dnl and dac_monotonic got no value and the
configuration ended in SIGNOFF FAIL. With the limits raised to 75 and 60 minutes, the next
clean-clone run measured both dac rows but took 49 minutes against the 45 of CI.

## Cause

Magic writes every finger as a device of its own: the core's netlist from `signoff extract`
holds 904 transistors, 216 of them shorted dummies (all four terminals on vss), where the
schematic has 156 transistors, most of them with several fingers. Each is a BSIM4 evaluation
at every Newton iteration.
On the first 300 ns of the dac bench at tt, run outside signoff with the netlist of that
bench's run folder (three runs side by side, one thread each):

| Core netlist | Transistors | Time (s) | Iterations | Timepoints |
|---|---|---|---|---|
| as extracted | 904 | 222 | 24,084 | 7,565 |
| shorted dummies dropped | 688 | 181 | 24,084 | 7,565 |
| parallel fingers merged | 112 | 70 | 24,084 | 7,565 |

The timestep and the iteration count did not change: the cost was the device evaluations. The
553 extracted capacitors are not what made it slow.

## Fix

`make extract` runs `signoff extract` and then layout/merge_fingers.tcl, which merges each group
of fingers on the same gate, bulk, source/drain pair, model, w and l into one device with m set
to the number of fingers, and shares each node's total diffusion area and perimeter evenly
among them, so junction capacitance and leakage are unchanged. (Magic gives each finger the
diffusion that it reads for it, so an outer finger's source differs from an inner one's; on a
shorted vss dummy it put 3,268 um2.) It sets mult to the same count, because the kit's
transistors draw one mismatch value an instance with a sigma over sqrt(l w mult): with m alone,
a merged device took one finger's draw at one finger's spread for all its fingers. Shorted
dummies are dropped. Resistors, capacitors and the order of the lines stay as Magic wrote them.
signoff/lahstack.toml names the result as lah_core's `extracted` netlist; signoff matches it
against the schematic (LVS) before any bench runs.

Checks of the merged netlist against the one finger by finger:

- dac at tt, first 300 ns: the output differs by at most 79 uV on a 470 mV peak.
- pa at tt: 10.227 dBm and 25.36 % at 2.4 V, where the clean-clone run on the netlist finger by
  finger read 10.23 dBm and 25.4 %.
- txrun at ss_cold: trim 14, 919.2 ns, 0.0204 dB after calibration, no symbol wrong, EVM
  0.101 %, as in the clean-clone run finger by finger.
- Mismatch, signpair over the 10 samples of the dac_sign_pair row at ss_cold: worst sign pair
  0.0353 dB, sigma of I-/I+ 0.0156 dB, against 0.036 dB finger by finger in the clean-clone
  run. The first merged netlist, with m and without mult, read 0.214 dB over the 30 samples of
  `make mc`, which is how the missing mult showed.

With the merged netlist, dac at tt took 516 s and txrun at ss_cold 421 s (`signoff sim`, two
benches side by side), and the clean-clone `.ci/run` took 1,326 s on 8 cores, 977 s of it for
the rows of signoff/lahstack.toml, with dac_dnl and dac_monotonic met at every corner.
signoff/lah_core.toml still signs the core off on the netlist finger by finger, so pa runs on
both in every CI run; at ss_cold and 2.4 V both read 9.703 dBm.

Magic's own `ext2spice merge aggressive` was tried first and is not used: its merged devices
carry M, but their ad, as, pd and ps do not follow it. Summed with M as ngspice counts them,
the I+ DAC's source node sip came out with 15,926 um2 of diffusion against 368 um2 finger by
finger.
