# Mixer sources shorted to the LO gate

The first flat extraction of the drawn core merged sip and sim with gip (and sqp, sqm with
nm), so LVS found the I quad's sources on its own gate line.

Cause: the routine that labels the DAC outputs on their m2 columns passed the column's two x
edges as one expanded list, so the label rectangle took an x edge as its lower y and spread
m2 across the buses and the gate pad of the quad.

Fix: the label rectangle takes its corners one by one. The mixer then extracted as eight
devices of 16 fingers on the schematic's nets.
