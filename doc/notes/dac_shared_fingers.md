# Two-finger switches at L = 0.15 um

The schematic gives the bit-3 pass devices and the keep-alive two fingers with a shared middle
strip (ad half of as). At L = 0.15 um the sky130A generator alternates the gate contacts
between the top and bottom of the device, and a top contact would short the met1 strips that
rise to the tracks above the device.

Fix: every two-finger device is drawn as two one-finger cells with the contact at the bottom,
which overlap on the shared strip. The first layout of this kind failed li.3 (0.11 um between
the two contact heads, 0.17 um needed). Poly and li now join the heads into one bar. Magic's
full rules and the KLayout deck then reported no errors, and the extraction gives the two
fingers 1.16 um2 each of the shared strip (2.32 um2 together, as in the schematic).
