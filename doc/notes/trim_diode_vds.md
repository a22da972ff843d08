# DAC full scale low at ss_cold

pa at ss_cold and 2.4 V read 7.92 dBm against the 8 dBm of psat_2v4, with 12.7 mA in the stack
instead of about 15.4 mA (first cut, schematic).

Cause: each bias diode in lah_trim was half a DAC unit at the unit's current density, but a diode
sits at Vds = Vgs (about 0.8 V) while a DAC drain sits near 0.35 V at 2.4 V. The units lost 18 %
of their current at ss_cold (411 uA, from the trim bench's unit_ua).

Fix: both diodes are a sixth narrower (37.5 um in three fingers), so the units carry 0.5 mA at
ss_cold and 2.4 V. The same run then read 9.31 dBm and 23.5 % with 15.2 mA. At tt and ff_hot the
units run 10 to 20 % above 0.5 mA, which stress_full at ff_hot holds (1.76 V against 1.98 V).
