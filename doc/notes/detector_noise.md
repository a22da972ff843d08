# Detector noise against the calibration budget

## What failed

The calibration budget allotted 0.02 dB to the noise of the holds, preamp and comparator. The
.noise estimate of the detector path at ss_cold (bench noise_detector, schematic) put the
noise of the difference of the two holds, sampled 40 ns apart, at 656 uV rms. At the hold
gain of about 15.8 mV/dB that was 0.043 dB rms, or 0.128 dB at three sigma, and the
worst-case sum of the budget came to 0.283 dB against 0.2 dB.

## Cause

Most of it lay between 1 and 30 MHz. We split the hold spectrum by device in a copy of the
noise_detector deck that prints every contribution, weighted as the post script does for two
samples 40 ns apart:

| Source | rms at the holds (uV) |
|---|---|
| Reference diode xmdiode (then W 2.5 um, L 0.5 um), 1/f part | 513 |
| Reference diode, channel noise | 348 |
| Reference diode, total | 620 |
| Each pair sink | 111 |
| Resistor between the cascode gates and the sink reference (xrsink) | 102 |
| Resistor between the pair and cascode gates (xrcasc) | 50 |
| Tap resistor of hold A | 45 |

The sinks copy the diode ten times, and every one of these sources moves both pair currents
together. The max detector follows the common mode of drain_p and drain_m one to one, so
none of it is rejected. The sink gate MIM sat on the diode's 1/gm of about 5 kohm, which put
its corner near 40 MHz, above the band that matters.

## Fix

- A 0.96 Mohm res_high_po (W 0.35 um, L 960 um) now runs from the diode (node vref) to the
  pair sink gates (vmirror), which carry a 2.1 pF MIM. With the gate capacitance of the
  sinks the pole is near 60 kHz. Noise that slow is the same in both holds and cancels in
  their difference. For a given MIM a longer resistor is quieter, since its noise above the
  pole falls as 1/(R C^2).
- The diode, the pair sinks and the envelope sink are 1 um long instead of 0.5 um, for less
  1/f noise: W 5 um, W 52 um (4 fingers) and W 26 um. The sink width and xrsink, now
  16 kohm, keep the sink current and drain voltage of the old detector (see Hold level with
  the 1 um sinks).
- The envelope sink stays on vref. On the filter node it coupled the envelope steps through
  its Cgd into a node that takes microseconds to recover, and the envdet settling figures
  were more than twice those below.
- A timer shorts the filter for about 0.5 to 0.6 us after vdd_lo rises (see Start-up of the sink
  reference filter).

The poly resistors make noise in .noise (body thermal noise appears per resistor), and the
filter resistor itself adds 30 uV.

## Results

Schematic, ss_cold, noise_detector and the same per-device copy:

| Source | Before (uV) | After (uV) |
|---|---|---|
| Reference diode | 620 | 51, through the envelope sink |
| Each pair sink | 111 | 93 |
| xrsink | 102 | 17 |
| xrcasc | 50 | 17 |
| Filter resistor | | 30 |
| Tap resistor of hold A | 45 | 45 |
| Hold difference, 40 ns apart (hold_diff_uv) | 656 | 170 |

The noise of the decision at the holds, with the preamp, clamp and comparator terms of the
Calibration budget (section Noise estimate), falls from 673 to 228 uV rms, which is
0.043 dB at three sigma. The worst-case sum of the budget becomes 0.198 dB. Nearly all of the
rest is now the own noise of the two pair sinks (81 uV channel and 46 uV 1/f each).

The detector rows, before and after, each from one `signoff sim` run of the configuration
(schematic of lah_envdet, the transmitter at code 12 for the drain amplitude):

