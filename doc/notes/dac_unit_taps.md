# DAC unit array too far from its substrate taps

Magic's full DRC of the first lah_dacs layout reported 756 LU.2 errors ("N-diff distance to
P-tap must be < 15.0um"), all in the unit array.

Cause: the units are 22.5 um fingers in rows paired about a shared gate channel, and the
first cut had substrate taps only in the band between row pairs. The gate-side third of every
finger lay more than 15 um from a tap, up to 23.6 um at the gate end.

Fix: two more tap rows in each gate channel, 0.45 um from the poly ends of both rows. They are
contacted on li alone, so the met1 gate stubs cross them, and the li runs out to the vss buses
beside the array. Every point of a finger is then within about 12 um of a tap (from the drawn
dimensions), and Magic's full rules and the KLayout deck both report no errors
(`signoff run build/dacs/dacs.toml --only drc,lvs`).
