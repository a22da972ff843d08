# Hold level with the 1 um sinks

## What failed

For less 1/f noise the reference diode, the pair sinks and the envelope sink of lah_envdet
went from L = 0.5 um to L = 1 um. We first sized the pair sinks at W = 55 um against a
diode of W = 5 um, which gave the old sink current and envelope level at ss_cold (164 uA and
0.203 V against 164 uA and 0.200 V, operating point without drive). At tt and ff_hot the
same sizes gave 217 and 279 uA against 208 and 259 uA, and the envelope sat 31 mV and 65 mV
lower than before. The preamp tie reference follows the old hold level over corners, so the
tie offset would have grown at the fast corner.

## Cause

At L = 0.5 um the old mirror ratio was not its width ratio of 10. The diode and the sinks
had different widths per finger and very different drain voltages, and the ratio read 11 at
ss_cold and less at the other corners. With both devices at L = 1 um the ratio is close to
the width ratio at every corner, so a width that matches one corner misses the others.

## Fix

The pair sinks are W = 52 um (ratio 10.4), matched at tt (206 uA against 208 uA). The
envelope without drive then sits 33 mV higher at ss_cold and 19 mV lower at ff_hot than
before, against 7 mV higher at tt. The bias resistor under the cascode gates went from 13 to
16 kohm, because the 1 um devices have about 40 mV less Vgs and the sink drain would
otherwise have dropped to 0.13 V at ss_cold. It now sits at 0.152 V, against 0.148 V before.

These figures are operating points of the schematic at ss_cold, tt and ff_hot, without
drive. The hold levels at code 12 are in the envdet rows of Detector noise against the
calibration budget.
