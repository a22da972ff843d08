# Switch slice taps after the wider pass devices

## What failed

With the gate switches 2.25 times as wide, the bit 3 pass devices were drawn as two fingers of
18 um each. Magic's full rules then reported 12 LU.3 errors (P-diff farther than 15 um from an
N-tap) at the lower ends of the bit 3 pfet fingers (`signoff run build/dacs/dacs.toml --only
drc,lvs -v`). The KLayout deck and LVS passed.

## Cause

Every device in a switch slice hangs from the top of the slice, and the substrate and well taps
were 2 um long at that top edge. With the old 8 um fingers the far end of every diffusion was
well within 15 um of a tap, but an 18 um pfet finger reaches about 17 um below the bottom of the
n tap.

## Fix

Both taps of a slice now run down the whole depth of its tallest finger, so every diffusion is
within a few microns of a tap in x. Drawing bit 3 as four fingers of 9 um, as the schematic
counts them, would also have passed LU.3, but it would widen the switch columns and the cell
by 4.3 um. Netgen adds the widths of parallel fingers, so the two fingers of 18 um match the
schematic's w = 36. After the change the KLayout deck and Magic's full rules reported no
errors, and LVS matched 144 devices and 24 ports.
