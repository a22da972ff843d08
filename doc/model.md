# Envelope model

`model/lah_env.va` is a continuous-time Verilog-A model of the transmitter's baseband envelope
at 915 MHz, compiled by OpenVAF in `make model`. It holds no event, timer or delay, so the
holds, the auto-zero and the comparator clock stay deck elements driven by lah_ctrl in
d_cosim (`benches/model_cal.sp`).

The baseband input is the RF current of the four DACs at their codes, each a phasor turned
by its own phase at that code,

    x = aIp(cI+) e^(j pIp) - aIm(cI-) e^(j pIm) + j g(trim, half) (aQp(cQ+) e^(j pQp) - aQm(cQ-) e^(j pQm))

Each axis is then turned in proportion to the other axis's share of the drive,

    x' = xI exp(j k wQ) + xQ exp(j k wI),  wI = |xI|^2 / (|xI|^2 + |xQ|^2),  wQ = 1 - wI

where xI and xQ are the I and Q terms of x and k is the cross-axis turn. The output into
50 ohm is y = G(|x'|) exp(j Phi(|x'|)) x'/|x'| with

    G(r) = g r / (1 + (g r / Asat)^(2p))^(1/2p)
    Phi(r) = c1 u + c2 u^2,  u = g r

u is the output amplitude that the stack would give at small signal. env is G(|x'|). A
single axis is never turned, so the phases touch neither the detector nor the calibration.

The detector decides for hold A when 20 log10(A/B) + band > 0, where the band is the signed
offset of the envelope detector, preamp and comparator referred to the drive.

| Parameter | Meaning | Taken from |
|---|---|---|
| aip0 to aqm15 | RF current of each DAC at each code (A) | model_rf: each code of each DAC alone, drains on the supply |
| pip0 to pqm15 | phase of that current against the DAC's own axis (rad), the axes set by I+ at code 12 | model_rf |
| gt0 to gt31, gth | gain of the Q reference at each trim code relative to 10000, and the step that the half cell adds | model_trim (DC) bent onto model_rf at trims 0 and 31 |
| gain, asat, p | transimpedance, saturated amplitude and knee of the stack and board | model_load: I+ = Q+ at codes 4, 8, 11 and 13 into the board |
| pm1, pm2 | AM-PM of the stack and board, c1 (rad/V) and c2 (rad/V^2) | model_load: phase at I+ = Q+ at codes 4, 8, 11 and 13 |
| pmx | cross-axis turn k (rad) | model_load: I 15 with Q +-5 and I +-5 with Q 15, against I+ = Q+ from code 8 |
| band | detector offset (dB of drive, positive for hold A) | the bisection of make mc, four halvings at 20 ps |
| vth, vhigh | logic threshold and decision level | vdd_lo of the corner |

## Fitting at the corner

`benches/model.tcl` fits the model in the same sign-off run, at the same corner and sample as
the row that it serves, through the sign-off header and netlist (lah_core extracted, the other
blocks as schematics). It runs these decks:

- model_rf drives each DAC alone at each code with the drains held on the supply through 0 V
  sources, so the stack works into no swing and the differential drain current is the DAC
  current through the mixer. Each code starts from its own operating point and runs 16 ns,
  and the fundamental is taken over the last 8 LO cycles. The LO coupling settles the current
  alike at every code, so ratios of codes hold to 0.3 % at 16 ns (a copy of model_rf run to
  24 ns at codes 4, 8, 12 and 15 of I+, once at ss_cold). Code 0 is 0, because the keep-alive currents of a sign pair cancel in the mixer.
  The phase of each code is kept as well, each DAC against its own axis: the phase of I+ at
  code 12, and that phase plus a quarter, a half and three quarters of a turn for Q+, I- and
  Q-. The bench stops if Q+ at code 12 is not within 30 degrees of a quarter turn ahead of I+.
- model_trim sweeps the trim at DC with Q+ at code 12, then the half cell at trim 16, then all
  DACs at code 0 at trims 0 and 31 for the idle current.
- model_load steps I+ = Q+ through codes 4, 8, 11, 13 and 15 into the bench board, then the
  mixed levels (15, 5), (15, -5), (5, 15) and (-5, 15), 35 ns a step, and reads the output
  amplitude and phase over 8 LO cycles at the end of each step.

g, Asat and p are fitted by least squares on log y to the four reduced codes, and c1 and c2
to the phase of the same four steps (AM-PM below). The full-code point (I+ = Q+ = 15) is then
predicted by the model in `benches/model_full.sp` and compared with the fifth step of
model_load, which is never fitted, in power (dp_db, row model_agree) and in phase
(phase_full_model_deg against phase_full_deg, both against the small-signal phase and
without a limit).

The stack current at DC, with the LO at rest, follows the trim less than the RF current does,
because the DAC drains then sit lower. At tt and 2.4 V the DC span of the trim is 2.75 dB
against 3.44 dB at RF (model_agree at tt on commit ac931de, the DC span taken from its
model_trim sweep). The DC sweep keeps the trim's steps and unit mismatch, and two RF points
at trims 0 and 31 bend it onto the RF current (ln g_rf = a ln g_dc + b (ln g_dc)^2). A copy of
model_rf that stepped the trim through all 32 codes at RF, 10 ns a code, was run once at tt and
2.4 V on the earlier trim of 70 to 101 units, and the bent table lay within 0.013 dB of it at
every code. It has not been run on the present trim of 55 to 86 units.

## Calibration on the model

The cal, trim_step, qam and qam_table benches run the wake calibration on the model with
lah_ctrl in d_cosim. The deck resets the logic, sends the four single-axis symbols at code 12 (I+, I-, Q+
and Q-), wakes the logic, and after done sends the same four symbols, then any further
symbols. The mismatch before and after is the worst of the four sign pairs of the model's
output at code 12.

cal and trim_step run the model linear (g of 100 ohm, no knee). The calibration compares
single DACs at code 12, where compression acts alike on the two levels. Their tables hold
codes 0 and 12 only, which is all that the calibration drives. At ss_cold the fitted G has a
local slope d ln G / d ln r of 0.94 at code 12 alone, so the linear model reads the mismatch
in dB about 6 % larger than the corner's compression would. The row errs on the safe side.

## AM-PM

model_load demodulates each of its five steps, so the phase of the output comes with its
amplitude. We take it against the phase of x at the same code, and the fit's value at r = 0
(phase0) is the small-signal phase against which every phase below is given.

x carries each DAC's phase at its code from model_rf, where the drains sit on the supply and
nothing swings. The DAC current itself turns with the code, by 4.9 degrees between code 4
and code 12 on I+ at tt and 2.7 V (qam_table), and much more at codes 1 and 2. Taken from the amplitude tables
alone, x would hand that turn to Phi(|x|), and the curve then rises and falls over the
codes, which no few-parameter AM-PM of |x| follows (doc/notes/model_dac_phase.md). With the
phase tables in x, the rest falls smoothly from code 4 to full code, and Phi holds the stack
and board alone.

We fit

    phase = phase0 + c1 u + c2 u^2,  u = g r

to the four reduced codes by linear least squares, with g from the compression fit. The
model is linear in its three parameters, so the fit has one solution and needs no start.
It leaves 0.006 to 0.069 degrees rms and meets the unfitted full-code phase within 0.12 to
0.62 degrees (Results). A Saleh-like phi_max u^2 / (1 + u^2), with u scaled by its own
amplitude, has two parameters as well, but it starts flat and keeps one sign, so it cannot
follow the slight advance that tt and ss_cold show at code 4 before the phase falls. The
parabola is not meant beyond full code, which no code reaches.

The detector sees only env = G(|x|), so neither the phase tables nor Phi change the
calibration, and a single DAC's amplitude is that of its table.

## Cross-axis turn

The first table searched on the model lowered the EVM on transistors from 6.6 % to 4.4 % at
tt only (doc/notes/qam_table_transistors.md). At the mixed points of 16-QAM, where one axis
sits at the inner level and the other at the outer, the transistors turn the inner
component ahead of the outer one by about 7 degrees. (3, 1) and (3, -1) then differ in their
I coordinate by a quarter of the inner level. The phase tables come from single DACs with
the drains on the supply, and the AM-PM from I+ = Q+, so no fitted run had unequal axes,
and the model turned the whole vector alike. A deck outside the benches, the whole transmitter at tt and 2.7 V into the
board with lah_core extracted, single axes at codes 5 and 15 and then mixed levels, 35 ns a
step, showed the same turn of the smaller axis, and about 5 degrees between a single axis and
both axes together (16-QAM table on transistors).

The term above turns each axis by k times the other axis's share of the drive. A single
axis is left alone, equal axes turn together by k/2, which phase0 takes up, and at (3, 1)
the inner axis turns by 0.9 k and the outer by 0.1 k. k is fitted after the AM-PM, by a scan
in steps of a quarter degree over +-30 degrees refined by golden sections, to the four mixed
steps of model_load and the I+ = Q+ steps from code 8 to full code, as the EVM of the
measured points against the model's with the common rotation and gain removed
(cross_fit_rms_pct). The AM-PM is then fitted again against the turned x, for its phase0.
The term is empirical. We have not traced the turn to a device, and it holds one number for
all mixed levels.

## 16-QAM table

lah_ctrl's 16-QAM table holds, for each symbol {I sign, I level, Q sign, Q level}, the signed
code pair sent. The entry is 8 si + 4 li + 2 sq + lq, where a sign of 1 is negative and a
level of 1 is the outer level, so entry 0 is (+1, +1) and entry 15 is (-3, -3). Reset loads
levels 1 and 3 as codes 5 and 15. With the qam input low, lah_ctrl maps tx_i and tx_q
class-B as before, so on the model an entry is applied by sending its code pair as the
symbol in the calibration deck. The qam_table bench does this and does not use the qam
wrapper (`rtl/lah_ctrl_qam_cosim.sv`).

The bench fits the model at its corner (code and phase tables, trim, band, compression,
AM-PM), runs the wake calibration to learn the trim and half cell reached, and searches the
table on the model in Tcl (`model::search_table`, which computes exactly what lah_env does).
For a unit level A, each entry first takes the code pair whose output lies nearest A times
its ideal point, with all targets turned together by -8 to 8 degrees in steps of 1 and the
turn of lowest EVM kept. Then every entry in turn moves by up to two codes on either axis
while that lowers the EVM. The turn matters because AM-PM and the DAC phases move the
points by a few degrees, and the integer grid does not look the same from every angle. EVM
is `lahmeas::evm_percent` against the ideal points +-1 and +-3, after the common rotation
and gain are removed, and symbol errors are counted by minimum distance.

A is swept from 0.60 to 1.20 of the largest unit level that the corner points can reach,
the output at I = Q = 15 over 3 sqrt(2), in steps of 0.005. Because the codes are integers,
EVM does not grow smoothly with A. It jumps between tables, and a larger A can give a lower
EVM. We take the highest mean output power among the levels whose EVM lies within 0.5 %
of the lowest EVM of the sweep. Half a percent is small against the row of 2.5 %, and at tt
it buys 1 dB of mean power over the lowest EVM. The sweep at tt, each line a level at which
the search returns a new table:

| Level against the reach | EVM, % | Mean output power, dBm |
|---|---|---|
| 0.600 | 2.33 | 3.83 |
| 0.620 | 2.28 | 4.67 |
| 0.680 | 2.05 | 5.41 |
| 0.725 | 2.34 | 5.89 |
| 0.750 | 2.42 | 6.06 |
| 0.775 | 2.51 | 6.39 |
| 0.815 | 2.03 | 6.90 |
| 0.820 | 1.63 | 6.94 |
| 0.840 | 1.59 | 7.15 |
| 0.865 | 1.42 | 7.45 |
| 0.930 | 1.67 | 7.99 |
| 0.955 | 1.69 | 8.26 |
| 0.990 | 1.77 | 8.43 (taken) |
| 1.000 | 1.95 | 8.48 |
| 1.015 | 2.09 | 8.55 |
| 1.020 | 2.25 | 8.61 |

Some levels between these and above 1.02 give tables that appeared already, and the table
lines of the run repeat above 1.02. These are the lines of the qam_table bench at tt
(2.7 V, trim 14 with the half cell) on the model of commit b9d25a4, fitted on the extracted
core, the run whose table is committed as benches/qam_table_tt.txt.

The bench then runs the model in ngspice after the calibration with the 16 symbols through
the reset table, through the table found, and through benches/qam_table_tt.txt, and prints
EVM, symbol errors and mean output power into 50 ohm for each pass (evm_reset_pct,
evm_table_pct, evm_tt_table_pct). It stops if the second calibration reaches another trim
than the first. The table found is written to qam_table.txt in the run folder, one line an
entry with the entry, the I code and the Q code, and lines starting with # are comments.
`make qam-table` runs the bench at tt and copies that file to benches/qam_table_tt.txt.

The quantisation floor is the same search and scale rule on the amplitude tables alone with
the stack linear (no phase tables, no compression, no AM-PM), printed as
evm_quantisation_pct. With DACs of exactly uniform steps the reset table would leave no
error at all, so this floor is the DACs' own steps and the trimmed I/Q gain, rounded to
whole codes.

## Band at 20 ps

The cal bench runs the bisection of make mc with six steps at 20 ps in place of nine at 10 ps,
to keep a sample near a CPU-minute. Copies of mc_detector run once at ss_cold on seed 1 read
the flip at 0.0101 dB with nine steps at 20 ps and 0.0085 dB with six, against 0.0127 dB in
make mc (nine at 10 ps). The coarser bisection moves the band by about 0.004 dB, against a
row of 0.2 dB.

## Run time

In the clean-clone run of commit 3304b28, model_agree took 374 to 432 CPU seconds a corner, most of it in the
60 code runs of model_rf, and qam 454 s. A cal sample took 58 to 60 CPU seconds when run alone
(samples 1 and 2, `signoff sim signoff/lahstack.toml cal --corner ss_cold --samples 2 -j 1`),
of which the band's six bisection steps take about 33 s, and 81 to 133 s in CI, where
eight runs share the machine. trim_step took 78 s.

qam_table took 457 to 536 CPU seconds of ngspice a corner in the runs of Results, with the
machine shared, and model_load, with its four mixed steps, runs 310 ns where it ran 170 ns. The two scale sweeps take about 85 s more in Tcl (timed on their own on
the card of that run).

## Results

### AM-PM, cross-axis turn and the 16-QAM table

The figures of this part come from the model fitted on the extracted core (lah_core
extracted, the other blocks as schematics), in runs of `signoff sim signoff/lahstack.toml
BENCH --corner CORNER` on the model of commit b9d25a4. model_agree runs at 2.4 V, as its
row does, and qam_table at each corner's own supply (2.4 V at ss_cold, 2.7 V at tt, 3.0 V
at ff_hot).

