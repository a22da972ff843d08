# Calibration detector

The detector chain turns the 915 MHz drain swing into two held levels and decides which one is
larger. lah_envdet divides each drain by about 5 with MIMs, amplifies outp - outm in a
degenerated nfet pair with cascoded sinks, and takes the peak of the two pair outputs with nfet
source followers into one envelope node. The pair sinks take their gate bias from a
reference diode through a 60 kHz RC filter, because the unfiltered reference put most of the
noise on the holds. A timer shorts the filter for the first 0.5 to 0.6 us after vdd_lo rises,
when vdd_lo rises quickly. On a slow ramp the timer follows vdd_lo and does not fire, and the
filter settles in about 20 us. Two RC poles remove the 1.83 GHz ripple, and CMOS
switches copy the result onto hold A (ha) or hold B (hb). lah_preamp compares the holds in two
resistor-loaded pmos stages that store their own output offset on series MIMs, and lah_sacmp is
a StrongARM latch with an SR latch behind it. Everything runs from vdd_lo. In a full-code run
at ff_hot (1.9 V a side at 3.0 V) every node of lah_envdet stayed between vss and vdd_lo.

## Levels

The pfet_01v8 threshold is near 1.1 V at ss_cold, so a CMOS switch at mid-rail barely conducts
on a 1.62 V rail. We therefore keep the holds low, where the nfet of each switch is strong, and
use pmos input pairs with the body on the common source. The tie reference of the preamp is a
weighted sum of vdd_lo and a pfet diode drop, which follows the hold level over corners. The
comparator inputs are clamped at 0.8 of vdd_lo, where the pfet of the clamp conducts.

| Corner | Code-12 drain amplitude a side (V) | Hold level at code 12 (V) | Tie level minus hold level (mV) |
|---|---|---|---|
| ss_cold | 0.802 | 0.338 | -17.3 |
| tt | 0.900 | 0.466 | -13.2 |
| ff_hot | 0.950 | 0.594 | -13.5 |

The levels come from the decide runs of the clean-clone `make test`, where each corner drives
the drains with the amplitude of its own code-12 transmitter run (extracted core).

## Ports

| Block | Port | Level | Function |
|---|---|---|---|
| lah_envdet | outp, outm | vdd plus up to 1.9 V peak | Stack drains, through 52 fF each |
| lah_envdet | sa, sb | 0 or vdd_lo | Hold A or hold B tracks while high |
| lah_envdet | ha, hb | 0.3 to 0.6 V | Hold MIMs of 1.16 pF |
| lah_preamp | ha, hb | 0.3 to 0.6 V | Connected only while pin is high and az is low |
| lah_preamp | az | 0 or vdd_lo | Auto-zero while high, inputs tied to the tie reference |
| lah_preamp | pin | 0 or vdd_lo | Compare while high |
| lah_preamp | outp, outm | 0.8 of vdd_lo during az | Series MIM outputs to the comparator |
| lah_sacmp | inp, inm | 0.8 of vdd_lo | Comparator inputs |
| lah_sacmp | cclk | 0 or vdd_lo | Precharge while low, decide on the rising edge |
| lah_sacmp | q, qb | 0 or vdd_lo | q is high when inp > inm, held until the next rising edge |

Every block has vdd_lo and vss as its last two ports. The switch and clock drivers are inside
each block, so the logic drives one minimum inverter on each control input.

## Timing

A bit takes eight cycles of 20 ns, as in the Calibration section of the Lahstack architecture. The holds track
for a whole cycle, one cycle after their DAC switch. az is high in cycles 1 to 3 and 5 to 7,
and pin is high in cycles 0 and 4. cclk rises 10 ns into cycles 0 and 4 and may fall at the end
of the cycle. At ss_cold the preamp output is within 1 % of its final value 9 ns after pin
rises, and the decide bench prints the time from the cclk edge to q crossing mid-rail.

The input switches close only when pin is high and az is low, and the tie switches only when
az is high and pin is low. A hold is therefore never connected to the tie reference, even if
the logic moves az and pin on the same edge.

## Results

All figures are from the clean-clone `make test` (`signoff run signoff/lahstack.toml`): the
detector, preamp and comparator are schematics, and the code-12 drive comes from a run of the
whole transmitter with the extracted core at the same corner. The envdet bench drives the
drains from 50 ohm sources at vdd with that amplitude, and loads the holds with the preamp and
comparator. It runs at abstol 1e-12 and vntol 1e-7, because the filtered sink gates turn a nA
of solver error into hold settling. The decide bench presets the holds with .ic at the code-12
level plus and minus half the difference, and presets the SR latch to the wrong answer.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| envdet.cmrr_db | 28.2 | 35.4 | 43.0 |
| envdet.gain_mv_per_db | 16.1 | 18.3 | 18.6 |
| envdet.diff_change_mv | 106.7 | 117.8 | 115.7 |
| envdet.ripple_mv | 0.07 | 0.14 | 0.29 |
| envdet.settle_up_mv | -0.107 | -0.067 | -0.042 |
| envdet.settle_down_mv | 0.068 | 0.029 | -0.007 |
| envdet.step_mv (0.2 dB) | 3.17 | 3.60 | 3.65 |
| envdet.power_envdet_mw | 0.66 | 0.97 | 1.37 |
| decide.wrong | 0 | 0 | 0 |
| decide.preamp_gain | 24.1 | 25.7 | 26.2 |
| decide.decision_delay_ns | 1.04 | 0.71 | 0.58 |
| decide.power_chain_mw | 0.90 | 1.34 | 1.92 |

Over the 10 mismatch samples of decide at ss_cold every case decided right, and the
comparator offset over the preamp gain reached 199 uV (comparator_uv). The comparator's input
pair is 8 x 1 um and its latch nfet pair 4 x 0.6 um, so that the same holds at ss, 85 C and
2.4 V, where the preamp gain falls to about 16 (Comparator offset at the slow, hot crossing).

The settling figures are the hold value 40 ns after a 0.2 dB step of the drain amplitude
(20 ns of waiting, then 20 ns of tracking) against its value 100 ns later. At 15 mV/dB, the
0.5 mV that the chain must resolve is about 0.03 dB. preamp_gain is taken from the holds to
the comparator inputs at the cclk edge, so it includes the charge shared when pin closes.

## Limits of these results

- The corner runs have no mismatch, so residual_uv reads 0 there. The ten mismatch samples
  of the decide_wrong_mismatch row print it, with the flip point and the comparator offset
  over the preamp gain of each sample.
- cmrr_db was not run with mismatch, where conversion of common mode by unequal sides adds to
  what the corner runs show.
- The envelope common-mode rejection is a large-signal figure. The max detector loses a
  small common-mode swing in the follower threshold, so cmrr_db is higher than the
  small-signal rejection of the pair.
- The neutralizing MIMs of the pair were tuned at tt only.
- The drains of the comparator input pair spike about 0.17 V above vdd_lo for some 30 ps at
  the rising edge of cclk (ff_hot).
- The noise of the holds is a .noise estimate (noise_detector): 170 uV rms for two holds 40 ns
  apart at ss_cold, as set out in Detector noise against the calibration budget. The
  comparator's noise is assumed.
- At the slow, hot crossing (ss, 85 C) the preamp gain falls to about 16, and three of ten
  mismatch samples decided a 0.5 mV preset wrong (Comparator offset at the slow, hot crossing).
