dac: each DAC through its 16 codes, fundamental into 50 ohm
.include $ROOT/spice/lah_tx.spice
.include $ROOT/benches/lah_bench.spice

* SUPPLIES
vsup vdds 0 {vdd}
rsup vdds vdd 0.05
vlo vlos 0 {vdd_lo}
rlo vlos vdd_lo 0.05

* TRANSMITTER
xtx outp outm loip loim loqp loqm iref
+ dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3
+ t0 t1 t2 t3 t4 half sa sb az pin cclk cmp vdd vdd_lo 0 lah_tx
xcodes nc_ip0 nc_ip1 nc_ip2 nc_ip3 nc_im0 nc_im1 nc_im2 nc_im3 nc_qp0 nc_qp1 nc_qp2 nc_qp3
+ nc_qm0 nc_qm1 nc_qm2 nc_qm3 t0 t1 t2 t3 t4 half 0 lah_codes ctrim=16
rsa sa 0 100
rsb sb 0 100
raz az 0 100
rpin pin 0 100
rcclk cclk 0 100
ccmp cmp 0 5f

* BENCH
xlo loip loim loqp loqm 0 lah_lo
xiref iref 0 lah_iref
xboard outp outm rf vdd 0 lah_board

* CODE SEQUENCE
* logic levels with 100 ps edges from 100 ohm, as from the controller's own bridges
acode [d_ip3 d_ip2 d_ip1 d_ip0 d_im3 d_im2 d_im1 d_im0 d_qp3 d_qp2 d_qp1 d_qp0 d_qm3 d_qm2 d_qm1 d_qm0] codes
.model codes d_source(input_file="$ROOT/benches/dac.vec")
abits [d_ip3 d_ip2 d_ip1 d_ip0 d_im3 d_im2 d_im1 d_im0 d_qp3 d_qp2 d_qp1 d_qp0 d_qm3 d_qm2 d_qm1 d_qm0]
+ [b_dip3 b_dip2 b_dip1 b_dip0 b_dim3 b_dim2 b_dim1 b_dim0 b_dqp3 b_dqp2 b_dqp1 b_dqp0 b_dqm3 b_dqm2 b_dqm1 b_dqm0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_lo} out_undef={vdd_lo/2} input_load=1f t_rise=100p t_fall=100p

r_dip3 b_dip3 dip3 100
r_dip2 b_dip2 dip2 100
r_dip1 b_dip1 dip1 100
r_dip0 b_dip0 dip0 100
r_dim3 b_dim3 dim3 100
r_dim2 b_dim2 dim2 100
r_dim1 b_dim1 dim1 100
r_dim0 b_dim0 dim0 100
r_dqp3 b_dqp3 dqp3 100
r_dqp2 b_dqp2 dqp2 100
r_dqp1 b_dqp1 dqp1 100
r_dqp0 b_dqp0 dqp0 100
r_dqm3 b_dqm3 dqm3 100
r_dqm2 b_dqm2 dqm2 100
r_dqm1 b_dqm1 dqm1 100
r_dqm0 b_dqm0 dqm0 100

.tran 10p 2088n 0 40p

.control
save v(rf)
run
set wr_singlescale
set wr_vecnames
wrdata dac.txt v(rf)
.endc
.end
