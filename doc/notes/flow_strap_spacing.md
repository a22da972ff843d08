# Detailed routing beside the strap via stacks

## What failed

With the 16-QAM table the logic grew to 198 flops and about 1,050 cells, fill left out. At a
core utilization of 40 % and the platform's placement density of 0.60, the detailed router
was left with one met2 spacing violation between offset[0] and the met2 pad of a VSS via stack
under a met4 strap (at x = 122.7 um, y = 35.4 um). It then spent its stubborn-tile iterations on
it, and the flow bench ran past its 10 minutes in `signoff sim`. At a core utilization of 35 %
the router was left with nine met3 spacing violations instead, each between a pin on the right
edge and the via stack of the VDD strap at the core's edge.

## Cause

The via stacks that join the met1 rails to the met4 straps place met2 and met3 pads 1.6 um wide
on every rail under a strap. The placer packs the cells to its target density under the straps
as well, and the cells on both sides of the offset[0] violation sit under the strap. A wire to
such a pin has no room to pass the pad, and rerouting the tile does not change that.

## Fix

The placement density is set to 0.45 in `flow/config.mk`, and the core utilization stays at
40 %. The router then clears its 249 violations in four iterations and ends with 0. A run with
a core margin of 4 um as well routed clean too, so the margin was not kept.

The larger logic also takes longer in the flow. The first run at 0.45 took 834 s with one core
on a loaded machine, and the flow bench in `signoff sim` on commit 7159c44 took 433 s with its
two, so the bench is given 20 minutes in `signoff/lahstack.toml`.
