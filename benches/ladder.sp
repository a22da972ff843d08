lah_ladder taps at DC and through a supply ramp

.param tedge = 100n
.param thold = 1u

* SUPPLY
* The op uses the DC value. The ramp starts from 0 V in the transient.
vsup vsrc 0 dc {vdd} pwl(0 0 10n 0 {10n + tedge} {vdd} {10n + tedge + thold} {vdd} {10n + 2*tedge + thold} 0)
rsup vsrc vdd 1
vsuplo vdd_lo 0 {vdd_lo}

xlad vdd vgm vg1 vg2 0 lah_ladder

* STACK GATE NETWORKS
xrg1a vg1 g1a 0 sky130_fd_pr__res_high_po w=0.35 l=3.5
xrg1b vg1 g1b 0 sky130_fd_pr__res_high_po w=0.35 l=3.5
xcg1a g1a 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcg1b g1b 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrg2a vg2 g2a 0 sky130_fd_pr__res_high_po w=0.35 l=3.5
xrg2b vg2 g2b 0 sky130_fd_pr__res_high_po w=0.35 l=3.5
xcg2a g2a 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcg2b g2b 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* LO DRIVERS ON VGM, INPUTS QUIET
rip loip 0 50
rim loim 0 50
rqp loqp 0 50
rqm loqm 0 50
xdi loip loim gip gim vgm vdd_lo 0 lah_lodrv
xdq loqp loqm gqp gqm vgm vdd_lo 0 lah_lodrv
vmixs ms 0 0.35
vmixd md 0 1.45
xm1 md gip ms 0 sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=14.79 pd=99.28 ps=105.49
xm2 md gim ms 0 sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=14.79 pd=99.28 ps=105.49
xm3 md gqp ms 0 sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=14.79 pd=99.28 ps=105.49
xm4 md gqm ms 0 sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=14.79 pd=99.28 ps=105.49

.control
save vdd vgm vg1 vg2 vsup#branch
op
let vtop = v(vdd)
let frac_vgm = v(vgm)/vtop
let frac_vg1 = v(vg1)/vtop
let frac_vg2 = v(vg2)/vtop
let ladder_ua = -1e6*i(vsup)
echo "frac_vgm = $&frac_vgm"
echo "frac_vg1 = $&frac_vg1"
echo "frac_vg2 = $&frac_vg2"
echo "ladder_ua = $&ladder_ua"

tran 0.5n 1.3u 0 1n
let on = v(vdd) gt 1
let dev1 = on*abs(v(vg1)/(v(vdd) + 1e-9) - op1.frac_vg1)
let devm = on*abs(v(vgm)/(v(vdd) + 1e-9) - op1.frac_vgm)
let ramp_dev_vg1 = vecmax(dev1)
let ramp_dev_vgm = vecmax(devm)
echo "ramp_dev_vg1 = $&ramp_dev_vg1"
echo "ramp_dev_vgm = $&ramp_dev_vgm"
.endc
.end
