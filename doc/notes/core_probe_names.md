# Stack gate probes on the extracted core

pa on the extracted core stopped with "no such vector xtx.xcore.xstack.g1p" after its power
figures were printed.

Cause: the extracted core is one flat subcircuit, and signoff names the inner net g1p of the
stack instance xstack_g1p. It rewrites a probe such as v(xdut.xstack.g1p) only where the
listed cell is instantiated in the deck itself, while the benches reach the core through
lah_tx (xtx.xcore).

Fix: lah_stack brings its four gates out as ports, so they are nets of lah_core itself (g1p,
g1m, g2p, g2m), labelled under those names in the layout. The benches probe them as
v(xtx.xcore.g1p) and so on, a name that the schematic and the extracted core share.
