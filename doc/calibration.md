# Calibration budget

At each wake the logic searches the 5-bit Q trim so that the I+ and Q+ amplitudes at code 12
agree, and then switches on the half-unit cell so that the result rounds instead of
truncating. The specification holds the I/Q amplitude mismatch after calibration, the worst of
the four sign pairs, to at most 0.2 dB in each of 30 mismatch samples at 2.4 V, the slow
corner and -40 C. This note builds that error from measured terms at ss_cold and 2.4 V.

Every figure below is from ngspice. The sign pairs come from the whole transmitter with
lah_core extracted (its parallel fingers merged, Run time of the extracted core); the trim and
detector figures come from the schematics of lah_trim, lah_envdet, lah_preamp and lah_sacmp.
None of the terms is from the model. The calibration itself runs on the model, and its
results are in The calibration on the model.

## Terms

We split the error after calibration into five terms. Rounding and trim DNL are fixed by the
trim mirror. The band, the noise and the sign pairs differ from sample to sample or from
decision to decision.

| Term | How it enters | Figure (dB) | Run |
|---|---|---|---|
| Rounding | The half-unit cell leaves the residual within the larger of the half step and the step less the half step, at the code found. The largest is at code 0, where the step is widest. | 0.077 | trim (step_max_db 0.154, half_step_lo_db 0.077) |
| Trim DNL | A step wider than its neighbours widens the residual at that code. Widest carry step (01111 to 10000) over 10 samples, 0.127 dB, against 0.121 dB without mismatch. | 0.006 | trim, 10 samples |
| Detector band | Where the two decisions of a bit disagree the bit is cleared, so the result can sit low by the band. Worst of 30 samples. | 0.034 | mc_detector, `make mc SEEDS=30` |
| Noise | Three sigma of the noise on each decision, referred to the holds. | 0.042 | noise_detector and noise_comparator at ss_cold |
| Sign pairs | Nothing trims I- against I+ or Q- against Q+. Worst of the four I/Q pairs once Q+ equals I+, worst of 30 samples. | 0.046 | mc_dac, `make mc SEEDS=30` |

The trim bench reads the step at the DAC units with their drains held at 0.35 V, where the
trim spans 3.81 dB against 3.58 dB at the output. The model's trim table, which model_agree
bends onto the RF current at ss_cold, puts the rounding term at 0.073 dB at code 0 and at most
0.061 dB from code 12 up. Every calibration of the cal bench has ended between codes 12 and 17
(30 samples each on commits 3304b28 and ac931de). The
rounding and DNL figures also come from different codes, so adding them is pessimistic.

The 30 samples of the detector are drawn in their own deck, so detector sample k and DAC sample
k are independent draws. The band comes from the hold asymmetry (mean 260 uV, sigma 54 uV at the
holds) and the comparator offset over the preamp gain (sigma 114 uV), with 29 uV sigma of
preamp residual. The hold asymmetry had a mean of 38 uV before the sink reference was
filtered: the pair sinks now take their gates through the 60 kHz filter, and in this bench the
drive starts at 0 ns, so the sink gates still move between the two tracking windows. The band
takes that as measured. The worst untrimmed sign pair was 0.035 dB and the worst with a
perfect trim 0.046 dB. The review of the first cut had found 0.053 and 0.092 dB with 45 um2
units.

## Budget

| Sum | Rounding and DNL | Band, noise and sign pairs | Total (dB) | Specification |
|---|---|---|---|---|
| Worst case, every term added | 0.083 | 0.122 | 0.205 | at most 0.2 |
| Random terms in root-sum-square | 0.083 | 0.071 | 0.154 | at most 0.2 |

The root-sum-square closes with 0.046 dB to spare, but the worst-case sum is now 0.005 dB over
the specification. It was 0.195 dB before the trim was widened to span at least 3.2 dB at the
output (Trim span at the output), which made every step about a quarter larger. With the
rounding term of the model's table at code 0 the sum is 0.201 dB, and at the codes that the
calibration reaches (12 and up) it is 0.189 dB. The noise term was 0.128 dB at three sigma
until lah_envdet filtered its sink reference, as set out in Detector noise against the
calibration budget. It is now 0.042 dB, still above the 0.02 dB allotted in the plan. The
worst-case sum would need the decision noise at the holds under 0.19 mV rms, against 0.22 mV
now.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is
an estimate from .noise at an operating point without drive. The noise_detector bench runs
lah_envdet, lah_preamp and lah_sacmp in three switch states, writes each output spectrum, and
its post script integrates the power density with the weight 2(1 - cos 2 pi f T) for two
samples taken T apart. Low-frequency noise common to both samples cancels that way.

| Part | State and output | T | rms (uV) | At the holds (uV) |
|---|---|---|---|---|
| Holds | Hold A tracking, v(ha) | 40 ns, A against B | 170 | 170 |
| Preamp | Compare, v(cmpp, cmpm), stored at the end of auto-zero and read at cclk | 10 ns | 3235 | 134 |
| Clamps | Auto-zero, v(cmpp, cmpm), stored once | | 928 | 38 |
| Comparator | First phase of a decision, at its differential input, over the integration window | 296 ps window | 314 | 13 |
| Decision | Root-sum-square at the holds | | | 220 |

