lah_lodrv pair with mixer gate loads and quadrature LO

.param flo = 915meg
.param vsmix = {0.35 + (vdd - 2.4)*0.25/0.6}
vsup vdd 0 {vdd}
vsuplo vdd_lo 0 {vdd_lo}

* QUADRATURE LO, 50 OHM SOURCES
* Q starts a quarter period late from zero, so no source steps at t = 0.
vip sip 0 sin(0 0.3 {flo} 0)
vim sim 0 sin(0 -0.3 {flo} 0)
vqp sqp 0 sin(0 0.3 {flo} {0.25/flo})
vqm sqm 0 sin(0 -0.3 {flo} {0.25/flo})
rip sip loip 50
rim sim loim 50
rqp sqp loqp 50
rqm sqm loqm 50

* GATE BIAS
xlad vdd vgm vg1 vg2 0 lah_ladder

xdi loip loim gip gim vgm vdd_lo 0 lah_lodrv
xdq loqp loqm gqp gqm vgm vdd_lo 0 lah_lodrv

* MIXER GATES
vmixs ms 0 {vsmix}
vmixd md 0 1.45
xm1 md gip ms 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xm2 md gip ms 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xm3 md gim ms 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xm4 md gim ms 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xm5 md gqp ms 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xm6 md gqp ms 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xm7 md gqm ms 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xm8 md gqm ms 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

.control
save gip gim gqp gqm vdd_lo vsuplo#branch
tran 5p 150n 0 5p

* Everything is taken over the last 20 whole LO periods.
let tper = 1/915e6
let tstart = 150e-9 - 20*tper
meas tran ipmax max v(gip) from=$&tstart to=150n
meas tran ipmin min v(gip) from=$&tstart to=150n
meas tran immax max v(gim) from=$&tstart to=150n
meas tran immin min v(gim) from=$&tstart to=150n
meas tran qpmax max v(gqp) from=$&tstart to=150n
meas tran qpmin min v(gqp) from=$&tstart to=150n
meas tran qmmax max v(gqm) from=$&tstart to=150n
meas tran qmmin min v(gqm) from=$&tstart to=150n
meas tran ilo avg vsuplo#branch from=$&tstart to=150n

meas tran ti when v(gip)=v(gim) rise=1 td=$&tstart
meas tran tq when v(gqp)=v(gqm) rise=1 td=$&ti

let amps = vector(4)
let amps[0] = (ipmax - ipmin)/2
let amps[1] = (immax - immin)/2
let amps[2] = (qpmax - qpmin)/2
let amps[3] = (qmmax - qmmin)/2
let amp_min_v = vecmin(amps)
let amp_max_v = vecmax(amps)
let peaks = vector(4)
let peaks[0] = ipmax
let peaks[1] = immax
let peaks[2] = qpmax
let peaks[3] = qmmax
let peak_v = vecmax(peaks)

let lag = (tq - ti)/tper
let phase_err_deg = 360*(lag - 0.25 - floor(lag - 0.25 + 0.5))
let vlo = v(vdd_lo)[0]
let power_mw = -1000*ilo*vlo

echo "amp_min_v = $&amp_min_v"
echo "amp_max_v = $&amp_max_v"
echo "peak_v = $&peak_v"
echo "phase_err_deg = $&phase_err_deg"
echo "power_mw = $&power_mw"
.endc
.end
