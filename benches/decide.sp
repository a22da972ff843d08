lah_envdet, lah_preamp and lah_sacmp deciding preset hold differences of 0.5 and 1 mV

.param flo = 915meg
* a12, the code-12 drain amplitude a side, from the transmitter run of benches/detector.tcl
.include code12.inc
.param track = 1
.param compare = 0
.param hold = 0.4
.param delta = 0
.param qstart = 0

vsupenv vdd_env 0 {vdd_lo}
vsuppre vdd_pre 0 {vdd_lo}
vsupcmp vdd_cmp 0 {vdd_lo}

* DRAIN DRIVE
* I-only code 12 stays on, as in the compare cycles.
vdrvp drvp 0 sin({vdd} {a12} {flo})
vdrvm drvm 0 sin({vdd} {-a12} {flo})
rdrvp drvp outp 50
rdrvm drvm outm 50

* LOGIC
* Cycles 1 to 3 of a bit (auto-zero), then cycle 4 with cclk on the falling clock edge.
vsa sa_src 0 {track*vdd_lo}
rsa sa_src sa 200
vsb sb_src 0 {track*vdd_lo}
rsb sb_src sb 200
vaz az_src 0 pwl(0 {vdd_lo} 60n {vdd_lo} 60.1n {vdd_lo*(1-compare)})
raz az_src az 200
vpin pin_src 0 pwl(0 0 60n 0 60.1n {vdd_lo*compare})
rpin pin_src pin 200
vck ck_src 0 pwl(0 0 70n 0 70.1n {vdd_lo*compare} 80n {vdd_lo*compare} 80.1n 0)
rck ck_src cclk 200

xdet outp outm sa sb ha hb vdd_env 0 lah_envdet
xpre ha hb az pin cmpp cmpm vdd_pre 0 lah_preamp
xcmp cmpp cmpm cclk q qb vdd_cmp 0 lah_sacmp
cq q 0 2f
cqb qb 0 2f

* The holds start at the preset levels, and the SR latch starts at the wrong answer.
.ic v(ha)={hold + delta/2} v(hb)={hold - delta/2} v(q)={qstart} v(qb)={vdd_lo - qstart}

.control
save ha hb q qb cmpp cmpm vdd_env xpre.vtie vsupenv#branch vsuppre#branch vsupcmp#branch

* HOLD LEVEL
* Both holds track the code-12 envelope with the preamp in auto-zero.
tran 10p 100n 0 10p
let span = 20/915e6
let tlevel = 100e-9 - span
meas tran level avg v(ha) from=$&tlevel to=100n
meas tran vlo avg v(vdd_env) from=0 to=100n
meas tran tie avg v(xpre.vtie) from=$&tlevel to=100n
let tie_offset_mv = 1000*(tie - level)
echo "hold_level_v = $&level"
echo "tie_offset_mv = $&tie_offset_mv"

* Totals are kept in variables, because every transient opens a new plot.
set supply = "$&vlo"
set wrong_count = 0
set power_sum = 0
set case_count = 0
set delay_max = 0

* CASES
* Each name carries A minus B in uV.
alterparam track = 0
alterparam compare = 1
alterparam hold = $&level
foreach size 500 1000
  foreach sign 1 -1
    if $sign gt 0
      set side = plus
    else
      set side = minus
    end
    let delta_v = $sign*$size*1e-6
    let qinit = $supply*(delta_v lt 0)
    alterparam delta = $&delta_v
    alterparam qstart = $&qinit
    reset
    tran 10p 85n 0 10p

    * A missing measure leaves -1, which reads as a wrong decision.
    let qend = -1
    let qbend = -1
    meas tran qend find v(q) at=80n
    meas tran qbend find v(qb) at=80n
    * A wrong decision never crosses, so the delay keeps the cycle edge and the miss counts once.
    let qcross = 70.05e-9
    meas tran qcross when v(q)=$supply/2 cross=1 td=70n
    meas tran outp_at find v(cmpp) at=70n
    meas tran outm_at find v(cmpm) at=70n
    meas tran ienv avg vsupenv#branch from=0 to=80n
    meas tran ipre avg vsuppre#branch from=0 to=80n
    meas tran icmp avg vsupcmp#branch from=0 to=80n
    let dout = 1000*(outp_at - outm_at)
    let decision = qend gt $supply/2
    let high = (qend gt 0.8*$supply) and (qbend lt 0.2*$supply)
    let low = (qend lt 0.2*$supply) and (qbend gt 0.8*$supply)
    let right = (high or low) and (decision eq ($sign gt 0))
    let total = $wrong_count + (right eq 0)
    set wrong_count = "$&total"
    let total = $power_sum - 1000*$supply*(ienv + ipre + icmp)
    set power_sum = "$&total"
    let total = $case_count + 1
    set case_count = "$&total"
    set dout_{$side}{$size} = "$&dout"
    let total = max($delay_max, 1e9*(qcross - 70.05e-9))
    set delay_max = "$&total"
    echo "q_{$side}{$size} = $&decision"
    echo "dout_{$side}{$size}_mv = $&dout"
  end
end

* GAIN AND RESIDUAL
* From the 1 mV pair, referred to the holds. The comparator offset is not included.
let preamp_gain = ($dout_plus1000 - $dout_minus1000)/2
let residual_uv = 1000*($dout_plus1000 + $dout_minus1000)/2/preamp_gain
let power_chain_mw = $power_sum/$case_count
echo "cases = $case_count"
echo "wrong = $wrong_count"
echo "preamp_gain = $&preamp_gain"
echo "residual_uv = $&residual_uv"
echo "decision_delay_ns = $delay_max"
echo "power_chain_mw = $&power_chain_mw"
set residual_kept = "$&residual_uv"

* FLIP POINT
* Bisection on A minus B between -1 and +1 mV, seven steps to 16 uV. The decision turns
* where A minus B plus the residual meets the comparator's offset over the preamp gain.
set flip_low = -1000
set flip_high = 1000
repeat 7
  let flip_mid = ($flip_low + $flip_high)/2
  set flip_try = "$&flip_mid"
  let delta_v = flip_mid*1e-6
  let qinit = $supply*(delta_v lt 0)
  alterparam delta = $&delta_v
  alterparam qstart = $&qinit
  reset
  tran 10p 85n 0 10p
  let qend = -1
  meas tran qend find v(q) at=80n
  if qend gt $supply/2
    set flip_high = "$flip_try"
  else
    set flip_low = "$flip_try"
  end
end
let flip_uv = ($flip_low + $flip_high)/2
let comparator_uv = flip_uv + $residual_kept
echo "flip_uv = $&flip_uv"
echo "comparator_uv = $&comparator_uv"
.endc

.end