| Figure (model_agree) | ss_cold | tt | ff_hot |
|---|---|---|---|
| c1, degrees/V (pm1_deg_per_v) | 3.27 | 4.87 | -0.25 |
| c2, degrees/V^2 (pm2_deg_per_v2) | -4.76 | -7.15 | -4.47 |
| Phase fit over codes 4 to 13, rms degrees | 0.006 | 0.015 | 0.069 |
| Cross-axis turn, degrees (cross_deg) | 6.28 | 8.10 | 9.17 |
| Cross-axis fit, rms % (cross_fit_rms_pct) | 1.76 | 1.83 | 1.71 |
| Full-code phase on transistors, degrees (phase_full_deg) | -2.76 | -4.85 | -7.10 |
| Full-code phase of the model, degrees (phase_full_model_deg) | -2.65 | -5.22 | -7.74 |
| Model against transistors, dB (row model_agree, at most 0.5) | 0.106 | 0.106 | 0.095 |

The full-code phases are against the small-signal phase of each corner's fit, and the
full-code point is never fitted. The power rows read 0.097, 0.096 and 0.086 dB before the
cross-axis turn (commit 12e6f4f), and 0.098, 0.094 and 0.081 dB before the phases (run of
dc58d84 below).

| Figure (qam_table) | ss_cold | tt | ff_hot |
|---|---|---|---|
| Trim found, half cell | 14, on | 14, on | 14, on |
| Cross-axis turn, degrees (cross_deg) | 6.28 | 7.79 | 8.59 |
| EVM through the reset table, % (evm_reset_pct) | 4.352 | 5.501 | 6.675 |
| EVM through the table found, % (row qam_table_model, at most 2.5) | 1.556 | 1.769 | 1.164 |
| EVM through the tt table, % (evm_tt_table_pct) | 2.332 | 1.769 | 2.334 |
| Symbol errors, reset, found and tt table | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Mean output power, reset table, dBm | 7.939 | 8.840 | 9.140 |
| Mean output power, table found, dBm | 7.345 | 8.431 | 8.538 |
| Mean output power, tt table, dBm | 7.526 | 8.431 | 8.734 |
| Level taken, of the reach | 0.945 | 0.990 | 0.950 |
| Quantisation floor, % (evm_quantisation_pct) | 0.206 | 0.400 | 1.085 |

