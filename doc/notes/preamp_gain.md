# Preamp gain

## What failed

The first lah_preamp had two pmos pairs of W = 20 um, L = 0.15 um with 12.5 kohm loads. In a
run with ideal holds 1 mV apart, the difference at the comparator inputs was 4.8 mV at tt,
against the gain of at least 20 that the preamp needs.

## Cause

The operating point showed gm/Id of only 15 for the pmos pair, and an output conductance of
32 uS (31 kohm) at L = 0.15 um, which shunts the 12.5 kohm load. Each stage gave about 2.2.

## Fix

- Input pairs at L = 0.25 um and W = 30 um, where the intrinsic gain is about 40.
- Loads that put each stage output near 0.4 to 0.6 V. The first stage now runs at 54 uA into
  17 kohm and the second at 72 uA into 17 kohm, which also keeps both poles near 2 ns. A
  higher first-stage output would push the second-stage pair out of its headroom at ss_cold.
- The hold level was moved down to about 0.3 V at ss_cold (see Levels in the calibration detector notes), because
  the first-stage tail needs about 0.2 V with the input pair at its own Vgs near 1 V.

The decide bench gives preamp_gain of 24.7 at ss_cold, 26.2 at tt and 26.8 at ff_hot,
measured from the holds to the comparator inputs 10 ns after pin rises. It includes the charge
shared with the preamp input when pin closes and the loss in the kickback MIM.
