# Via1 on generator strips

Magic's full DRC of the first lah_dacs layout reported 1,936 via.4a errors ("Metal1 overlap of
Via1 < 0.03um in one direction") at every via1 dropped on a source or drain strip of the
switches and drivers.

Cause: the sky130A generator draws each source and drain strip as met1 0.23 um wide, narrower
than the smallest via1 (0.26 um). The strip runs on past the via, but only at its own width,
so the corners of the via have no met1 beyond them.

Fix: every via1 is drawn with its own met1 pad 0.03 um longer than the via in y and a met2 pad
0.03 um wider in x. The same check then reported no errors.
