# Lahstack

Lahstack is a 915 MHz digital-to-RF transmitter IP on SKY130 for a sub-GHz microcontroller. Four
4-bit class-B current DACs, a double-balanced common-gate mixer and a two-high stacked-FET buffer
share one DC current from a 2.4 to 3.0 V battery, so four nfet_01v8 devices sit in series across
the supply. At each wake the logic trims the Q reference until the I-only and Q-only output
amplitudes agree.

```
 vdd --[L feed]--+-- outp                     outm --+--[L feed]-- vdd     off chip: feed inductors,
 vg2 --R--+--C--[M4p]                          [M4m]--C--+--R-- vg2         lattice balun to 50 ohm
 vg1 --R--+--C--[M3p]                          [M3m]--C--+--R-- vg1
                 np                             nm
 lah_lodrv --C--> [ I quad ] [ Q quad ] <--R-- vgm                          lah_mixer
                 sip  sim     sqp  sqm
 vbi ========> [DAC I+][DAC I-]   [DAC Q+][DAC Q-] <======== vbq             lah_dac4 x 4
 iref --> lah_trim --> vbi (fixed), vbq (trim[4:0], half)
 outp - outm --> lah_envdet --> hold A, hold B --> lah_preamp --> lah_sacmp --> cmp
 lah_ctrl (SystemVerilog, 50 MHz) --> DAC bits, trim, half, sa, sb, az, pin, cclk, done
```

## Results

Every figure below comes from the schematic (hand-written SPICE with junction areas and the
estimated wire loads of `spice/lah_tx.spice`), simulated in ngspice 45 by `signoff run
signoff/lahstack.toml` in a clean clone, the run that `make test` makes. The bench that
printed each figure is named in the first column. No layout has been drawn yet, so nothing
here is extracted.

| Figure (bench) | Limit | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| QPSK symbols sent wrong after the wake calibration (txrun) | 0 | 0 | 0 | 0 |
| Wake to done, ns (txrun) | at most 1000 | 919.2 | 919.2 | 919.2 |
| Trim code found (txrun) | 1 to 30 | 14 | 14 | 14 |
| I/Q mismatch after calibration, worst sign pair, dB (txrun) | at most 0.2 at tt | 0.025 | 0.026 | 0.025 |
| QPSK EVM after calibration, % (txrun) | | 0.12 | 0.14 | 0.16 |
| Output power at full code and 2.4 V, dBm (pa) | at least 8 | 9.21 | 9.86 | 9.79 |
| Stack drain efficiency at full code and 2.4 V, % (pa) | at least 18 | 23.1 | 24.0 | 22.3 |
| Stack supply power at full code and 2.4 V, mW (pa) | | 36.1 | 40.4 | 42.8 |
| Supply power at full code and 3.0 V with the LO drivers, mW (pa) | at most 100 | | 77.1 | |
| Smallest code step of any DAC, LSB (dac) | at least 0 | 0.901 | 0.896 | 0.899 |
| Largest DNL over codes 0 to 11 of any DAC, LSB (dac) | at most 0.5 | 0.128 | 0.162 | 0.190 |
| Peak Vds of any stack FET, full code, 3.0 V (stress_full) | at most 1.98 V | 1.58 | 1.54 | 1.54 |
| Peak Vgd of any stack FET, full code, 3.0 V (stress_full) | at most 1.98 V | 1.22 | 1.27 | 1.28 |
| Peak Vds of any stack FET, zero code, 3.0 V (stress_zero) | at most 1.98 V | 0.96 | 1.01 | 1.11 |
| Peak Vgd of any stack FET, zero code, 3.0 V (stress_zero) | at most 1.98 V | 1.05 | 1.06 | 1.11 |
| Peak Vds of any stack FET, supply ramps to 3.0 V (ramp) | at most 1.98 V | 1.14 | 1.11 | 1.07 |
| Peak Vgd of any stack FET, supply ramps to 3.0 V (ramp) | at most 1.98 V | 0.54 | 0.60 | 0.69 |
| Wrong decisions, holds at +-0.5 and +-1 mV (decide) | 0 | 0 | 0 | 0 |
| Detector common-mode rejection at 915 MHz, dB (envdet) | at least 20 | 35.6 | 48.5 | 50.7 |
| DAC current 15 ns after a 0 to 12 step, error % (dac_step) | at most 0.3 | 0.099 | | |

txrun runs the whole transmitter for 1.5 us with lah_ctrl in d_cosim: reset, wake, the trim
search, then I-only and Q-only symbols of both signs at code 12 and eight QPSK symbols of 40 ns.
Run alone with `signoff sim`, txrun took 6.8 to 7.4 CPU-minutes a corner and dac 8.1 to
8.8. The whole of `make test` took 9.7 minutes on 8 cores in the clean-clone run.

The knees at the full-code trough (pa, ss_cold, 2.4 V) are 0.16 to 0.29 V for M4, 0.16 to
0.24 V for M3, 0.18 V for the mixer and 0.21 to 0.23 V for the DAC units.

Rows still open, with their figures and reasons, are listed in `signoff/pending`, which CI
prints after every run.

## Use

| Command | What it does |
|---|---|
| `make typ` | the whole transmitter on transistors at tt, with lah_ctrl in d_cosim, the wake calibration and the symbols (bench txrun) |
| `make corners` | txrun at tt, ss_cold and ff_hot |
| `make test` | builds the logic for d_cosim, runs the tcltest cases of the measurement code, then `signoff run` on every configuration in `signoff/` |

Any bench runs alone with `signoff sim signoff/lahstack.toml BENCH --corner CORNER`. The block
benches of the bias and LO blocks (trim, vb_step, lodrv, ladder) are in `benches/blocks.toml`
and run the same way. `make mc`, `make cal`, `make layout`, `make pex` and `make datasheet`
stop with a message until their parts exist.

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Tcl 8.6 with tcllib,
GNU make and patch, the sky130A PDK under `PDK_ROOT`, and the sign-off command `signoff`.
`.ci/run` installs the Debian packages among them.

## Sign-off

`signoff` judges the project against the locked limits of the specification
(`signoff/lahstack.limits.toml`, included by `signoff/lahstack.toml`). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `lah_tx.spice` as the analog top |
| `rtl/` | `lah_ctrl.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks, the bench-side board, LO and reference sources, and their Tcl post scripts |
| `tcl/` | the measurement library used by the post scripts |
| `tests/` | tcltest cases, their inputs in `cases/`, and the planted faults in `faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table, the detector note and one note a design failure in `notes/` |
