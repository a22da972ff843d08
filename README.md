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

The RF core (lah_core: the four DACs, the mixer octet and the stacked pair) is drawn by
`layout/lah_core.tcl`, and every bench below but rc_return simulates its extracted netlist
(capacitance only) with the parallel fingers of each device merged into one (`make extract`,
Run time of the extracted core); rc_return also simulates the netlist with the wiring's
resistance. `signoff/lah_core.toml` signs the core off on Magic's netlist finger by finger.
The other blocks are hand-written SPICE schematics with junction areas and the wire-load
estimates of `spice/lah_tx.spice`. Every figure comes from the clean-clone run of `make test`
on commit 39dd8cd (`signoff run` on `signoff/lahstack.toml` and `signoff/lah_core.toml`, ngspice
45, Icarus and OpenROAD), and the bench that printed it is named in the first column. The same
run made `doc/datasheet.md` and `doc/cal.md`.

| Figure (bench) | Limit | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| QPSK symbols sent wrong after the wake calibration (txrun) | 0 | 0 | 0 | 0 |
| Wake to done, ns (txrun) | at most 1000 | 919.2 | 919.2 | 919.2 |
| Trim code found (txrun) | 1 to 30 | 14 | 14 | 14 |
| I/Q mismatch after calibration, worst sign pair, dB (txrun) | at most 0.2 at tt | 0.027 | 0.024 | 0.023 |
| QPSK EVM after calibration, % (txrun) | | 0.11 | 0.11 | 0.11 |
| Output power at full code and 2.4 V, dBm (pa) | at least 8 | 10.20 | 10.77 | 10.61 |
| Stack drain efficiency at full code and 2.4 V, % (pa) | at least 18 | 28.3 | 28.0 | 25.1 |
| Stack supply power at full code and 2.4 V, mW (pa) | | 37.0 | 42.6 | 45.8 |
| Supply power at full code and 3.0 V with the LO drivers, mW (pa) | at most 100 | | 79.3 | |
| Output power at full code and 2.7 V, dBm (pa) | at least 8 | 10.51 | 11.25 | 11.23 |
| Output power at full code and 3.0 V, dBm (pa) | at least 8 | 10.69 | 11.55 | 11.61 |
| Stack drain efficiency at full code and 3.0 V, % (pa) | | 24.3 | 25.5 | 23.8 |
| Output power at 2.4 V, Q at trim 31 with the half cell, dBm (pa_trim31) | at least 8 | 10.89 | 11.31 | 11.02 |
| Stack drain efficiency at 2.4 V, Q at trim 31 with the half cell, % (pa_trim31) | at least 18 | 30.4 | 29.3 | 25.8 |
| Supply power at 3.0 V with the LO drivers, Q at trim 31 with the half cell, mW (pa_trim31) | at most 100 | | 84.9 | |
| Smallest code step of any DAC, LSB (dac) | at least 0 | 0.862 | 0.838 | 0.842 |
| Largest DNL over codes 0 to 11 of any DAC, LSB (dac) | at most 0.5 | 0.141 | 0.154 | 0.167 |
| Peak Vds of any stack FET, full code, 3.0 V (stress_full) | at most 1.98 V | 1.64 | 1.62 | 1.65 |
| Peak Vgd of any stack FET, full code, 3.0 V (stress_full) | at most 1.98 V | 1.24 | 1.32 | 1.33 |
| Peak Vds of any stack FET, full code, 3.0 V, Q at trim 31 (pa_trim31) | at most 1.98 V | 1.73 | 1.68 | 1.70 |
| Peak Vgd of any stack FET, full code, 3.0 V, Q at trim 31 (pa_trim31) | at most 1.98 V | 1.25 | 1.34 | 1.34 |
| Peak Vds of any stack FET, zero code, 3.0 V (stress_zero) | at most 1.98 V | 0.96 | 1.00 | 1.09 |
| Peak Vgd of any stack FET, zero code, 3.0 V (stress_zero) | at most 1.98 V | 1.06 | 1.07 | 1.09 |
| Peak Vds of any stack FET, supply ramps to 3.0 V (ramp) | at most 1.98 V | 1.14 | 1.11 | 1.07 |
| Peak Vgd of any stack FET, supply ramps to 3.0 V (ramp) | at most 1.98 V | 0.53 | 0.60 | 0.69 |
| Peak Vds of any stack FET after I+ and Q+ step from 0 to 15, 3.0 V, worst of vdd_lo 1.62 and 1.98 V and trims 14 and 31 (code_step) | at most 1.98 V | 1.85 | 1.73 | 1.75 |
| Peak Vds of any stack FET after I+ at 15 hands over to I-, Q+ at 15, 3.0 V, as above (code_step) | at most 1.98 V | 1.89 | 1.79 | 1.76 |
| Peak Vgd of any stack FET after the step or the hand-over, 3.0 V, as above (code_step) | at most 1.98 V | 1.34 | 1.42 | 1.48 |
| Highest voltage at outp and outm, full code, 3.0 V, V (stress_full) | at most 5.5 | 4.89 | 5.03 | 5.02 |
| Highest voltage at outp and outm, 3.0 V, Q at trim 31, V (pa_trim31) | at most 5.5 | 5.04 | 5.18 | 5.16 |
| Highest voltage at outp and outm while the codes step, 3.0 V, as above, V (code_step) | at most 5.5 | 5.25 | 5.26 | 5.21 |
| Pad clamp conduction over the last 50 LO cycles, full code, 3.0 V, uA (pa) | at most 10 | 1.39 | 1.64 | 3.33 |
| Rise of the core vss wiring over the stack current, DC, I+ and Q+ at 15, ohm (rc_return, resistive core) | at most 0.1 | 0.0869 | 0.0755 | 0.0744 |
| Loss of I+ full-code current to the wiring resistance, LO at rest, % (rc_return) | | 13.1 | 7.1 | 5.8 |
| I/Q coupling added by the wiring resistance, LO at rest, points (rc_return) | | 0.27 | 0.42 | 0.36 |
| Trim span at the output, code 0 to 31, dB (model_agree) | at least 3.2 | 3.48 | 3.36 | 3.23 |
| Worst untrimmed sign pair at code 12 over 10 samples, dB (signpair) | at most 0.06 | 0.046 | | |
| Wrong decisions, holds at +-0.5 and +-1 mV, code-12 drive of the corner (decide) | 0 | 0 | 0 | 0 |
| Wrong decisions over 10 mismatch samples (decide) | 0 | 0 | | |
| Worst comparator offset over the preamp gain of 10 samples, uV (decide) | | 147 | | |
| Detector common-mode rejection at 915 MHz, dB (envdet) | at least 20 | 24.7 | 31.3 | 37.2 |
| Output amplitude 15 ns after a 0 to 12 step of I+, error % (dac_step) | at most 0.3 | 0.024 | | |
| Area of the drawn core lah_core, um2 (layout) | | | 89,758 | |
| Model full-code power against transistors at 2.4 V, dB (model_agree, model) | at most 0.5 | 0.099 | 0.112 | 0.104 |
| Full-code phase at 2.4 V against the small-signal phase, model and transistors, degrees (model_agree) | | -2.53, -2.65 | -5.78, -5.31 | -8.56, -7.87 |
| I/Q mismatch after calibration, worst of 30 samples, dB (cal, model) | at most 0.2 | 0.071 | | |
| I/Q mismatch before calibration, worst of 30 samples, dB (cal, model) | | 0.481 | | |
| Residual over one trim step, of half the step plus the band (trim_step, model) | at most 1 | 0.993 | | |
| 16-QAM EVM after calibration, % (qam, model) | stretch, at most 8 | | 5.8 | |
| 16-QAM EVM through the table found at the corner, % (qam_table, model) | at most 2.5 | 1.48 | 1.45 | 1.43 |
| 16-QAM EVM through the tt table, % (qamrun) | at most 3 at tt | | 2.59 | |
| Failed checks of the logic bench (logic, Icarus) | 0 | | 0 | |
| Unknown outputs in the reset test (logic, Icarus) | 0 | | 0 | |
| Routing violations of lah_ctrl (flow, OpenROAD) | 0 | | 0 | |
| Worst setup and hold slack of lah_ctrl at the slow library, ns (flow) | at least 0 | | 1.631, 0.395 | |
| Worst setup and hold slack of lah_ctrl at the fast library, ns (flow) | at least 0 | | 3.158, 0.185 | |
| Cell area of lah_ctrl, um2, and its instances (flow) | | | 10,898, 1,050 | |

