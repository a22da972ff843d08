code_step: stack stress while the DAC codes step with the LO running
.include $ROOT/spice/lah_tx.spice
.include $ROOT/benches/lah_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param flo=915e6
.param tlo={1/flo}
.param code={ctrim}

* SCHEDULE
* From 30 LO cycles on, eight repeats of: I+ and Q+ step from 0 to 15 (on), I+ hands over
* to I- (sign) 27.5 cycles later, I- and Q+ return to 0 (off) 27.5 cycles after that. A
* repeat lasts 82.125 cycles, so each one meets the LO an eighth of a cycle later.
.param tfirst={30*tlo}
.param thold={27.5*tlo}
.param trepeat={82.125*tlo}
.param tend={tfirst + 8*trepeat}

* SUPPLIES
vsup vdds 0 {vdd}
rsup vdds vdd 0.05
vlo vlos 0 {vdd_lo}
rlo vlos vdd_lo 0.05

* TRANSMITTER
xtx outp outm loip loim loqp loqm iref
+ dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3
+ t0 t1 t2 t3 t4 half sa sb az pin cclk cmp vdd vdd_lo 0 lah_tx
ccmp cmp 0 5f

* PIN DRIVERS
* every digital pin from a standard-cell inverter on vdd_lo, as the logic drives it; each
* inverter input has 100 ps edges from 50 ohm, low while its pin is high
vip sip 0 pulse({vdd_lo} 0 {tfirst} 100p 100p {thold - 100p} {trepeat})
vim sim 0 pulse({vdd_lo} 0 {tfirst + thold} 100p 100p {thold - 100p} {trepeat})
vqp sqp 0 pulse({vdd_lo} 0 {tfirst} 100p 100p {2*thold - 100p} {trepeat})
vhigh shigh 0 {vdd_lo}
rip sip nip 50
rim sim nim 50
rqp sqp nqp 50
rhigh shigh nhigh 50
xdip0 nip 0 0 vdd_lo vdd_lo dip0 sky130_fd_sc_hd__inv_2
xdip1 nip 0 0 vdd_lo vdd_lo dip1 sky130_fd_sc_hd__inv_2
xdip2 nip 0 0 vdd_lo vdd_lo dip2 sky130_fd_sc_hd__inv_2
xdip3 nip 0 0 vdd_lo vdd_lo dip3 sky130_fd_sc_hd__inv_2
xdim0 nim 0 0 vdd_lo vdd_lo dim0 sky130_fd_sc_hd__inv_2
xdim1 nim 0 0 vdd_lo vdd_lo dim1 sky130_fd_sc_hd__inv_2
xdim2 nim 0 0 vdd_lo vdd_lo dim2 sky130_fd_sc_hd__inv_2
xdim3 nim 0 0 vdd_lo vdd_lo dim3 sky130_fd_sc_hd__inv_2
xdqp0 nqp 0 0 vdd_lo vdd_lo dqp0 sky130_fd_sc_hd__inv_2
xdqp1 nqp 0 0 vdd_lo vdd_lo dqp1 sky130_fd_sc_hd__inv_2
xdqp2 nqp 0 0 vdd_lo vdd_lo dqp2 sky130_fd_sc_hd__inv_2
xdqp3 nqp 0 0 vdd_lo vdd_lo dqp3 sky130_fd_sc_hd__inv_2
xdqm0 nhigh 0 0 vdd_lo vdd_lo dqm0 sky130_fd_sc_hd__inv_2
xdqm1 nhigh 0 0 vdd_lo vdd_lo dqm1 sky130_fd_sc_hd__inv_2
xdqm2 nhigh 0 0 vdd_lo vdd_lo dqm2 sky130_fd_sc_hd__inv_2
xdqm3 nhigh 0 0 vdd_lo vdd_lo dqm3 sky130_fd_sc_hd__inv_2
xdsa nhigh 0 0 vdd_lo vdd_lo sa sky130_fd_sc_hd__inv_2
xdsb nhigh 0 0 vdd_lo vdd_lo sb sky130_fd_sc_hd__inv_2
xdaz nhigh 0 0 vdd_lo vdd_lo az sky130_fd_sc_hd__inv_2
xdpin nhigh 0 0 vdd_lo vdd_lo pin sky130_fd_sc_hd__inv_2
xdcclk nhigh 0 0 vdd_lo vdd_lo cclk sky130_fd_sc_hd__inv_2

* TRIM
* the half cell on, as after the calibration; trim code from the row
vt0 st0 0 {vdd_lo*(1 - floor(code/1) + 2*floor(code/2))}
vt1 st1 0 {vdd_lo*(1 - floor(code/2) + 2*floor(code/4))}
vt2 st2 0 {vdd_lo*(1 - floor(code/4) + 2*floor(code/8))}
vt3 st3 0 {vdd_lo*(1 - floor(code/8) + 2*floor(code/16))}
vt4 st4 0 {vdd_lo*(1 - floor(code/16) + 2*floor(code/32))}
rt0 st0 nt0 50
rt1 st1 nt1 50
rt2 st2 nt2 50
rt3 st3 nt3 50
rt4 st4 nt4 50
xdt0 nt0 0 0 vdd_lo vdd_lo t0 sky130_fd_sc_hd__inv_2
xdt1 nt1 0 0 vdd_lo vdd_lo t1 sky130_fd_sc_hd__inv_2
xdt2 nt2 0 0 vdd_lo vdd_lo t2 sky130_fd_sc_hd__inv_2
xdt3 nt3 0 0 vdd_lo vdd_lo t3 sky130_fd_sc_hd__inv_2
xdt4 nt4 0 0 vdd_lo vdd_lo t4 sky130_fd_sc_hd__inv_2
rlow slow 0 50
xdhalf slow 0 0 vdd_lo vdd_lo half sky130_fd_sc_hd__inv_2

* BENCH
xlo loip loim loqp loqm 0 lah_lo
xiref iref 0 lah_iref
xboard outp outm rf vdd 0 lah_board

.tran 10p {tend} 0 40p

.control
save v(outp) v(outm) v(dqp3) v(dim3) v(xtx.wop) v(xtx.wom) v(xtx.midp) v(xtx.midm) v(xtx.np) v(xtx.nm) v(xtx.xcore.g1p) v(xtx.xcore.g1m) v(xtx.xcore.g2p) v(xtx.xcore.g2m) v(xtx.xcore.sip) v(xtx.xcore.sim) v(xtx.xcore.sqp) v(xtx.xcore.sqm) v(xtx.gip) v(xtx.gim) v(xtx.gqp) v(xtx.gqm)
run
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(outp) v(outm) v(dqp3) v(dim3) v(xtx.wop) v(xtx.wom) v(xtx.midp) v(xtx.midm) v(xtx.np) v(xtx.nm) v(xtx.xcore.g1p) v(xtx.xcore.g1m) v(xtx.xcore.g2p) v(xtx.xcore.g2m) v(xtx.xcore.sip) v(xtx.xcore.sim) v(xtx.xcore.sqp) v(xtx.xcore.sqm) v(xtx.gip) v(xtx.gim) v(xtx.gqp) v(xtx.gqm)
.endc
.end
