# Gate resistors in the DAC switch columns

## What failed

The first layout of the DAC gate resistors put each one in its slice's row of devices, as one
more item beside the pull-down. It was clean in DRC and LVS, but the cell grew from 239.7 to
250.4 um in width (93,772 um2). Laid along the slice over the tracks instead, with its switch
node head dropping on met1 beside the pull-down's own riser to the same track, every slice
broke the met1 and via1 spacing rules.

## Cause

The slices are packed across the column, so a new item widens every slice and the cell with
them. Over the tracks there is room, but a drop beside a riser of the same net comes within
0.14 um of it.

## Fix

Each resistor lies along its slice over the top track (gk), and its switch-node head sits
directly over the pull-down's riser to sk, so the two drops are one. The slices grow in height
alone, with about 2 um of clearance from each resistor's implant to the next slice, and the
cell stays 239.7 by 374.5 um (make layout on commit 7979b68, DRC and LVS clean in
`signoff run signoff/lah_core.toml`).