The clean-clone `.ci/run` of commit 39dd8cd took 24 minutes on 8 cores (1,453 s, of which
934 s for the rows of `signoff/lahstack.toml` and 292 s for its planted faults) and ended in
SIGNOFF PASS for both `signoff/lah_core.toml` and `signoff/lahstack.toml`. Every row is met,
the stretch rows included.

lah_core measures 239.7 by 374.5 um. It passes DRC in the kit's KLayout deck and Magic's full
rules and matches its schematic in LVS (`signoff run signoff/lah_core.toml`, SIGNOFF PASS).
The DAC array returns its current through an m4 and an m5 sheet over the whole DAC cell to a
vss pin as wide as the cell (Drawn core, Current return). rc_return solves the whole
transmitter at DC on Magic's netlist of the core with its wiring's resistance, beside the
capacitance-only one, and row vss_return holds the rise of the vss wiring at any transistor
over the stack current at 0.1 ohm or less. Every other bench simulates the capacitance-only
extraction, and `make pex-rc` runs pa once on the resistive core: 9.95 dBm at ss_cold and
2.4 V against 10.29 dBm on the capacitance-only core under the same 40 ns deck, on commit
b8127dd (Output power with resistance). Output power and efficiency read higher extracted than on the schematic (10.65
against 10.56 dBm at tt and 2.4 V on the redrawn core, pa on commit f8b3082). The wiring capacitance of the drawn
core on the DAC outputs and the stack nodes accounts for it, and no fix is needed (Extracted
core above its schematic).

