.subckt lah_stack np nm outp outm vg1 vg2 vss

* GATE FEEDS
* 4.4 kohm against the gate MIM gives under 2 ns, short against a 100 ns supply ramp,
* and is still ten times the MIM's reactance at 915 MHz
xr1p vg1 g1p vss sky130_fd_pr__res_high_po w=0.35 l=3.5 $ 4.4 kohm, about 330 ohm/sq
xr1m vg1 g1m vss sky130_fd_pr__res_high_po w=0.35 l=3.5 $ 4.4 kohm, about 330 ohm/sq
xr2p vg2 g2p vss sky130_fd_pr__res_high_po w=0.35 l=3.5 $ 4.4 kohm, about 330 ohm/sq
xr2m vg2 g2m vss sky130_fd_pr__res_high_po w=0.35 l=3.5 $ 4.4 kohm, about 330 ohm/sq

* GATE CAPACITORS
* sized by the pa and stress_full runs so that the mixer, M3 and M4 each hold a third of
* the drain swing (about 1.37 V apiece at 3.0 V)
xc1p g1p vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, lower gate swings about a third
xc1m g1m vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
xc2p g2p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, upper gate swings about two thirds
xc2m g2m vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF

* STACKED FETS
* each in its own isolated p-well, body to source and deep n-well to its own drain;
* 240 um keeps the knee near 0.2 V at the 15 mA trough
xm3p midp g1p np np sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ lower, 24 fingers of 10 um
xm4p outp g2p midp midp sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ upper
xm3m midm g1m nm nm sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ lower
xm4m outm g2m midm midm sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ upper

* WELL DIODES
* p-well to deep n-well sits across each FET (source to drain), the deep n-well to the
* substrate hangs on its drain; tubs of 14 x 14.8 um inside 17 x 17.8 um of deep n-well
xw3p np midp sky130_fd_pr__model__parasitic__diode_pw2dn area=207 perim=57.6 $ lower tub
xd3p vss midp sky130_fd_pr__model__parasitic__diode_ps2dn area=303 perim=69.6 $ lower deep n-well
xw4p midp outp sky130_fd_pr__model__parasitic__diode_pw2dn area=207 perim=57.6 $ upper tub
xd4p vss outp sky130_fd_pr__model__parasitic__diode_ps2dn area=303 perim=69.6 $ upper deep n-well
xw3m nm midm sky130_fd_pr__model__parasitic__diode_pw2dn area=207 perim=57.6 $ lower tub
xd3m vss midm sky130_fd_pr__model__parasitic__diode_ps2dn area=303 perim=69.6 $ lower deep n-well
xw4m midm outm sky130_fd_pr__model__parasitic__diode_pw2dn area=207 perim=57.6 $ upper tub
xd4m vss outm sky130_fd_pr__model__parasitic__diode_ps2dn area=303 perim=69.6 $ upper deep n-well

.ends lah_stack
