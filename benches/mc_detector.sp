mc_detector: offset of envdet, preamp and comparator referred to the holds, by bisection on the drive
.param flo = 915meg
.param a12 = 0.80
.param delta = 0

vsupenv vdd_env 0 {vdd_lo}
vsuppre vdd_pre 0 {vdd_lo}
vsupcmp vdd_cmp 0 {vdd_lo}

* DRAIN DRIVE
* a12 is the drain amplitude a side at code 12, ss_cold and 2.4 V (signpair bench, I+ alone,
* schematic). Hold A tracks it; from 60 ns the drive is delta dB larger, and hold B tracks that.
.param ab = {a12*10**(delta/20)}
vamp amp 0 pwl(0 {a12} 60n {a12} 60.1n {ab})
bdrvp drvp 0 v = {vdd} + v(amp)*sin(2*pi*flo*time)
bdrvm drvm 0 v = {vdd} - v(amp)*sin(2*pi*flo*time)
rdrvp drvp outp 50
rdrvm drvm outm 50

* LOGIC
* Cycles 1 to 4 of a bit at 20 ns: A tracks in 40 to 60 ns, B in 80 to 99 ns with the
* preamp in auto-zero, then the compare with cclk 10 ns after pin. Both holds first track
* together for 20 ns, because a hold that starts far from the envelope, as it does after the
* operating point, pulls the envelope node and leaves B short.
vsa sa_src 0 pwl(0 {vdd_lo} 20n {vdd_lo} 20.1n 0 40n 0 40.1n {vdd_lo} 60n {vdd_lo} 60.1n 0)
rsa sa_src sa 200
vsb sb_src 0 pwl(0 {vdd_lo} 20n {vdd_lo} 20.1n 0 80n 0 80.1n {vdd_lo} 99n {vdd_lo} 99.1n 0)
rsb sb_src sb 200
vaz az_src 0 pwl(0 {vdd_lo} 100n {vdd_lo} 100.1n 0)
raz az_src az 200
vpin pin_src 0 pwl(0 0 100n 0 100.1n {vdd_lo})
rpin pin_src pin 200
vck ck_src 0 pwl(0 0 110n 0 110.1n {vdd_lo})
rck ck_src cclk 200

xdet outp outm sa sb ha hb vdd_env 0 lah_envdet
xpre ha hb az pin cmpp cmpm vdd_pre 0 lah_preamp
xcmp cmpp cmpm cclk q qb vdd_cmp 0 lah_sacmp
cq q 0 2f
cqb qb 0 2f

* The SR latch starts low, so a decision for A shows as q rising.
.ic v(q)=0 v(qb)={vdd_lo}

.control
save ha hb q qb cmpp cmpm vdd_cmp

* BISECTION
* delta is the drive on B over A in dB, and A is read higher below the flip. The first two
* steps, at the ends of the range, place the zero of the preamp output, and seven halvings
* of 0.04 dB either side of it find the comparator's flip to 0.0006 dB. Every step goes to
* mc_detector.txt, and the post script checks that the steps agree. Each transient opens a
* new plot, so the bounds are kept in variables. The cal bench runs this deck with four
* halvings and a 20 ps step, which its 1.5 CPU-minutes a sample allow.
set trials = ( 0 1 2 3 4 5 6 7 8 )
set step = 10p
echo "delta decision resolved hold_diff out_diff" > mc_detector.txt
foreach count $trials
  if $count eq 0
    set trial = -0.15
  else
    if $count eq 1
      set trial = 0.15
    else
      let middle = ($low + $high)/2
      set trial = "$&middle"
    end
  end
  alterparam delta = $trial
  reset
  tran $step 118n 0 $step
  meas tran ha_at find v(ha) at=99.5n
  meas tran hb_at find v(hb) at=99.5n
  meas tran pp_at find v(cmpp) at=109.9n
  meas tran pm_at find v(cmpm) at=109.9n
  meas tran q_end find v(q) at=118n
  meas tran qb_end find v(qb) at=118n
  meas tran rail find v(vdd_cmp) at=118n
  let decision = q_end gt rail/2
  let resolved = abs(q_end - qb_end) gt 0.8*rail
  let hold_diff = ha_at - hb_at
  let out_diff = pp_at - pm_at
  echo "$trial $&decision $&resolved $&hold_diff $&out_diff" >> mc_detector.txt
  if $count eq 0
    set out_first = "$&out_diff"
  end
  if $count eq 1
    let zero = -0.15 + 0.3*($out_first)/(($out_first) - out_diff)
    let bound = zero - 0.04
    set low = "$&bound"
    let bound = zero + 0.04
    set high = "$&bound"
  end
  if $count ge 2
    if decision
      set low = $trial
    else
      set high = $trial
    end
  end
end
.endc
.end