Figures marked model come from the Verilog-A envelope model, fitted in the same run at the
same corner and sample to transistor runs of the extracted core and the schematic blocks
(Envelope model). The logic and flow rows sit at one corner, because no transistor corner
bears on them (Logic).

Every bench loads outp and outm with the off-chip network of `benches/lah_bench.spice`
(lah_board): each pad with its ESD clamp of the kit's diodes, 1 nH bond wires, 46 nH feed
inductors and a lattice balun from 470 ohm between the drains to 50 ohm. pa_trim31 repeats pa
with Q at trim 31 and the half cell on, where the calibration can leave it, and takes its stress
over the whole run (Output pads above the supply, Output power at the worst corner).

code_step drives every digital pin of lah_tx from a sky130_fd_sc_hd__inv_2 on vdd_lo and, at
3.0 V with the LO running, steps I+ and Q+ from 0 to 15, hands I+ over to I- and returns both
to 0, eight times over, each time an eighth of an LO cycle later. It runs with vdd_lo at 1.62
and 1.98 V at every corner, and with the trim at 14, where the calibration ends, and at 31,
both with the half cell on. It judges the stack stress after each kind of transition and the
pad voltage over the whole run, and its figures are the highest stress and pad voltage that
the datasheet states (Stack stress when the codes step).

txrun runs the whole transmitter for 1.5 us with lah_ctrl in d_cosim: reset, wake, the trim
search, then I-only and Q-only symbols of both signs at code 12 and eight QPSK symbols of 40 ns.
The detector benches first run the transmitter at I+ code 12 and drive the drains with the
amplitude that gives (0.80, 0.90 and 0.95 V a side at ss_cold, tt and ff_hot).

