# Model code tables from DC sweeps

## What failed

The first model_agree took each DAC's code table from a DC sweep of the stack current, scaled
so that code 12 gave the RF current of that DAC. Run with `signoff sim signoff/lahstack.toml
model_agree` in that version, it predicted full code within 0.065 dB at tt, but at ss_cold the
fit of g, Asat and p ended on the bound of p (8) with 0.10 dB rms over the four reduced codes,
and the prediction missed by 0.33 dB against the 0.5 dB row.

## Cause

With the LO at rest both FETs of every mixer pair are half on at vgm, so the DAC drains sit
lower than they do with the LO switching, and the DAC current loses more to its drain voltage
at high codes. At ss_cold the RF current over the DC current rose from 1.56 at code 4 to 1.76
at code 15, and at tt from 1.53 to 1.54 between codes 4 and 12 (copies of the RF deck run
once at codes 4, 8, 12 and 15 of I+, against the DC sweeps of the same version). The DC table then read the high codes low, y/|x| rose with
the code, and no compressive G can follow an expansion. A quadratic bend of the DC table
through RF points at codes 4 and 15 still missed code 8 by 2.5 %.

## Fix

model_rf runs every code of every DAC from its own operating point at RF, with the drains held
on the supply, 16 ns a code. At ss_cold the fit then left 0.003 dB rms and the prediction
missed by 0.043 dB (`signoff sim signoff/lahstack.toml model_agree --corner ss_cold`). The bench
takes about 220 s a corner, most of it in the 60 code runs. The trim keeps its DC sweep, bent
onto two RF points, because the trim table held within 0.013 dB of an RF staircase at tt.
