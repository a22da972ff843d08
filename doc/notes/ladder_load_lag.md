# Ladder taps during a fast supply ramp

## What failed

The first compensated ladder sized the segment caps so that the gate networks on the taps
were supplied as if they were plain capacitors to vss. In the ladder bench at tt, with
100 ns edges and 7.3 pF stack gate caps behind 21 kohm, vgm/vdd was 0.33 away from its DC
fraction and vg1/vdd 0.23 away while vdd was above 1 V. Shortening the load time constants
(5 kohm mixer gate feeds in lah_lodrv, 2.2 kohm stack gate feeds in the bench) brought this
to 0.10 and 0.065.

## Cause

Every load hangs on its tap through a resistor. On a 100 ns edge a network with a time
constant of tens of nanoseconds draws less charge than the plain capacitor that the segment
caps were sized for, so the taps run high on the rising edge and low on the falling edge.

## Fix

Each slow load network is copied into the segments above its tap as a series RC of the same
time constant, with the capacitance scaled by the tap ratio. For the four LO driver outputs
on vgm (5 kohm into about 3.4 pF each) the copy is 0.42/0.30 of the load into the middle
segment (XR5, XC4) and 0.30/0.28 of that again into the top segment (XR6, XC5). Loads that
settle within a few nanoseconds are counted as plain capacitance in the cap above the tap.

With 7.3 pF stack gates, a third copy of 0.72/0.28 of the vg1 load (37 pF behind 870 ohm)
held both taps within 0.0032 at tt. lah_stack then fixed its gate caps at 14 um by 14 um
(0.4 pF behind 4.4 kohm, 2 ns), and with that copy still in place vg1 ran 0.125 high. The
copy was removed and the vg1 load added to XC3 and XC8 as plain capacitance.

## Result and caveat

With the present lah_stack gate networks the largest deviation is 0.0026 for vg1 and 0.0039
for vgm over the three corners. If the stack gate caps move back to several picofarads, the
vg1 copy is needed again (vg1 deviates by 0.17 at tt with 7.3 pF gates and no copy).
