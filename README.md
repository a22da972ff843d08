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
estimated wire loads of `spice/lah_tx.spice`), simulated in ngspice 45 by `signoff sim
signoff/lahstack.toml BENCH --corner CORNER`. No layout has been drawn yet, so nothing here is
extracted.

RESULTS_TABLE

Rows still open, with their figures and reasons, are listed in `signoff/pending`, which CI
prints after every run.

## Use

| Command | What it does |
|---|---|
| `make typ` | the whole transmitter on transistors at tt, with lah_ctrl in d_cosim, the wake calibration and the symbols (bench txrun) |
| `make test` | builds the logic for d_cosim, runs the tcltest cases of the measurement code, then `signoff run` on every configuration in `signoff/` |
| `make corners` | txrun at tt, ss_cold and ff_hot |

`make mc`, `make cal`, `make layout`, `make pex` and `make datasheet` stop with a message until
their parts exist.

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
