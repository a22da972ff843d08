lah_trim code sweep with DAC unit loads

vsup vdd_lo 0 {vdd_lo}

* REFERENCE CURRENT
iref vdd_lo iref 50u
rref iref 0 1meg
cref iref 0 1p

* TRIM INPUTS
* The sweep variable counts half as bit 5, so one dc sweep holds every code.
vcode n 0 0
bt0 t0s 0 v = {vdd_lo}*(floor(v(n)+0.5) - 2*floor(floor(v(n)+0.5)/2))
bt1 t1s 0 v = {vdd_lo}*(floor(v(n)/2+0.25) - 2*floor(floor(v(n)/2+0.25)/2))
bt2 t2s 0 v = {vdd_lo}*(floor(v(n)/4+0.125) - 2*floor(floor(v(n)/4+0.125)/2))
bt3 t3s 0 v = {vdd_lo}*(floor(v(n)/8+0.0625) - 2*floor(floor(v(n)/8+0.0625)/2))
bt4 t4s 0 v = {vdd_lo}*(floor(v(n)/16+0.03125) - 2*floor(floor(v(n)/16+0.03125)/2))
bhalf halfs 0 v = {vdd_lo}*floor(v(n)/32+0.015625)
rt0 t0s t0 100
rt1 t1s t1 100
rt2 t2s t2 100
rt3 t3s t3 100
rt4 t4s t4 100
rhalf halfs half 100

xdut iref t0 t1 t2 t3 t4 half vbi vbq vdd_lo 0 lah_trim

* DAC UNIT LOADS
vdi di 0 0.35
vdq dq 0 0.35
xtgni vbi vdd_lo gi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgpi vbi 0 gi vdd_lo sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xui di gi 0 0 sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32
xtgnq vbq vdd_lo gq 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgpq vbq 0 gq vdd_lo sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xuq dq gq 0 0 sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32

.control
save vbi vdd_lo vdi#branch vdq#branch vsup#branch xdut.ndi
dc vcode 0 63 1
let ratio = 20*log10(i(vdq)/i(vdi))
let step = ratio[1,31] - ratio[0,30]
let range_lo_db = ratio[0]
let range_hi_db = ratio[31]
let step_min_db = vecmin(step)
let step_max_db = vecmax(step)
let carry_step_db = ratio[16] - ratio[15]
let half_step_lo_db = ratio[32] - ratio[0]
let half_step_hi_db = ratio[63] - ratio[31]
let vbi_v = v(vbi)[0]
let follower_offset_mv = 1000*(v(vbi)[0] - v(xdut.ndi)[0])
let unit_ua = -1e6*i(vdi)[0]
let power_mw = -1000*v(vdd_lo)[16]*i(vsup)[16]
echo "range_lo_db = $&range_lo_db"
echo "range_hi_db = $&range_hi_db"
echo "step_min_db = $&step_min_db"
echo "step_max_db = $&step_max_db"
echo "carry_step_db = $&carry_step_db"
echo "half_step_lo_db = $&half_step_lo_db"
echo "half_step_hi_db = $&half_step_hi_db"
echo "vbi_v = $&vbi_v"
echo "follower_offset_mv = $&follower_offset_mv"
echo "unit_ua = $&unit_ua"
echo "power_mw = $&power_mw"
.endc
.end
