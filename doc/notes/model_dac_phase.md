# AM-PM of the model and the DAC's own phase

## What failed

The first AM-PM fit took the phase of model_load's output at codes 4, 8, 11 and 13 against the
phase of x from the amplitude tables alone, atan2(aQp, aIp). Against that input the output
phase rose 5.4 degrees from code 4 to 8 and then fell 4.2 degrees to full code at ss_cold, and
alike at tt and ff_hot. A Saleh-like Phi(r) = phi_max u^2/(1 + u^2) cannot turn back, and its
fit at ss_cold ran to a knee below code 4 with 1.1 degrees rms. A parabola in the small-signal
output left 0.21 to 0.29 degrees rms but missed the unfitted full-code point by 1.5 to 2.2
degrees. At the outer corners of 16-QAM a 2 degree error alone is worth about 2 % EVM.

These figures were read from the model_rf and model_load files of `signoff sim
signoff/lahstack.toml model_agree` at ss_cold and ff_hot (2.4 V) and `signoff sim
signoff/lahstack.toml qam --corner tt` (2.7 V), on commit 857cb6a with lah_core extracted.

## Cause

The rise belongs to the DACs, not to the stack. model_rf, with the drains held on the supply
and so no output swing, shows each DAC's RF current turning with its code: I+ at ss_cold lies
30 degrees behind its code-8 phase at code 1, 6.1 degrees behind at code 4, and 1.2 degrees
behind at code 15. The shape follows a small current in quadrature that does not scale with
the code. With that phase taken out of the input, the output phase against x falls
monotonically from code 4 to full code, as a stack's AM-PM does.

## Fix

model_rf's phases are kept with its amplitudes. Each DAC has a phase table against its own
axis (pip0 to pqm15), so x is built from phasors, and Phi(|x|) carries the stack and board
alone. Against this input the parabola Phi = c1 u + c2 u^2 leaves 0.006 to 0.069 degrees rms
and meets the unfitted full-code phase within 0.12 to 0.62 degrees (`signoff sim
signoff/lahstack.toml model_agree` at each corner and 2.4 V on commit 12e6f4f, Results in
doc/model.md). The calibration sees a single DAC at code 12, whose amplitude the phase
tables do not change.
