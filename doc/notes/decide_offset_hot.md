# Comparator offset at the slow, hot crossing

## What failed

The crossed-corner run of decide at ss_hot (ss, 2.4 V, 85 C), with the 10 mismatch samples of
the decide_wrong_mismatch row, decided the +0.5 mV preset wrong in sample 2 (`signoff sim
benches/crossed.toml decide --corner ss_hot`, extracted core, 20:10 UTC). The bisection put
that sample's comparator offset over the preamp gain at 546 uV at the holds. At ss_cold, where
the row runs in CI, the same seed read 356 uV.

## Cause

The preamp's gain falls with temperature, from about 24 at ss_cold to 15.2 to 18.1 over the
samples at ss_hot, while the StrongARM offset (input pair w 4, l 0.5, latch pair w 2, l 0.3)
stays near 8 mV. Over the ten samples the offset over the gain spread with a sigma of about
310 uV, so a sample beyond 500 uV is not rare at 85 C.

## Attempts

Each attempt ran decide at ss_hot with 10 samples in a copy of the project. The draws of a
sample change with the netlist, so the attempts compare spreads, not samples.

| Attempt | Comparator | Wrong decisions | Worst offset at the holds | Decision delay |
|---|---|---|---|---|
| Baseline | input pair 4 x 0.5 um, latch pair 2 x 0.3 um | 1 of 10 samples | 546 uV | 0.73 to 0.88 ns |
| 1 | input pair 8 x 1 um | none | 399 uV | 0.85 to 0.96 ns |
| 2 | input pair 8 x 1 um, latch pair 4 x 0.6 um | none | 304 uV | 1.09 to 1.17 ns |

## Fix

None is taken yet. The second attempt cuts the spread to about 200 uV, but it was run only at
ss_hot, without txrun or the other corners, and it slows the decision by about 0.3 ns. The
finding stays on the pending list. A higher preamp gain at 85 C would act on the same ratio
without loading the preamp with a larger comparator.