With qam high, lah_ctrl maps 16-QAM symbols through a 16-entry table of code pairs that the
microcontroller writes through a synchronous port (Logic). qam_table fits the envelope model
at each corner, its cross-axis turn included, and searches the table's codes for the lowest
EVM. qamrun sends the 16 symbols through the whole transmitter on transistors after the wake
calibration, once through the reset table and once through the tt table of
`benches/qam_table_tt.txt`, written by the bench through the port. That table was found on
the model of commit b9d25a4. The qam_table figures and qamrun at tt come from the clean-clone
run of commit 39dd8cd, and qamrun at ss_cold and ff_hot from the same bench run alone on that
commit, as `make qamrun-corners` runs it, lah_core extracted (16-QAM on transistors, Envelope
model):

| 16-QAM EVM after calibration, % | Limit | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| Through the reset table (qamrun) | | 5.43 | 6.92 | 8.02 |
| Through the tt table (qamrun, row qam_transistor at tt) | at most 3 | 2.01 | 2.59 | 3.58 |
| Through the table found at the corner (qam_table, model, row qam_table_model) | at most 2.5 | 1.48 | 1.45 | 1.43 |
| Through the tt table (qam_table, model) | | 2.40 | 1.93 | 2.76 |

qamrun runs at tt in CI, and `make qamrun-corners` runs it at ss_cold and ff_hot. The table
costs 0.42 dB of mean output power on transistors (8.55 against 8.97 dBm at tt).

Rows still open, with their figures and reasons, are listed in `signoff/pending`, which CI
prints after every run. The crossed corners (slow and hot, fast and cold, sf, fs, fast
transistors with high resistors and capacitors at low supply) are in `doc/corners.md` (`make
crossed` on commit 50632d0), the mismatch samples in `doc/mc.md` (`make mc SEEDS=30` on commit
867a747), the calibration over 30 samples in `doc/cal.md`, the
calibration budget in `doc/calibration.md`, the envelope model in `doc/model.md`, 16-QAM on
transistors in `doc/qam.md`, the logic and its flow in `doc/logic.md`, and the datasheet,
generated from the sign-off run, in `doc/datasheet.md`.

## Use

| Command | What it does |
|---|---|
| `make typ` | the whole transmitter on transistors at tt, with lah_ctrl in d_cosim, the wake calibration and the symbols (bench txrun) |
| `make corners` | txrun at tt, ss_cold and ff_hot |
| `make qamrun-corners` | 16-QAM on transistors after the calibration, through the reset table and the tt predistortion table (bench qamrun), at ss_cold and ff_hot into `build/qamrun_CORNER/` |
| `make qam-table` | the qam_table bench at tt into `build/qam_table/`, and its table copied to `benches/qam_table_tt.txt`, the table that qamrun writes |
| `make layout` | draws lah_core in Magic into `build/gds/lah_core.gds` and prints its area |
| `make extract` | extracts lah_core with `signoff extract` into `build/extracted/lah_core.spice`, and merges its parallel fingers into `build/extracted/lah_core_sim.spice`, the netlist that `signoff/lahstack.toml` simulates; beside it, through `benches/rc.toml`, the netlist with the wiring's resistance that rc_return reads, `build/extracted/rc/lah_core.spice` |
| `make pex` | `make extract`, then pa at tt under both configurations |
| `make pex-rc` | `make extract`, then pa cut to 40 ns at ss_cold on the core with its wiring's resistance (resistors above 10 kohm dropped) and on the capacitance-only core (`benches/pexrc.toml`, about 20 minutes) |
| `make mc SEEDS=30` | fixed-seed mismatch at ss_cold and 2.4 V, seeds 1 to 30: code-12 amplitudes of the four DACs through the transmitter, sign pairs, I/Q ratio and the detector offset, written to `doc/mc.md` |
| `make crossed` | each block's shortest bench at the crossed corners, written to `doc/corners.md` |
| `make accuracy` | pa, dac and txrun at tt with trtol 7 and a 10 ps step beside the CI settings, logs in `build/accuracy/` |
| `make cal` | the cal bench over the 30 mismatch samples at ss_cold and 2.4 V, every sample's figures and failures written to `doc/cal.md` |
| `make model` | compiles the envelope model `model/lah_env.va` with OpenVAF into `build/model/lah_env.osdi` |
| `make datasheet` | writes `doc/datasheet.md` and its plots `doc/datasheet_*.png` from the last sign-off run in `build/signoff/` (needs gnuplot) |
| `make test` | builds the logic for d_cosim and the model, runs the tcltest cases of the measurement code, draws and extracts the core, then `signoff run` on every configuration in `signoff/` |

