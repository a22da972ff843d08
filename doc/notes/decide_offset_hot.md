# Comparator offset at the slow, hot crossing

## What failed

decide at ss_hot (ss, 2.4 V, 85 C) with the 10 mismatch samples of the decide_wrong_mismatch
row decided the 0.5 mV presets wrong in three samples (`signoff sim benches/crossed.toml decide
--corner ss_hot --samples 10`, extracted core, present netlists). The bisection put those
samples' comparator offset over the preamp gain at -601, -550 and -538 uV at the holds. The
row itself runs at ss_cold in CI, where the preamp gain is about 24.

## Cause

The preamp's gain falls with temperature, from about 24 at ss_cold to 15.6 to 18.4 over the
samples at ss_hot, while the StrongARM offset (input pair w 4, l 0.5, latch pair w 2, l 0.3)
stays near 8 mV. Over the ten samples the offset over the gain had an rms of 389 uV, so a
sample beyond 500 uV is common at 85 C.

## Attempts

Each run took decide at ss_hot with 10 samples. The draws of a sample change with the
netlist, so the runs compare spreads, not samples. The first baseline and both attempts ran in
a copy of the project taken while the detector's sink filter was being changed, the second
baseline on the present netlists.

| Run | Comparator | Wrong decisions | rms offset at the holds | Worst | Decision delay |
|---|---|---|---|---|---|
| Baseline, copy | input pair 4 x 0.5 um, latch pair 2 x 0.3 um | 1 of 10 samples | 300 uV | 546 uV | |
| Baseline, present | input pair 4 x 0.5 um, latch pair 2 x 0.3 um | 3 of 10 samples | 389 uV | 601 uV | 0.67 to 0.94 ns |
| 1 | input pair 8 x 1 um | none | 235 uV | 399 uV | 0.85 to 0.96 ns |
| 2 | input pair 8 x 1 um, latch pair 4 x 0.6 um | none | 196 uV | 305 uV | 1.09 to 1.17 ns |

## Fix

The second attempt is taken: lah_sacmp's input pair is 8 x 1 um (two fingers) and its latch
nfet pair 4 x 0.6 um. Runs on the present netlists, extracted core, 10 samples each (the
column of spread is the sigma that signoff prints):

| Run | Wrong decisions | rms offset at the holds | Worst | Decision delay |
|---|---|---|---|---|
| `signoff sim benches/crossed.toml decide --corner ss_hot --samples 10` | none | 182 uV | 304 uV | 1.09 to 1.17 ns |
| row decide_wrong_mismatch at ss_cold, clean-clone CI | none | 114 uV | 199 uV | 0.99 to 1.10 ns |

At ss_cold the worst sample had read 402 uV with the former pair. The decision still ends about
9 ns before cmp is captured. The comparator's own noise at ss_cold, over the 296 ps in which
its inputs integrate, is 314 uV rms at its inputs (noise_comparator, Calibration budget).
