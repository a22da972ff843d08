dac_step: I+ DAC output 15 ns after a 0 to 12 step, through the trim buffer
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
xcodes dip0 dip1 nc_ip2 nc_ip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3
+ t0 t1 t2 t3 t4 half 0 lah_codes ctrim=16
rsa sa 0 100
rsb sb 0 100
raz az 0 100
rpin pin 0 100
rcclk cclk 0 100
ccmp cmp 0 5f

* STEP TO CODE 12
* bits 2 and 3 rise together at 20 ns with 100 ps edges from 100 ohm
vb2 sb2 0 pwl(0 0 20n 0 20.1n {vdd_lo})
vb3 sb3 0 pwl(0 0 20n 0 20.1n {vdd_lo})
rb2 sb2 dip2 100
rb3 sb3 dip3 100

* BENCH
xlo loip loim loqp loqm 0 lah_lo
xiref iref 0 lah_iref
xboard outp outm rf vdd 0 lah_board

* The figure is parts in ten thousand of the output amplitude, so this bench keeps tighter
* tolerances than the configuration (reltol 1e-4, trtol 7 and a 10 ps step).
.option reltol=1e-4 trtol=7
.tran 10p 120n 0 10p

.control
save v(rf)
run

* 915 MHz amplitude at the output over three LO cycles centred 15 ns after the step, against
* the last 30 cycles
let tcycle = 1/915e6
let ci = v(rf)*cos(2*pi*915e6*time)
let si = v(rf)*sin(2*pi*915e6*time)
let ta = 35n - 1.5*tcycle
let tb = 35n + 1.5*tcycle
let tc = 120n - 30*tcycle
meas tran ci_at15 integ ci from=$&ta to=$&tb
meas tran si_at15 integ si from=$&ta to=$&tb
meas tran ci_final integ ci from=$&tc to=120n
meas tran si_final integ si from=$&tc to=120n
let a_at15 = 2*sqrt(ci_at15^2 + si_at15^2)/(tb - ta)
let a_final = 2*sqrt(ci_final^2 + si_final^2)/(120n - tc)
let error_pct = 100*abs(a_at15 - a_final)/a_final
let final_mv = 1e3*a_final
echo "error_pct = $&error_pct"
echo "final_mv = $&final_mv"
.endc
.end