The tt run is the one whose table is committed, so its tt table is the table found; that
run itself read the table committed before it, at 2.554 %. The EVM of the table found in
ngspice equals that of the search in Tcl (evm_search_pct) to the third decimal at every
corner, which checks that the search computes what lah_env does. The table costs 0.4 to
0.6 dB of mean output power against the reset table. On transistors the tt table reads
2.279 % at tt (row qam_transistor), 1.993 % at ss_cold and 3.024 % at ff_hot (16-QAM on
transistors).

The turn at 2.7 V (qam_table, 7.79 degrees) and at 2.4 V (model_agree, 8.10 degrees) differ
at tt by the supply alone, since both fit the same steps of model_load.

Before the cross-axis turn (commit 67ff3d2), the tables found read 1.566, 1.589 and 1.356 %
on the model at ss_cold, tt and ff_hot, and the tt table of that model read 4.377 % on
transistors at tt. The first form of the search, which let the targets' rotation follow the
points chosen in place of trying every degree from -8 to 8 and swept the level to 1.05 only,
found 1.645 %, 1.566 % and 1.356 % (commit 12e6f4f).

qam, the stretch row evm_16qam, read 5.474 % at tt on commit 12e6f4f against 4.886 % on
commit 857cb6a, before the phases were added. On the model card of the tt run of
`make qam-table` on that commit, in Tcl, the reset table reads 4.971 % with neither the
phase tables nor Phi, 5.008 % with the phase tables alone, 5.601 % with Phi alone and
5.474 % with both. The model with the cross-axis turn reads 5.501 % through the reset table
at tt (qam_table above). On transistors the reset table reads 6.647 % at tt.

