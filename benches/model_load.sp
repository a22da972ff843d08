model_load: output into 50 ohm with I+ and Q+ stepped together through reduced codes to full code, then mixed levels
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
rsa sa 0 100
rsb sb 0 100
raz az 0 100
rpin pin 0 100
rcclk cclk 0 100
ccmp cmp 0 5f

* CODES
* I+ = Q+ = 4, 8, 11 and 13, then full code from 135 ns, then the mixed levels I 15 with
* Q +-5 and I +-5 with Q 15 from 170 ns; the output settles within 25 ns of a step
vcip cip 0 pwl(0 4 30n 4 30.1n 8 65n 8 65.1n 11 100n 11 100.1n 13 135n 13 135.1n 15 240n 15 240.1n 5 275n 5 275.1n 0)
vcim cim 0 pwl(0 0 275n 0 275.1n 5)
vcqp cqp 0 pwl(0 4 30n 4 30.1n 8 65n 8 65.1n 11 100n 11 100.1n 13 135n 13 135.1n 15 170n 15 170.1n 5 205n 5 205.1n 0 240n 0 240.1n 15)
vcqm cqm 0 pwl(0 0 205n 0 205.1n 5 240n 5 240.1n 0)
vctrim ctrim 0 16
vchalf chalf 0 0
xcodes cip cim cqp cqm ctrim chalf
+ dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3
+ t0 t1 t2 t3 t4 half 0 lah_swept_codes

* BENCH
xlo loip loim loqp loqm 0 lah_lo
xiref iref 0 lah_iref
xboard outp outm rf vdd 0 lah_board

.control
save v(rf)
tran 10p 310n 0 40p
set wr_singlescale
set wr_vecnames
wrdata model_load.txt v(rf)
.endc
.end
