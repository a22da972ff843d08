# Mixer knee at the QPSK corner

A first pa run with 48 um mixer FETs (tt, 2.7 V, stand-in LO of 0.65 V at the gates) left the
mixer 0.42 V of Vds at the output trough, the largest knee of the four levels.

Cause: at a QPSK corner the trough falls midway between the I and Q LO peaks, where each
conducting mixer gate is only 0.7 of its LO amplitude above vgm, yet each FET carries its
DAC's full 7.6 mA.

Fix: 96 um mixer FETs. The trough Vds of the mixer fell to 0.17 to 0.19 V, and pa at tt and
2.4 V read 8.78 dBm and 21.6 % on the same stand-in bias.