The model's best table stays well above the quantisation floor, because the whole-code grid
meets a compressed and turned constellation. At the inner level one code moves a point by
about 14 degrees, or a quarter of its amplitude. The linear floor, on the other hand, finds a
level at which the grid fits the DACs' own steps.

### Earlier runs

All figures below come from the clean-clone sign-off run of `make test` on commit 3304b28, with
lah_core from its extracted layout.

| Figure (bench) | ss_cold | tt | ff_hot |
|---|---|---|---|
| Full-code output power on transistors, dBm (model_agree, model_load) | 9.669 | 10.190 | 10.054 |
| Full-code output power predicted by the model, dBm (model_agree) | 9.712 | 10.256 | 10.113 |
| Model against transistors, dB (row model_agree, at most 0.5) | 0.043 | 0.066 | 0.059 |
| Fit of G over codes 4 to 13, rms dB | 0.003 | 0.006 | 0.008 |
| g, ohm | 74.4 | 72.6 | 70.8 |
| Asat, V | 15.5 | 4.19 | 2.24 |
| p | 0.43 | 0.67 | 0.88 |

Every row runs at 2.4 V. The full-code power of model_load lies within 0.05 dB of pa's at
every corner, although model_load reaches full code from code 13 and pa from its operating point.
Where the knee is soft, Asat has little meaning by itself, and only the curve over the codes
that the transmitter uses is fitted.

