# Stack stress when the codes step

## What failed

code_step at ss_cold, with vdd at 3.0 V and vdd_lo at 1.98 V, read 2.125 V of Vds on M4 after
I+ and Q+ stepped from 0 to 15 at trim 31, and 2.055 V at trim 14, against 1.98 V (row
vds_step_3v0). The hand-over from I+ to I- read 1.997 V (row vds_sign_3v0), and the pads
peaked at 5.563 V against the 5.5 V of the clamp diodes (row pad_peak_step). tt with vdd_lo at
1.98 V read 1.961 V and 5.482 V, and every case with vdd_lo at 1.62 V held. These are the
runs of commit 9f34bba on the extracted core. stress_full and pa_trim31 never showed it,
because they hold their codes from time zero, and the locked ss_cold corner puts vdd_lo at
1.62 V.

## Cause

Decks with one transition each (outside the project, the same drive and board as code_step,
the extracted core of commit 9f34bba at ss_cold, 3.0 V, vdd_lo at 1.98 V, trim 31) showed two
effects.

- The gate switches of a whole array closed in about a nanosecond. With vdd_lo at 1.98 V the
  lvt pass nfet, whose gate comes straight from the pin, has 1.2 V of drive against 0.8 V at
  1.62 V. The 13.5 pF of gates then came out of vbi and vbq at once, which fell to 0.4 V and
  dragged the follower's gate node (topi) down through the follower's own 5.6 pF or so of
  gate. topi recovered with overshoot, so vb sat 25 to 30 mV high from 4 to 7 ns after the step. At
  1.4 % of unit current a millivolt, the differential drain swing overshot its final
  amplitude by some 15 %.
- The current edge rang the output network on its own. With 1 nF on vb, which kept it from
  overshooting, the schematic still read 1.99 V.

## Fix

- Each bit line reaches its switches through a res_high_po, 0.6 um long, whose width doubles
  from bit to bit with the line's units (0.69, 1.41, 2.85 and 5.73 um). With 0.9 pF of gate a unit, the
  line time constant is then about 0.8 ns at ss_cold and 0.65 ns at ff_hot, the units turn on
  over some 3 ns, and the gate charge comes out of vb gradually.
- The vb followers and their replicas went from L = 0.5 um to 0.25 um at the same W/L. A
  series resistor lets a line trail vb, and with the old follower the line was still
  following its recovery 15 ns after a step. The shorter follower puts a quarter of the gate
  on topi, and vb recovers within 0.1 mV in about 12 ns.

## Attempts

Each was run on the extracted core of commit 9f34bba with the resistors written into its
netlist and lah_trim changed as listed, dac_step at ss_cold and the single-transition decks at
ss_cold and 1.98 V.

| Change | Step, V | dac_step, % |
|---|---|---|
| Resistors alone, 0.7 to 1.5 ns | 1.83 to 1.93 | 0.92 to 1.55 |
| Resistors of 1 ns with 5 to 40 pF on vb or on topi | | 0.03 to 5.6 |
| Resistors of 0.8 ns and pass devices twice as wide, follower at L 0.35 um | | 0.27 |
| Resistors of 0.8 ns, follower at L 0.35 um | | 0.37 |
| Resistors of 1 ns with a flipped voltage follower for vb | 2.69 | 0.05 to 0.07 |
| Resistors of 0.8 ns, follower at L 0.25 um (kept) | 1.86 | 0.01 to 0.08 |

With 20 pF on topi the error crossed zero 15 ns after the step and read 0.77 % 5 ns later.
The flipped follower sourced so hard at 1.98 V that vb overshot by 0.29 V, and its offset
moved by 2 to 5 mV. A follower whose drain current a pfet mirror repeats into vb held dac_step
at 0.03 % but moved the offset by up to 50 mV at ff_hot.

## Results

In the clean-clone run of commit 39dd8cd (extracted core), worst over vdd_lo at 1.62 and
1.98 V and trims 14 and 31:

| code_step | ss_cold | tt | ff_hot |
|---|---|---|---|
| Vds after the step, V | 1.852 | 1.732 | 1.753 |
| Vds after the hand-over, V | 1.890 | 1.788 | 1.758 |
| Vgd after either, V | 1.340 | 1.416 | 1.477 |
| Pad peak, V | 5.247 | 5.256 | 5.211 |

dac_step read 0.024 % in the same run. The trim bench (schematic, `signoff sim benches/blocks.toml
trim`) reads the follower offset at -3.3, +3.1 and +8.5 mV at ss_cold, tt and ff_hot on commit
7979b68, against -3.2, +0.8 and +4.3 mV with the old follower on commit 92e3757, so the DAC full scale is unchanged at ss_cold and rises by about 3 % at tt and 5 %
at ff_hot. The offset now depends a little on the follower's own current, and the trim span
at the output fell from 3.32 dB (clean-clone run of 13f3a2c) to 3.23 dB at ff_hot (row
trim_span_output, at least 3.2). The shorter follower also mismatches more: the worst of 30
samples before the calibration rose from 0.364 to 0.481 dB, and after it read 0.071 dB (the
same two runs).
