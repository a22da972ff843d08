# Drawn core

The RF core lah_core is drawn by one Magic script, `layout/lah_core.tcl`, from the sky130A
device generators, and `make layout` writes `build/gds/lah_core.gds`. The cell is 239.7 by
374.5 um (89,758 um2), most of it the DAC array. `doc/lah_core.png` is its plot, made by
`layout/lah_core_png.py`.

## Floor plan

From the bottom up:

- The four DAC arrays (cell lah_dacs) with their bit inputs, vbi, vbq, vdd_lo and vss on the
  bottom edge and the outputs sip, sim, sqp and sqm on the top edge.
- Beside each array, a switch column of slices, one for each bit and one for the keep-alive.
  A bit's pass devices and pull-down meet on the m2 track sk, and its gate resistor
  (res_high_po, 0.6 um long, from the kit's generator without a guard ring) lies along the
  slice over the top track gk, which runs on to the gate line's riser. Both heads drop on m1
  to their tracks, so the resistors made the columns taller and not the cell wider. These
  paths carry no DC, only each line's gate charge. On bit 3 that is at most about 5 mA for a
  nanosecond, 0.14 mA on average and 0.6 mA rms with the line turning on or off once every
  40 ns symbol, against 0.64 mA average and 1.4 mA rms for the 0.23 um met1 drops
  at the kit's limits (2.8 and 6.1 mA/um at 90 C) and 0.29 mA average for a via1. In Magic's
  resistive netlist of commit 39dd8cd the heads join their nets through 3 to 22 ohm at the
  switch node and 15 to 88 ohm at the gate line, Magic's one-point contact figure, on top of
  the 94 to 889 ohm of the resistors. The benches simulate the capacitance-only netlist, so
  that resistance is not in their figures.
- A routing channel. Each DAC output comes down from the mixer on m2, runs along its own m3
  track (6 um wide) and drops to its pin on m4. The three levels never share a metal, so the
  channel routes whatever order the pins come in; the script reads the pins from their labels.
- The mixer octet as two quads of 64 fingers (6 by 0.15 um), I to the left of the axis and Q to
  the right. The strips repeat in the order source+, np, source-, nm, so the two FETs of a
  pair share every drain strip. Even fingers take the + LO phase from their bottom contacts and
  odd fingers the - phase from the top, and each LO line is driven from the outer end of its
  quad, where its port sits.
- The np band on m2 and the nm band on m3, each 5 um tall, across both quads.
- Over the odd-finger gate bar of each quad, the m2 alternates between nine np risers (1.08 um)
  and eight nm pads tied by via2 to the nm sheet, so that both LO phases couple alike to np and
  nm (Sign pairs on the extracted core).
- The stacked pairs, M3 under M4 on each side, the m side mirroring the p side. Sources leave
  each FET downwards and drains upwards on m2 sheets as wide as the FET (11.9 um), so the 16 mA
  of each side runs straight up from np to outp. midp and midm are the m2 sheets between the
  tubs, and outp and outm leave on m2 through the top of the vss ring.
- Outboard of each stacked FET, its gate feed (res_high_po, 0.35 by 3.5 um) and gate MIM.
  vg1 and vg2 cross the axis on m5. The MIM bottom plates go to the ring on m3.
- A vss ring of p-tap, li, m1 and m2 round the whole cell. Its top side is m1 only, so the
  drains can cross it on m2. The mixer guard rings tie to it on m1.
- Over the whole DAC cell, an m4 and an m5 sheet carry the DAC current down to the vss pin,
  an m4 and m5 bar along the bottom edge (Current return).

## Stacked FET tubs

Each stacked FET (24 fingers of 10 um) sits in a p-well hole of 13.9 by 12.8 um (178 um2,
perimeter 53.4 um) inside 16.0 by 14.9 um of deep n-well (238 um2, perimeter 61.8 um). The
n-well ring is 1.45 um wide with an n-tap ring tied to the FET's drain along the top. The
p-well guard ring ties to the source strips at both ends of the FET through li. The well
diodes in lah_tx carry these drawn sizes.

## Ports and probes

Every port of the schematic is labelled on metal in the top cell. The DAC ports are labelled
again on their own pins. The inner nets sip, sim, sqp and sqm are labelled on their channel
columns, and the stack gates g1p, g1m, g2p and g2m on their gate connectors. The benches
probe them as v(xtx.xcore.g1p) and so on, on the schematic and on the extracted core alike.

## Current return

The DAC units return up to 15 mA at full code (21.4 mA of stack current at ff_hot, 3.0 V and
trim 31), and each unit loses about 1.4 % of its current for every mV that its source rises
(gm/Id 14 at ss_cold). The return is drawn for a rise of at most 0.1 ohm times the stack
current at any transistor of the core.

- Each unit's three source strips are widened to 0.6 um of m1 over the whole finger, and each
  drops through a via1 column into its row's vss band (m2, 6.4 um tall).
- Every row band (114 um long) and the bottom bar of the DAC cell (m2, 8 um tall, the cell's
  full width) carry a strap stack: an m3 strip of the same size with via2 and via3 arrays over
  all of it, and a via4 array under the sheets.
- An m4 and an m5 sheet cover the whole DAC cell (219.7 um wide, from the bottom bar to 4.5 um
  below the cell's top edge, where the DAC outputs take their via stacks down their buses).
- The switch columns' vss buses (m1, 3 um) are doubled on m3 and tied to the sheets along
  their length, and every slice's vss track (m2, 0.4 um) is doubled on m3 through a via2 strip.
- The vss pin is an m4 and m5 bar as wide as the DAC cell along the bottom edge, joined to the
  ring's bottom side by a via stack. Magic ties the core's port to the one label, so the label
  sits on the axis at the bottom edge, where the supply bus arrives, and no other vss label is
  drawn in the core or the DAC cell.

`make extract` also writes Magic's netlist with the wiring's resistance
(`build/extracted/rc/lah_core.spice`, through `benches/rc.toml`, about 74,100 resistors).
signoff reduces each net of it to a dense mesh between the transistor terminals, and Magic
joins each terminal to that mesh through the resistance that it finds from one point through
the diffusion and one contact (about 190 ohm on a unit finger, where the drawn finger has some
65 contacts in parallel). That lump alone lifts a unit's source terminal by about 5 mV at
ss_cold. The bench therefore reads the wiring at each terminal as the conductance-weighted
mean of the wiring nodes that the terminal joins, leaving out its joins to other terminals,
and prints the highest terminal beside it (contact_rise_mv) without a limit.

### The DC return bench

rc_return (`benches/rc_return.tcl`, row vss_return) solves the whole transmitter at DC with the
LO at rest at zero code, I+ alone at 15, Q+ alone at 15 and both at 15, once on the
capacitance-only core and once on the resistive one. With both at 15 it prints the highest
rise of the vss wiring above the pin at any transistor terminal, over the stack current
(return_ohm). Beside it, without limits, it prints the loss of full-code current and the I/Q
coupling that the resistance adds. With the LO at rest the DAC drains sit near 0.12 V and the
units near triode, so those two figures overstate the loss at RF.

Every Newton iteration factors that dense mesh, so the bench thins it before the solve. It
drops the resistors above 10 kohm (about 54,700 of 74,100), and it takes out the 216 shorted
dummies with the 524 terminal nodes that only they use, which are eliminated from the mesh by
the star-mesh transform, exact at DC. At ss_cold with I+ and Q+ at 15, one operating point
of the whole netlist read 0.9174 mV of wiring rise at 10.4828 mA of stack current (126 s, 34
Newton iterations), against 0.9221 mV and 10.4820 mA with the resistors above 10 kohm
dropped (23 s), and the same to four digits with the dummies taken out as well (13.5 s). The
figure errs upward by 0.5 %. At ss_cold Newton converges in about 35 iterations. At tt
Newton alone had not converged after 250, and gmin stepping takes about 140 more, so Newton
is limited to 50 iterations before the bench falls back to it.

| Figure (rc_return, clean-clone run of commit dc58d84) | ss_cold | tt | ff_hot |
|---|---|---|---|
| Wiring rise over stack current, ohm (row at most 0.1) | 0.0880 | 0.0748 | 0.0737 |
| Wiring rise at the worst terminal, mV | 0.922 | 1.190 | 1.328 |
| Stack current with I+ and Q+ at 15, LO at rest, mA | 10.48 | 15.91 | 18.00 |
| Highest terminal, contact lump included, mV | 5.75 | 8.73 | 9.89 |
| Loss of I+ full-code current to resistance, % | 13.2 | 6.9 | 5.7 |
| I/Q coupling with resistance, capacitance only, % | 1.11, 0.87 | 0.57, 0.19 | 0.44, 0.11 |
| CPU time of the four points on the resistive core, s | 92 | 212 | 285 |

The worst terminal is a keep-alive of the I DACs in the left switch column, whose own 0.1 mA
runs through its slice. The worst unit sits about 0.2 mV lower. Before the redraw, on the core
of commit 9235bfb, a first form of the bench that took the highest vss node, contact lumps
included, read 45.4 mV (6.98 ohm), a loss of 47 % of full-code current and 17.7 points of
added coupling.

The planted fault strap_vias (tests/faults/strap_vias.patch) leaves out the via2 arrays of the
strap stacks. Every band still reaches vss through metal1, metal2 and the ring, so LVS matches,
and row vss_return catches it: 5.12 ohm at every corner in the clean-clone run of dc58d84.

### Output power with resistance

`make pex-rc` runs pa cut to 40 ns and read over its last 20 LO cycles at ss_cold and 2.4 V,
once on each netlist of the core (`benches/pexrc.toml`, bench pa_rc, outside CI).

| Core netlist (pa_rc, `make pex-rc` on commit b8127dd) | Output power, dBm | Drain efficiency, % | Stack current, mA |
|---|---|---|---|
| Capacitance only | 10.291 | 28.68 | 15.54 |
| With the wiring's resistance, resistors above 10 kohm dropped | 9.953 | 28.47 | 14.48 |

The resistive core reads 0.34 dB below the capacitance-only one. The stack current falls by
6.8 % and the efficiency by only 0.2 points, so the loss is DAC current. At 1.4 % a mV that is
about 5 mV at the units' sources, which is the size of the contact lump that Magic puts at
every terminal, where the wiring itself rises about 1 mV, so most of the gap is likely that
lump. This was not separated by a run. The resistive transient took 1,272 CPU seconds and the
whole target 1,428 s, on a machine that was otherwise nearly idle. A run of the same deck on the
whole resistive netlist was stopped after 101 CPU-minutes, before it finished. On the core of
9235bfb the review of the as-built transmitter (G1 in Design review) read 3.95 dBm with
resistance against 9.72 dBm without.

## Current density

Average currents at the worst corner (ff_hot, 3.0 V, full code, Q at trim 31: 21.4 mA of stack
current from pa_trim31, so 10.7 mA a side and about 11.6 mA in Q+), against the kit's limits
(technology LEF of sky130_fd_sc_hd, average current at Tj 90 C: m1 and m2 2.8 mA/um, m3 and
m4 6.8, m5 10.17; via1 0.29 mA a cut, via2 and via3 0.48, via4 2.49). Cut counts are read
from the GDS.

| Path | Drawn | Current | Density | Limit |
|---|---|---|---|---|
| Unit source strip | m1, 0.6 um | 0.26 mA | 0.43 mA/um | 2.8 |
| Unit source strip to band | via1, 19 cuts | 0.26 mA | 0.014 mA/cut | 0.29 |
| Row band to sheets | via2 and via3, about 4,200 cuts; via4, about 210 | 4.6 mA | under 0.03 mA/cut | 0.48, 2.49 |
| vss sheets and pin | m4 and m5, 219.7 um | 21.4 mA | 0.10 mA/um | 6.8, 10.17 |
| Keep-alive vss track | m2, 0.4 um, with m3, 0.6 um | 0.15 mA | 0.38 mA/um | 2.8 |
| DAC out band, three units of Q+ | m2, 3 um | 2.3 mA | 0.77 mA/um | 2.8 |
| DAC output bus | m1, 6 um | 11.6 mA | 1.93 mA/um | 2.8 |
| DAC output pin | via1, 216 cuts; via2 and via3, 126 | 11.6 mA | 0.054; 0.092 mA/cut | 0.29; 0.48 |
| DAC output drop and track | m4 and m3, 6 um | 11.6 mA | 1.93 mA/um | 6.8 |
| Mixer source column | m2, 15.35 um | 11.6 mA | 0.76 mA/um | 2.8 |
| Mixer source strip (two fingers) | m1, 0.29 um; via1, 3 cuts | 0.72 mA | 1.7 mA/um; 0.24 mA/cut | 2.8; 0.29 |
| np risers of a quad | m2, 9 x 1.08 um | 5.9 mA | 0.60 mA/um | 2.8 |
| np band | m2, 5 um | 5.9 mA | 1.18 mA/um | 2.8 |
| nm band | m3, 5 um | 5.9 mA | 1.18 mA/um | 6.8 |
| Stack source, mid and drain sheets, outp, outm | m2, 11.9 um | 10.7 mA | 0.90 mA/um | 2.8 |
| Stack FET strip (two fingers) | m1, 0.29 um; via1, 14 cuts | 0.89 mA | 1.5 mA/um; 0.064 mA/cut | 2.8; 0.29 |

The mixer's source strip vias are the closest to their limit, at 83 %. Before the redraw each
DAC output pin had 36 via1 cuts, 0.32 mA a cut at this current, over the limit.

## Extracted results

Capacitance only is extracted for every bench but rc_return and pa_rc (parasitics "c").

| Net | Extracted capacitance, fF |
|---|---|
| outp, outm | 123.3, 123.3 |
| midp, midm | 200.3, 200.3 |
| np, nm | 252.5, 261.7 |
| sip, sim, sqp, sqm | 814.0, 791.7, 781.1, 777.7 |
| gip, gim, gqp, gqm | 19.4, 20.0, 19.4, 20.0 |
| stack gates, lower and upper | 40.2, 26.3 |

The sheets over the DAC cell add about 100 fF to each DAC output (700.7, 693.2, 676.5 and
678.7 fF before the redraw).

In the clean-clone `make test` of commit 39dd8cd, `signoff run signoff/lah_core.toml` (DRC, LVS,
extraction, pa at each corner and 2.4 V, and the layout fault) ended in SIGNOFF PASS:

| Corner | Output power, dBm | Drain efficiency, % |
|---|---|---|
| tt | 10.77 | 28.03 |
| ss_cold | 10.20 | 28.30 |
| ff_hot | 10.61 | 25.09 |

The same benches in `signoff/lahstack.toml` at tt, with lah_core extracted and the other
blocks as schematics (`signoff sim signoff/lahstack.toml BENCH --corner tt`), against the
same runs with `--schematic`:

| Figure (bench) | Schematic | Extracted core |
|---|---|---|
| Output power at 2.4 V, dBm (pa) | 10.14 | 10.23 |
| Drain efficiency at 2.4 V, % (pa) | 24.86 | 25.35 |
| Output power at 3.0 V, dBm (pa) | 10.53 | 10.81 |
| Drain efficiency at 3.0 V, % (pa) | 20.83 | 22.24 |
| Supply power at 3.0 V with the LO drivers, mW (pa) | 77.74 | 77.76 |
| Peak Vds, full code, 3.0 V (stress_full) | 1.562 | 1.520 |
| Peak Vgd, full code, 3.0 V (stress_full) | 1.275 | 1.297 |
| Peak Vds, zero code, 3.0 V (stress_zero) | 1.006 | 0.997 |
| Peak Vgd, zero code, 3.0 V (stress_zero) | 1.064 | 1.076 |

Output power and efficiency rise on the extracted core rather than fall. The wiring
capacitance of the drawn core accounts for the whole gap, most of it on the four DAC outputs,
and the devices for about 0.01 dB in the other direction (Extracted core above its schematic,
which gives the runs). Two schematic runs of pa at tt had lumped the capacitance onto vss,
which costs power: with 123 fF added to each drain the core gave 10.10 dBm and 24.62 % at
2.4 V, and with the capacitance of every net in the table but the stack gates lumped to vss
10.03 dBm and 24.25 %. The schematic column above predates the drawn junction areas now in
spice/lah_core.spice, which add 0.003 dB at 2.4 V and 0.004 dB at 3.0 V. The loss in the
wiring itself is not simulated.
