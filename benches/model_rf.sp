model_rf: RF current of each DAC alone through its codes, and of Q+ at both ends of the trim, drains on the supply
.include $ROOT/spice/lah_tx.spice
.include $ROOT/benches/lah_bench.spice

* SUPPLIES
vsup vdds 0 {vdd}
rsup vdds vdd 0.05
vlo vlos 0 {vdd_lo}
rlo vlos vdd_lo 0.05

* TRANSMITTER
* The drains sit on the supply through 0 V sources, so the stack works into no swing and
* its output current is the DAC current through the mixer.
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
save i(vop) i(vom)
set wr_singlescale
set wr_vecnames

* CODE SWEEPS
* Each code of each DAC runs alone from its operating point for 16 ns. The LO coupling
* settles the output current to 0.05 % in 20 ns, and alike at every code, so ratios of
* codes hold to 0.3 % at 16 ns. The cal bench runs code 12 alone.
set codes = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
foreach dac ip im qp qm
  foreach code $codes
    alter vcip = 0
    alter vcim = 0
    alter vcqp = 0
    alter vcqm = 0
    alter vc{$dac} = $code
    tran 10p 16n 0 40p
    let idiff = i(vop) - i(vom)
    wrdata model_rf_{$dac}{$code}.txt idiff
  end
end

* Q+ AT BOTH ENDS OF THE TRIM
alter vcip = 0
alter vcim = 0
alter vcqm = 0
alter vcqp = 12
foreach trim 0 31
  alter vctrim = $trim
  tran 10p 16n 0 40p
  let idiff = i(vop) - i(vom)
  wrdata model_rf_trim{$trim}.txt idiff
end
.endc
.end