| Figure | ss_cold before | ss_cold after | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| envdet.cmrr_db (at least 20) | 34.4 | 24.6 | 45.1 | 25.0 | 49.4 | 26.0 |
| envdet.gain_mv_per_db | 16.38 | 16.76 | 18.29 | 18.89 | 18.51 | 19.16 |
| envdet.settle_up_mv | -0.119 | 0.239 | -0.056 | 0.261 | -0.008 | 0.423 |
| envdet.settle_down_mv | 0.081 | 0.390 | 0.044 | 0.329 | 0.009 | 0.378 |
| envdet.ripple_mv | 0.088 | 0.213 | 0.158 | 0.279 | 0.305 | 0.460 |
| envdet.power_envdet_mw | 0.685 | 0.662 | 0.977 | 0.971 | 1.345 | 1.372 |
| envdet.hold_level_v | 0.313 | 0.338 | 0.460 | 0.466 | 0.612 | 0.594 |
| decide.wrong | 0 | 0 | 0 | 0 | 0 | 0 |
| decide.preamp_gain | 24.64 | 24.52 | 26.15 | 26.13 | 26.71 | 26.73 |
| decide.residual_uv | 0 | 0 | 0 | 0 | 0 | 0 |
| decide.flip_uv | -7.8 | -7.8 | 7.8 | 7.8 | 7.8 | 7.8 |
| decide.comparator_uv | -7.8 | -7.8 | 7.8 | 7.8 | 7.8 | 7.8 |
| decide.tie_offset_mv | 7.4 | -17.2 | -7.0 | -13.1 | -31.2 | -13.4 |

The settling and ripple figures grew because the configuration accepts a current error of
1 nA at every node, and the filter node integrates it over its time constant of about 2.6 us.
In the envdet waveform the filter node creeps by about 1 uV/ns while the drive is steady. A
copy of the envdet deck at ss_cold with reltol 1e-4, vntol 0.1 uV, abstol 1 pA and trtol 7
keeps that node within 20 uV and reads settle_up_mv -0.098, settle_down_mv 0.076,
ripple_mv 0.073 and cmrr_db 27.7, close to the old detector. The loss of common-mode
rejection is real, though. A common-mode drive of 0.8 V a side pulls the filter node by about
1 mV, which it keeps for microseconds.

The whole transmitter at tt (txrun, lah_core from its extracted layout, the other blocks
schematic) calibrated with the new detector in 919.2 ns to trim code 14, with iq_after_db
0.030 and no symbol errors. The last run of the whole schematic with the old detector read
919.2 ns, code 14, 0.026 dB and no errors. txrun was not repeated with the old detector on
the extracted core, so the two balance figures do not isolate the detector.

Other variants we ran on the way, all schematic at ss_cold:

| Variant | hold_diff_uv | Other result |
|---|---|---|
| 125 kohm and 5 pF filter, 0.5 um devices | 192 | |
| 125 kohm and 5 pF, 1 um devices, envelope sink on the filter node | 165 | cmrr_db 35.5, settle_up_mv -0.30, but 2.6 to 3.7 us to start up |
| 0.5 Mohm and 4 pF, 1 um devices | 161 | needs a 4 um bypass, 1.0 us to start up at ss_cold and ff_hot |
| 0.96 Mohm and 2.1 pF, envelope sink on the filter node | 160 | cmrr_db 23.0, settle_up_mv 0.61, settle_down_mv 0.76 |
| 0.96 Mohm and 2.1 pF, envelope sink on vref (this netlist) | 170 | the tables above |

The fourth line is the only other one run through the configuration (noise_detector, envdet
and decide at ss_cold), and the final runs have since overwritten its folders. The rest come
from copies of the decks in build/noise/dev.

## Runs

| Figure | Run |
|---|---|
| hold_diff_uv before | `signoff sim benches/mc.toml noise_detector --corner ss_cold`, the run of the Calibration budget |
| hold_diff_uv after | the same, `--out build/noise/after_noise_ss_cold` |
| envdet and decide rows | `signoff sim signoff/lahstack.toml envdet --corner X` and `decide --corner X --samples 0`, into build/noise/before_* and build/noise/after_* |
| txrun | `signoff sim signoff/lahstack.toml txrun --corner tt --out build/noise/after_txrun_tt` |
| per-device split, tight-tolerance envdet, start-up | copies of the decks in build/noise/dev |

## Limits of these results

- Everything is schematic. The detector is not drawn.
- The noise is a .noise estimate at an operating point without drive.
- The decide runs above had no mismatch. mc_detector has since been rerun with this detector
  (`make mc SEEDS=30`): band 0.034 dB at worst, mean hold gain 15.6 mV/dB, and a hold
  asymmetry of 260 uV on average, against 38 uV with the old detector. With the comparator
  noise simulated as well, the budget sums to 0.195 dB worst case (Calibration budget).
- In the table above cmrr_db keeps 4.6 dB above its limit at ss_cold, against 14 dB before.
  envdet now runs at abstol 1e-12 and vntol 1e-7, and the clean-clone run read 28.2 dB there.