In the clean-clone sign-off run of commit dc58d84, with the redrawn current return, the
retuned board and the wider trim, model_agree read the model against the transistors within
0.098, 0.094 and 0.081 dB at ss_cold, tt and ff_hot (full-code power on transistors 10.227,
10.611 and 10.402 dBm), and qam read 4.9 % at tt.

The trim was widened after the run of 3304b28 (Trim span at the output). On commit ac931de, model_agree
at 2.4 V read the trim span at the output (row trim_span_output, at least 3.2 dB) as 3.58 dB at
ss_cold, 3.44 dB at tt and 3.35 dB at ff_hot, against 2.95, 2.82 and 2.75 dB in the run of
3304b28. The same runs read the model against the transistors within 0.044, 0.067 and
0.070 dB (`signoff sim signoff/lahstack.toml model_agree` at each corner, lah_core
extracted).

On the model at ss_cold, the cal row read 0.075 dB after the calibration in the worst of 30
samples, against 0.36 dB before it (Calibration over mismatch). trim_step swept the true I/Q
ratio across the steps from trim 1 to 2, 15 to 16 and 29 to 30, eight points a step. The worst
residual was 0.060 dB, 0.97 of its allowance of half the local step plus the band, at the
lowest point of the first step, where the band clears the bit and the search ends one code
down. qam read 4.3 % EVM for 16-QAM at tt (levels 1 and 3 as codes 5 and 15, trim found 14).

With the wider trim of commit ac931de, trim_step at ss_cold and 2.4 V (`signoff sim
signoff/lahstack.toml trim_step --corner ss_cold`) read a worst residual of 0.066 dB, 0.994 of
its allowance, at the lowest point between trims 15 and 16. The band (0.0076 dB) just
exceeds 0.0625 of the step there (0.117 dB), so the search again ends one code down and the
half cell leaves 0.5625 of a step. Whenever the band clears such a point, the allowance of half
a step plus the band exceeds 0.5625 of a step, so this case stays below 1 and nears it as the
step nears 16 times the band. cal at ss_cold over samples 1 to 30 read at most 0.107 dB
after the calibration (sample 14), against at most 0.37 dB before it, with trims 12 to 16
(`signoff sim signoff/lahstack.toml cal --corner ss_cold --samples 30 -j 2`). qam was not run
on the wider trim.
