# Gate feeds open at the bias lines

The first LVS of the drawn core (mixer and stack only) found the far ends of all four
res_high_po feeds on nets of their own, with vg1 and vg2 reaching nothing but their m5 lines.

Cause: each feed's bias end climbs from m1 to m5 through a stack of vias on a 1.6 um pad.
After the m5 enclosure the via4 area was 1.1 um wide, under Magic's 1.18 um minimum for a
via4 contact, and Magic then writes no via4 cut at all into the GDS.

Fix: the pad is 2.0 um square and the via4 area 1.4 um, which gives one 0.8 um cut. LVS of
the core then matched.
