# Start-up of the sink reference filter

## What failed

The RC filter on the pair sink gates of lah_envdet (Detector noise against the calibration
budget) has a time constant of microseconds, so it needs a precharge after vdd_lo rises.
We checked each attempt in a transient from a 10 ns vdd_lo step, drains at vdd without drive,
and took the time after which two envelope samples 40 ns apart differ by less than 20 uV.

- First attempt: 125 kohm and 5 pF, shorted by a 1 um low-threshold nfet for 150 ns. At
  ss_cold the filter node was still 0.40 V short 185 ns after the step, where the first hold
  of a wake would track.
- 0.96 Mohm and 2.1 pF with a tenfold copy of the reference branch driving vref for the first
  70 ns, then the bypass. The copy did not shorten anything, because the bias chain itself
  takes about 0.5 us to settle.
- A bypass of minimum width (0.42 um) left the filter node 17 mV below vref at ss_cold when
  it opened.
- A 2 um bypass without a dummy left the filter node 0.3 mV low when it opened. The envelope
  stepped by 1.7 mV and took 1.7 us to drift below 20 uV in 40 ns.
- With the dummy, a bypass that opened at 0.41 us still left 0.33 mV at ss_cold, because vref
  was still rising.
- A 4 pF or 5 pF filter, for less settling drift in the configuration's tolerances, needed a
  4 um bypass at ss_cold, and its dummy then matched the bypass charge poorly at ff_hot
  (1.0 us at ss_cold and at ff_hot, 2.6 us with 5 pF at ss_cold).

## Cause

The reference branch carries only about 15 uA at ss_cold and 20 uA at tt through 53 kohm of
bias resistors and MIMs of 0.8 and 1.3 pF, and it settles in about 0.5 us with or without
the filter. A bypass that
opens earlier leaves the filter node short of its final value, and whatever is left decays
with the 2.6 us time constant of the filter. The bypass must also be strong enough to follow
vref at ss_cold, where the low-threshold nfet has only about 0.2 V of overdrive, yet leave
little charge when it opens.

## Fix

- A timer of 450 kohm and 1.8 pF from vdd_lo and an inverter hold a 2 um low-threshold nfet
  across the filter resistor until about 0.6 us at ss_cold (0.47 us at ff_hot).
- A 1 um dummy with both ends on the filter node, driven by a second inverter, takes back
  most of the charge that the bypass leaves.
- The timer draws no current once it has charged.

| Corner | Bypass opens (us) | Old detector, to 20 uV (us) | New detector, to 20 uV (us) |
|---|---|---|---|
| ss_cold | 0.61 | 0.51 | 0.69 |
| tt | 0.55 | 0.42 | 0.71 |
| ff_hot | 0.47 | 0.34 | 0.93 |

The old detector was never settled at the first compare of a wake that follows the vdd_lo
step closely either. In txrun the first hold tracks from 119 ns after the wake, so vdd_lo must
be up at least 0.8 us before the wake (ff_hot), against 0.4 us with the old detector. If vdd_lo ramps
slowly, the timer follows the ramp and the bypass opens early. The filter then settles in
some 20 us.

These are schematic transients in copies of the detector deck (build/noise/dev), in the
configuration's tolerances. The hold switches stayed open, so the figure is the drift of the
envelope node, which both holds copy.

Runs outside the project on the design of commits 13f3a2c to 92e3757, with the detector,
preamplifier and comparator on transistors and lah_ctrl in d_cosim (ss_cold, vdd at 2.4 V,
vdd_lo ramped from 0 to 1.62 V, nominal sample), showed what a wake too soon after vdd_lo
costs. A wake 0.13 us after a 100 ns ramp, with the whole transmitter and the extracted core,
ended on trim 16 with 0.231 dB on the worst sign pair, and a wake 0.2 us after a 5 us ramp on
trim 21 with 0.77 dB (trim 31 at tt). A wake 10 or 20 us after a 5 us ramp, or 0.5 to 0.7 us
after a 100 ns ramp, ended on trim 14 with the half cell, as with steady supplies (0.034 dB),
and 20 us after a 5 us ramp did so at tt and ff_hot as well. The datasheet therefore asks for
wake at least 20 us after vdd_lo has reached 1.62 V.
