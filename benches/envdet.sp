lah_envdet detector gain, common-mode rejection and hold settling at the code-12 level

.param flo = 915meg

* The sink gates sit behind a 60 kHz filter, so a nA of solver error there reads as hold
* settling. The deck tightens abstol and vntol against the configuration's.
.option abstol=1e-12 vntol=1e-7
* a12, the code-12 drain amplitude a side, from the transmitter run of benches/detector.tcl
.include code12.inc
.param aup = {a12*10**(0.5/20)}
.param adown = {a12*10**(-0.5/20)}
.param aq = {a12*10**(-0.2/20)}

vsupenv vdd_env 0 {vdd_lo}
vsupload vdd_load 0 {vdd_lo}

* DRAIN DRIVE
* Differential and common-mode amplitudes a side, in segments of 100 ns.
vdiff adiff 0 pwl(0 0 100n 0 101n {a12} 200n {a12} 201n {aup} 300n {aup} 301n {adown} 400n {adown}
+ 401n 0 500n 0 501n {aq} 600n {aq} 601n {a12} 800n {a12} 801n {aq} 950n {aq})
vcomm acomm 0 pwl(0 0 400n 0 401n {a12} 500n {a12} 501n 0 950n 0)
bdrvp drvp 0 v = {vdd} + (v(adiff) + v(acomm))*sin(2*pi*flo*time)
bdrvm drvm 0 v = {vdd} - (v(adiff) - v(acomm))*sin(2*pi*flo*time)
rdrvp drvp outp 50
rdrvm drvm outm 50

* LOGIC
* Hold A tracks through the level segments, then in two 20 ns windows after each step.
vsa sa_src 0 pwl(0 {vdd_lo} 600n {vdd_lo} 600.1n 0 620n 0 620.1n {vdd_lo} 640n {vdd_lo} 640.1n 0
+ 720n 0 720.1n {vdd_lo} 740n {vdd_lo} 740.1n 0 820n 0 820.1n {vdd_lo} 840n {vdd_lo} 840.1n 0
+ 920n 0 920.1n {vdd_lo} 940n {vdd_lo} 940.1n 0)
rsa sa_src sa 200
vsb sb_src 0 0
rsb sb_src sb 200
vaz az_src 0 {vdd_lo}
raz az_src az 200
vpin pin_src 0 0
rpin pin_src pin 200
vck ck_src 0 0
rck ck_src cclk 200

xdet outp outm sa sb ha hb vdd_env 0 lah_envdet
xpre ha hb az pin cmpp cmpm vdd_load 0 lah_preamp
xcmp cmpp cmpm cclk q qb vdd_load 0 lah_sacmp
cq q 0 2f
cqb qb 0 2f

.control
save ha vdd_env vsupenv#branch
tran 10p 950n 0 10p

* LEVELS
* Each average spans 20 whole LO periods at the end of its segment.
let span = 20/915e6
let t1 = 200e-9 - span
let t2 = 300e-9 - span
let t3 = 400e-9 - span
let t4 = 500e-9 - span
let t0 = 100e-9 - span
meas tran hold_rest avg v(ha) from=$&t0 to=100n
meas tran hold_a12 avg v(ha) from=$&t1 to=200n
meas tran hold_up avg v(ha) from=$&t2 to=300n
meas tran hold_down avg v(ha) from=$&t3 to=400n
meas tran hold_comm avg v(ha) from=$&t4 to=500n
meas tran ripple_max max v(ha) from=$&t1 to=200n
meas tran ripple_min min v(ha) from=$&t1 to=200n
meas tran ienv avg vsupenv#branch from=$&t1 to=200n
meas tran vlo avg v(vdd_env) from=$&t1 to=200n

* SETTLING
meas tran hold_step_up find v(ha) at=645n
meas tran hold_final_up find v(ha) at=745n
meas tran hold_step_down find v(ha) at=845n
meas tran hold_final_down find v(ha) at=945n

let diff_change = hold_a12 - hold_rest
let comm_change = abs(hold_comm - hold_rest)
let hold_level_v = hold_a12
let diff_change_mv = 1000*diff_change
let comm_change_mv = 1000*comm_change
let cmrr_db = 20*log10(diff_change/comm_change)
let gain_mv_per_db = 1000*(hold_up - hold_down)
let ripple_mv = 1000*(ripple_max - ripple_min)
let settle_up_mv = 1000*(hold_step_up - hold_final_up)
let settle_down_mv = 1000*(hold_step_down - hold_final_down)
let step_mv = 1000*(hold_final_up - hold_final_down)
let power_envdet_mw = -1000*vlo*ienv
echo "hold_level_v = $&hold_level_v"
echo "diff_change_mv = $&diff_change_mv"
echo "comm_change_mv = $&comm_change_mv"
echo "cmrr_db = $&cmrr_db"
echo "gain_mv_per_db = $&gain_mv_per_db"
echo "ripple_mv = $&ripple_mv"
echo "settle_up_mv = $&settle_up_mv"
echo "settle_down_mv = $&settle_down_mv"
echo "step_mv = $&step_mv"
echo "power_envdet_mw = $&power_envdet_mw"
.endc

.end
