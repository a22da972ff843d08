.subckt lah_tx outp outm loip loim loqp loqm iref
+ dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3
+ t0 t1 t2 t3 t4 half sa sb az pin cclk cmp vdd vdd_lo vss

* BIAS
xladder vdd vgm vg1 vg2 vss lah_ladder
xtrim iref t0 t1 t2 t3 t4 half vbi vbq vdd_lo vss lah_trim

* LO DRIVERS
xlo_i loip loim gip gim vgm vdd_lo vss lah_lodrv
xlo_q loqp loqm gqp gqm vgm vdd_lo vss lah_lodrv

* RF CORE
* the four DACs, mixer and stack, drawn as one cell
xcore wop wom np nm midp midm vg1 vg2 gip gim gqp gqm vbi vbq
+ dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3 vdd_lo vss lah_core

* CALIBRATION DETECTOR
xenvdet outp outm sa sb ha hb vdd_lo vss lah_envdet
xpreamp ha hb az pin pp pm vdd_lo vss lah_preamp
xsacmp pp pm cclk cmp cmpb vdd_lo vss lah_sacmp

* WIRE LOADS
* estimates for the routes outside the drawn core: the stack drains to the pads at the top
* edge, the LO drivers and the bias lines to the core's edge, and the detector's holds
rw_op wop outp 0.5
rw_om wom outm 0.5
cw_op outp vss 80f
cw_om outm vss 80f
cw_gip gip vss 25f
cw_gim gim vss 25f
cw_gqp gqp vss 25f
cw_gqm gqm vss 25f
cw_vbi vbi vss 50f
cw_vbq vbq vss 50f
cw_vg1 vg1 vss 20f
cw_vg2 vg2 vss 20f
cw_vgm vgm vss 20f
cw_ha ha vss 5f
cw_hb hb vss 5f
cw_pp pp vss 5f
cw_pm pm vss 5f

* STACK WELL DIODES
* The drawn core's extraction gives no p-well to deep n-well diode, so they hang here on its
* ports. p-well to deep n-well sits across each stacked FET (source to drain), the deep n-well
* to the substrate on its drain; tubs of 13.9 x 12.8 um inside 16.0 x 14.9 um of deep n-well, as drawn
xw3p np midp lah_pw2dn area=178 perim=53.4 $ lower tub
xd3p vss midp lah_ps2dn area=238 perim=61.8 $ lower deep n-well
xw4p midp wop lah_pw2dn area=178 perim=53.4 $ upper tub
xd4p vss wop lah_ps2dn area=238 perim=61.8 $ upper deep n-well
xw3m nm midm lah_pw2dn area=178 perim=53.4 $ lower tub
xd3m vss midm lah_ps2dn area=238 perim=61.8 $ lower deep n-well
xw4m midm wom lah_pw2dn area=178 perim=53.4 $ upper tub
xd4m vss wom lah_ps2dn area=238 perim=61.8 $ upper deep n-well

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

.ends lah_tx
