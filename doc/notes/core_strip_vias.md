# Via1 on the 0.23 um source and drain strips

Magic's full rules reported about 1,300 via.4a/via.5a errors (metal1 enclosure of via1) on
the mixer and stack fingers, and met2.3a/b where the mixer's m2 buses sat 0.15 um apart.

Cause: the generators draw each source and drain strip 0.23 um wide in metal1, while a via1
contact is 0.26 um wide, so the strip ends beside every via were narrower than the contact.
The np and DAC buses over the mixer join the wide m2 sheets above and below it, so their
neighbours must keep the 0.28 um spacing of wide metal2.

Fix: every via on a strip gets a metal1 patch 0.29 um wide reaching 0.06 um past its ends,
and the four m2 buses over a mixer quad are 0.3 um apart.
