# Sign pairs on the extracted core

Each mixer quad of lah_core takes the + LO phase on the bottom contacts of its even fingers and
the - phase on the top contacts of its odd fingers. The two gate bars run the length of the
quad on m1, the bottom bar (gip, gqp) under the DAC buses and the top bar (gim, gqm) under the
m2 that takes the drains up to the np and nm bands. The double-balanced quads cancel the LO at
the drains only if every gate net couples alike to np and nm.

## What failed

The sign-pair bench (signpair) met 0.06 dB in all 30 samples on the schematic (worst 0.035 dB),
but on the extracted core one of 10 samples read 0.062 dB (`signoff sim` at ss_cold and 2.4 V
with the proposed row dac_sign_pair, samples 1 to 10). The same bench without mismatch read
Q-/Q+ at -0.026 dB and I-/I+ at +0.010 dB, where the schematic reads under 0.001 dB, so most of
the miss was systematic.

## Cause

Taken as half the complex sum of the + and - outputs, the 915 MHz output carried a part that
does not change sign with the DAC: 2.1 mV with the I DACs and 1.5 mV with the Q DACs, against
0.03 mV on the schematic. The np riser was one m2 sheet over the whole top gate bar, so gim
and gqm coupled to np at 6.2 fF against 2.2 fF to nm. The quads cancel their own gate-drain
feedthrough, but not this difference, so each LO leaked into the output. The leak adds to one
sign of a pair and subtracts from the other.

## Fix

The m2 over the top gate bar now alternates between np and nm. Nine np risers, 1.08 um wide,
join the np bus to the np sheet, which starts 1 um above the bar (4.55 um above the quad
centre). Between them sit eight nm pads, about 2 um wide, tied by via2 to the nm sheet on m3.
The np bus was trimmed to 2.86 um so the pads can cover the bar and still keep the 0.28 um
spacing that the wide np sheet needs (met2.3a and met2.3b). The riser width sets the balance
and was trimmed on the extracted netlist. The bottom bar is left as drawn, because the DAC
buses above it already shield it from both drains.

The np risers add up to 9.7 um of m2 per quad, and each quad carries half of the 16 mA of the
p side through them.

## Results

Coupling in `build/extracted/lah_core.spice`, written by `signoff extract signoff/lahstack.toml
lah_core` after `make layout`. The netlist from before the change is kept as
`build/lo/lah_core.before.spice`.

| Capacitance, fF | gip | gim | gqp | gqm |
|---|---|---|---|---|
| to np, before | 2.02 | 6.22 | 2.02 | 6.21 |
| to nm, before | 2.08 | 2.23 | 2.08 | 2.24 |
| to np, after | 2.01 | 4.14 | 2.01 | 4.13 |
| to nm, after | 2.11 | 4.15 | 2.12 | 4.15 |

The nm pads add 10 fF to nm (261.7 fF in all, against 252.5 fF on np), 5 fF of it to np and
4 fF to gim and gqm.

signpair at ss_cold and 2.4 V on the extracted core, with the other blocks as schematics
(`signoff sim signoff/lahstack.toml signpair --corner ss_cold`). The nominal runs use
`--samples 0` and are `build/lo/sp_nominal_before` (netlist extracted before the change) and
`build/lo/sp_nominal` (after). The mismatch run uses `--samples 10 -j 2` and is
`build/lo/sp_mc` (after).

| Figure | Before, nominal | After, nominal | After, 10 samples |
|---|---|---|---|
| I-/I+, dB | +0.0098 | -0.0063 | -0.030 to +0.025 |
| Q-/Q+, dB | -0.0264 | -0.0014 | -0.036 to +0.020 |
| Worst untrimmed pair, dB | 0.0264 | 0.0063 | 0.036 (sample 2) |

The row dac_sign_pair (at most 0.06 dB) is met with 0.024 dB to spare, against the 0.062 dB
read before. pa at tt (`signoff sim signoff/lahstack.toml pa --corner tt`) gives 10.227 dBm
and 25.36 % at 2.4 V on the new netlist (run `build/lo/pa`), against 10.225 dBm and 25.35 % on
the old one (run `build/layout/pa_lahstack`). `signoff run signoff/lah_core.toml --only
drc,lvs` reports no DRC error in either deck and an LVS match.

The I pair keeps about 0.006 dB without mismatch. It does not come from the gate-drain
coupling, which now differs by at most 0.1 fF on any gate net, and the couplings of the I and
Q gate nets agree to within 0.03 fF. The gate-source coupling is the largest imbalance
left (gip to sip 4.73 fF against gip to sim 2.83 fF, and the same on gqp), and it has not been
simulated on its own.
