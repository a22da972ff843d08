model_trim: stack current at DC through the Q trim codes, drains on the supply
.include $ROOT/spice/lah_tx.spice
.include $ROOT/benches/lah_bench.spice

* SUPPLIES
vsup vdds 0 {vdd}
rsup vdds vdd 0.05
vlo vlos 0 {vdd_lo}
rlo vlos vdd_lo 0.05

* TRANSMITTER
* The drains sit on the supply through 0 V sources, which read the stack current.
vop vdd outp 0
vom vdd outm 0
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
vcip cip 0 0
vcim cim 0 0
vcqp cqp 0 0
vcqm cqm 0 0
vctrim ctrim 0 16
vchalf chalf 0 0
xcodes cip cim cqp cqm ctrim chalf
+ dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3
+ t0 t1 t2 t3 t4 half 0 lah_swept_codes

* BENCH
xlo loip loim loqp loqm 0 lah_lo
xiref iref 0 lah_iref

.control
set wr_singlescale
set wr_vecnames

* TRIM
* Q+ at code 12 through every trim code with half low, then the half cell at trim 16,
* then every DAC at 0 at both ends of the trim range
alter vcqp = 12
dc vctrim 0 31 1
let istack = i(vop) + i(vom)
wrdata model_trim.txt istack
dc vchalf 0 1 1
let istack = i(vop) + i(vom)
wrdata model_trim_half.txt istack
alter vcqp = 0
dc vctrim 0 31 31
let istack = i(vop) + i(vom)
wrdata model_trim_idle.txt istack
.endc
.end
