.subckt lah_tx outp outm loip loim loqp loqm iref
+ dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3
+ t0 t1 t2 t3 t4 half sa sb az pin cclk cmp vdd vdd_lo vss

* BIAS
xladder vdd vgm vg1 vg2 vss lah_ladder
xtrim iref t0 t1 t2 t3 t4 half vbi vbq vdd_lo vss lah_trim

* LO DRIVERS
xlo_i loip loim gip gim vgm vdd_lo vss lah_lodrv
xlo_q loqp loqm gqp gqm vgm vdd_lo vss lah_lodrv

* CURRENT DACS
xdac_ip sip vbi dip0 dip1 dip2 dip3 vdd_lo vss lah_dac4
xdac_im sim vbi dim0 dim1 dim2 dim3 vdd_lo vss lah_dac4
xdac_qp sqp vbq dqp0 dqp1 dqp2 dqp3 vdd_lo vss lah_dac4
xdac_qm sqm vbq dqm0 dqm1 dqm2 dqm3 vdd_lo vss lah_dac4

* MIXER AND STACK
xmixer wip wim wqp wqm gip gim gqp gqm np nm vss lah_mixer
xstack np nm wop wom vg1 vg2 vss lah_stack

* CALIBRATION DETECTOR
xenvdet outp outm sa sb ha hb vdd_lo vss lah_envdet
xpreamp ha hb az pin pp pm vdd_lo vss lah_preamp
xsacmp pp pm cclk cmp cmpb vdd_lo vss lah_sacmp

* WIRE LOADS
* estimates for the planned floorplan: DAC arrays beside the mixer octet, the stack pair
* above it and the drain pads at the top edge
rw_ip sip wip 0.3
rw_im sim wim 0.3
rw_qp sqp wqp 0.3
rw_qm sqm wqm 0.3
cw_ip sip vss 60f
cw_im sim vss 60f
cw_qp sqp vss 60f
cw_qm sqm vss 60f
cw_np np vss 40f
cw_nm nm vss 40f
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

.ends lah_tx