Any bench runs alone with `signoff sim signoff/lahstack.toml BENCH --corner CORNER` once `make
extract` has written the core's netlist (add `--schematic` to simulate the core's schematic). The block benches of the bias and LO blocks
(trim, vb_step, lodrv, ladder) are in `benches/blocks.toml` and run the same way.

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Icarus Verilog 13, Yosys with
read_slang, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, Magic 8.3, Netgen,
KLayout, Tcl 8.6 with tcllib, GNU make and patch, the sky130A PDK under `PDK_ROOT`, and the
sign-off command `signoff`. `make datasheet` also needs gnuplot (Debian's gnuplot-nox).
`.ci/run` installs the Debian packages among them.

## Sign-off

`signoff` judges the project against the locked limits of the specification
(`signoff/lahstack.limits.toml`, included by `signoff/lahstack.toml`, and
`signoff/lah_core.limits.toml`, included by `signoff/lah_core.toml` for the drawn core's DRC,
LVS and extracted efficiency). Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the pending list.

## Planted faults

Each is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, and
each must turn a passing row into a failing one.

| Patch | Slip | Caught by |
|---|---|---|
| `ladder_link.patch` | the ladder's link to the upper stack gates taken from vg1 | vds_full_3v0 |
| `trim_half_length.patch` | the trim's half cell 1.6 um long for 16 um, so it adds nearly six units after done, a figure of the model (gth) | trim_step_residual (9.8 of the allowance), and iq_after_cal at a release |
| `core_lower_mim.patch` | the stack's lower gate MIMs drawn with the upper gates' 7 um cell | LVS of lah_core |
| `strap_vias.patch` | the strap stacks over the DAC array's vss bands drawn without their via2, which LVS cannot see | vss_return |
| `logic_keeps_disagreement.patch` | a bit kept when the two decisions disagree | logic_bench |
| `qam_index_swap.patch` | the I and Q levels swapped in the 16-QAM table index | logic_bench |

Every fault run gets an equal share of the cores, two of eight here. Aimed at the cal row, the
half-cell slip failed all 30 samples (0.459 to 0.565 dB after the calibration), but its fault
run took 1,484 s and the clean-clone run of commit f1a9558 52 minutes (Model fault aimed at the
cal row). It is therefore aimed at trim_step in
every run, and at the cal row as well only with `signoff run --release`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block (`lah_core.spice` holds the drawn core with its DACs, mixer and stack), and `lah_tx.spice` as the analog top |
| `layout/` | the Magic script that draws lah_core, the script that plots it, and the one that merges the fingers of its extracted netlist |
| `rtl/` | `lah_ctrl.sv` and its d_cosim wrapper |
| `model/` | the Verilog-A envelope model `lah_env.va` |
| `flow/` | the stock OpenROAD flow's configuration, constraints and script for lah_ctrl |
| `benches/` | ngspice decks, the bench-side board, LO and reference sources, their Tcl post scripts, the model's command bench and the logic's Icarus benches (`logic/`) |
| `tcl/` | the measurement library used by the post scripts, the model fit, the finger merge, the flow's and the logic bench's report readers, and the report and datasheet generators |
| `tests/` | tcltest cases, their inputs in `cases/`, and the planted faults in `faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the envelope model, the logic and its flow, the detector and calibration notes, the crossed corners, the mismatch and calibration samples, the layout plot, and one note a design failure in `notes/` |
