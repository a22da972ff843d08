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
xw3p np midp lah_pw2dn area=207 perim=57.6 $ lower tub
xd3p vss midp lah_ps2dn area=303 perim=69.6 $ lower deep n-well
xw4p midp outp lah_pw2dn area=207 perim=57.6 $ upper tub
xd4p vss outp lah_ps2dn area=303 perim=69.6 $ upper deep n-well
xw3m nm midm lah_pw2dn area=207 perim=57.6 $ lower tub
xd3m vss midm lah_ps2dn area=303 perim=69.6 $ lower deep n-well
xw4m midm outm lah_pw2dn area=207 perim=57.6 $ upper tub
xd4m vss outm lah_ps2dn area=303 perim=69.6 $ upper deep n-well

* WELL DIODE MODELS
* The kit's pw2dn and ps2dn models, copied without their series resistance and otherwise
* unchanged, corner parameters included. The kit gives rs as 900e-12 over an area taken in
* um2, which leaves about 4 pohm at these tubs, and its 1e11 S stamps make Newton wander on
* the stack nodes at low codes. Junction capacitance, leakage and breakdown are kept.
.subckt lah_pw2dn a c area=1 perim=1
dpw a c pw2dn area={area} pj={perim}
.model pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
+ lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0
.ends lah_pw2dn

.subckt lah_ps2dn a c area=1 perim=1
dps a c ps2dn area={area} pj={perim}
.model ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=1.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
+ lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0
.ends lah_ps2dn

.ends lah_stack
