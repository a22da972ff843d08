noise_detector: small-signal noise of the holds, preamp and comparator inputs
.param track = 1
.param zero = 1
.param compare = 0
.param hold_level = 0.31

vsupenv vdd_env 0 {vdd_lo}
vsuppre vdd_pre 0 {vdd_lo}
vsupcmp vdd_cmp 0 {vdd_lo}

* DRAINS
* at vdd through 50 ohm without drive, because .noise linearises about the operating point
vdrvp drvp 0 dc {vdd} ac 1
vdrvm drvm 0 {vdd}
rdrvp drvp outp 50
rdrvm drvm outm 50

* LOGIC
vsa sa_src 0 {track*vdd_lo}
rsa sa_src sa 200
vsb sb_src 0 {track*vdd_lo}
rsb sb_src sb 200
vaz az_src 0 {zero*vdd_lo}
raz az_src az 200
vpin pin_src 0 {compare*vdd_lo}
rpin pin_src pin 200
vck ck_src 0 0
rck ck_src cclk 200

xdet outp outm sa sb ha hb vdd_env 0 lah_envdet
xpre ha hb az pin cmpp cmpm vdd_pre 0 lah_preamp
xcmp cmpp cmpm cclk q qb vdd_cmp 0 lah_sacmp
cq q 0 2f
cqb qb 0 2f

* DC TIES
* 1 Gohm ties give the floating holds (hold_level, the code-12 level at ss_cold) and the
* comparator inputs (0.8 of vdd_lo) an operating point. Their corners lie below 300 Hz, far
* under the band integrated here.
vhold hold_tie 0 {hold_level}
rtiea ha hold_tie 1g
rtieb hb hold_tie 1g
vclamp clamp_tie 0 {0.8*vdd_lo}
rtiep cmpp clamp_tie 1g
rtiem cmpm clamp_tie 1g

.control
* The spectra go to files for the post script, which weights them for two samples taken
* apart in time. KLU gives wrong .noise results, so the default sparse solver is used.
set wr_singlescale
set wr_vecnames

* HOLD A WHILE TRACKING
noise v(ha) vdrvp dec 50 100k 20g
setplot previous
wrdata noise_hold.txt onoise_spectrum

* CLAMPED PREAMP OUTPUTS IN AUTO-ZERO
alterparam track = 0
reset
noise v(cmpp, cmpm) vdrvp dec 50 100k 20g
setplot previous
wrdata noise_clamp.txt onoise_spectrum

* PREAMP OUTPUTS IN COMPARE
alterparam zero = 0
alterparam compare = 1
reset
noise v(cmpp, cmpm) vdrvp dec 50 100k 20g
setplot previous
wrdata noise_compare.txt onoise_spectrum
.endc
.end