The preamp and comparator parts are referred to the holds by the mean preamp gain of the mc
samples (24.2), and the decision noise is turned into dB by the mean hold gain (15.6 mV/dB),
which gives 0.014 dB rms. The noise_comparator bench first runs lah_sacmp in transient from
the cclk edge and takes the window as the time until an output has fallen 0.1 V (296 ps at
ss_cold). It then freezes the latch halfway down that phase (integrating nodes held by
noiseless sources at 1.16 V, outputs at vdd_lo) and runs .noise from the differential input
to the difference of the currents that the input pair pushes into the held nodes. The post
script integrates the input-referred density weighted by sinc^2(pi f T) for that window T,
which is the noise of a current integrated over T and divided by it. Noise of the latch
pairs after the first phase is left out; it is divided by the gain that the first phase has
built. The sink reference of lah_envdet now reaches the pair sinks through a pole near
60 kHz. Most of the hold noise is the own noise of the two pair sinks (93 uV each), which the
max detector passes as common mode, then the reference diode through the envelope sink
(51 uV) and the tap resistor of hold A (45 uV).

## The calibration on the model

The cal row runs the wake calibration itself on the envelope model, with lah_ctrl in d_cosim,
for each of the 30 samples at ss_cold and 2.4 V. The model takes its DAC currents at code 12,
its trim table and its detector band from that sample's transistors (Envelope model). In the
clean-clone sign-off run of commit 3304b28 the worst of the four sign pairs read at most 0.075 dB after the
calibration (mean 0.040 dB), against at most 0.36 dB before it, and every trim found lay
between 12 and 17 (Calibration over mismatch). With the wider trim of commit ac931de, the
same 30 samples read at most 0.107 dB after the calibration (mean 0.040 dB, sample 14 at trim
12), against at most 0.37 dB before it (mean 0.22 dB), and every trim found lay between 12 and
16. In the clean-clone sign-off run of commit dc58d84, with the redrawn core and the retuned
board as well, the worst sample read 0.108 dB after the calibration and 0.364 dB before it
(Calibration over mismatch). The larger steps raised the worst sample from 0.075 dB, still well inside the
specification's 0.2 dB. The mean before the calibration rose by 0.03 dB because trim 16 now
sits further from the balance (Trim span at the output).
The budget adds its terms at their worst, and no sample had all of them at once. The model
leaves out the noise, which the budget holds at 0.042 dB.

## Runs

| Run | Command | Corner |
|---|---|---|
| mc_dac, mc_detector | `make mc SEEDS=30` on commit 466895e | ss_cold, seeds 1 to 30 |
| noise_detector, noise_comparator | `signoff sim benches/mc.toml noise_detector noise_comparator --corner ss_cold --samples 0 --out build/noise/after_comparator_ss_cold` | ss_cold |
| trim | `signoff sim benches/blocks.toml trim --corner ss_cold`, and with `--samples 10`, on commit ac931de | ss_cold |
| model_agree | `signoff sim signoff/lahstack.toml model_agree --corner ss_cold`, on commit ac931de, for the model's trim table | ss_cold |
| cal | the sign-off run of `make test` on commit 3304b28 | ss_cold, samples 1 to 30 |
| cal | the sign-off run of `make test` on commit dc58d84, tabulated in Calibration over mismatch | ss_cold, samples 1 to 30 |
| cal | `signoff sim signoff/lahstack.toml cal --corner ss_cold --samples 30 -j 2`, on commit ac931de | ss_cold, samples 1 to 30 |
| signpair | `signoff sim signoff/lahstack.toml signpair --corner ss_cold --samples 10`, on commit ac931de | ss_cold, samples 1 to 10 |

## Limits of these results

- The band, the noise and the sign pairs were measured before the trim was widened, which
  changed the base mirrors and bias diodes of lah_trim. The noise benches have not been run
  since. make mc ran again on commit 867a747, after the vb followers were shortened
  (Mismatch at the slow, cold corner), and the terms here were not taken from it. signpair at ss_cold over samples 1 to 10 on commit ac931de read every sign
  pair within 0.0003 dB of make mc's seeds 1 to 10, untrimmed and with a perfect trim (worst
  0.0353 dB in both).
- The band comes from one order of the holds (A tracked first). The swapped order tracks A
  last and was not run.
- The detector runs at the code-12 drain amplitude of ss_cold (0.80 V a side) from bench
  sources, not behind the stack.
- The I/Q ratio before trim spread by 0.12 dB sigma over the samples of make mc, while
  lah_trim's unit groups drew the mismatch of one unit each. They now set mult equal to m, and
  the trim bench's untrimmed ratio spreads by 0.096 dB sigma over 10 samples, against
  0.117 dB without mult (Mismatch of copies made with m). It is well inside the trim range
  either way.
- The noise is small-signal at an operating point without drive, and the comparator's is that
  of a frozen first phase.
- The sign pairs come from the configuration's tolerances (trtol 20, 40 ps). A copy of the
  signpair deck at trtol 7 and a 10 ps step read them within 0.0035 dB over seeds 1 to 3, and
  the amplitudes 0.7 % higher.
