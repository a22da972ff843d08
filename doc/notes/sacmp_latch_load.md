# Comparator decisions at ss_cold and ff_hot

## What failed

The first lah_sacmp drove a NAND SR latch straight from the StrongARM outputs, with a tail of
W = 4 um. In a preamp run with ideal holds 1 mV apart, the comparator saw +5.4 mV at its
inputs at ss_cold and +3.7 mV at ff_hot and still set q low. The same run was right at tt.

## Cause

- The input capacitance of a NAND gate depends on its state. With q low, the lower nfet of
  one NAND is on and the other is off, so the two StrongARM outputs carried different loads
  and the latch had a state-dependent offset of several millivolts.
- The comparator inputs float behind the 0.5 pF storage capacitors, which sit in series with
  the resistor-loaded preamp output. At the clock edge the comparator kicked both inputs down
  by 0.25 V, and the imbalance above turned part of this into a differential error during
  regeneration.

## Fix

- Each StrongARM output drives one inverter, and a NOR SR latch sits behind the inverters,
  so the latch outputs see the same load whatever the latch holds.
- The tail was narrowed to W = 2 um, so the inputs integrate for longer before the latch
  fires.
- The input pair went to W = 4 um, L = 0.5 um (2 um2 of gate) for matching. A larger pair
  was tried and kicked the inputs too hard (see the note on comparator kickback).

The decide bench now gives wrong = 0 at tt, ss_cold and ff_hot with the latch preset to the
wrong answer.
