signpair: each DAC alone at code 12 with the trim at 10000, output amplitude into 50 ohm
.include $ROOT/spice/lah_tx.spice
.include $ROOT/benches/lah_bench.spice
.param cip=0 cim=0 cqp=0 cqm=0

* SUPPLIES
vsup vdds 0 {vdd}
rsup vdds vdd 0.05
vlo vlos 0 {vdd_lo}
rlo vlos vdd_lo 0.05

* TRANSMITTER
xtx outp outm loip loim loqp loqm iref
+ dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3
+ t0 t1 t2 t3 t4 half sa sb az pin cclk cmp vdd vdd_lo 0 lah_tx
xcodes dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3
+ t0 t1 t2 t3 t4 half 0 lah_codes cip={cip} cim={cim} cqp={cqp} cqm={cqm} ctrim=16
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

.control
save v(rf) v(outp) v(outm)
set wr_singlescale
set wr_vecnames

* ONE DAC AT A TIME
* Each run starts from the operating point at its code, so all four see the same start-up
* and their ratios hold far tighter than each amplitude. The mismatch sample is kept across
* alterparam and reset.
foreach dac ip im qp qm
  alterparam cip = 0
  alterparam cim = 0
  alterparam cqp = 0
  alterparam cqm = 0
  alterparam c{$dac} = 12
  reset
  tran 10p 40n 0 40p
  wrdata signpair_{$dac}.txt v(rf) v(outp) v(outm)
end
.endc
.end
