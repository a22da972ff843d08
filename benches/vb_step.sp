lah_trim vbi recovery when twelve DAC units switch on

vsup vdd_lo 0 {vdd_lo}

* REFERENCE CURRENT
iref vdd_lo iref 50u
rref iref 0 1meg
cref iref 0 1p

* TRIM CODE 10000, HALF LOW
vt4 t4s 0 {vdd_lo}
rt4 t4s t4 100
rt0 t0 0 100
rt1 t1 0 100
rt2 t2 0 100
rt3 t3 0 100
rhalf half 0 100

xdut iref t0 t1 t2 t3 t4 half vbi vbq vdd_lo 0 lah_trim

* BIT DRIVE
vbit bits 0 pulse(0 {vdd_lo} 100n 100p 100p 1u 2u)
rbit bits bit 50
xdrvn bitb bit 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xdrvp bitb bit vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xbufn on bitb 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=24.58 ps=36.87
xbufp on bitb vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=48.58 ps=72.87
xoffn off on 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=24.58 ps=36.87
xoffp off on vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=48.58 ps=72.87

* TWELVE DAC UNITS
.subckt unitcell vb g on off d vdd_lo vss
xtgn vb on g vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtgp vb off g vdd_lo sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpd g off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu d g vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32
.ends
vd dd 0 0.35
xu1 vbi g1 on off dd vdd_lo 0 unitcell
xu2 vbi g2 on off dd vdd_lo 0 unitcell
xu3 vbi g3 on off dd vdd_lo 0 unitcell
xu4 vbi g4 on off dd vdd_lo 0 unitcell
xu5 vbi g5 on off dd vdd_lo 0 unitcell
xu6 vbi g6 on off dd vdd_lo 0 unitcell
xu7 vbi g7 on off dd vdd_lo 0 unitcell
xu8 vbi g8 on off dd vdd_lo 0 unitcell
xu9 vbi g9 on off dd vdd_lo 0 unitcell
xu10 vbi g10 on off dd vdd_lo 0 unitcell
xu11 vbi g11 on off dd vdd_lo 0 unitcell
xu12 vbi g12 on off dd vdd_lo 0 unitcell

* KEEP-ALIVE UNITS OF THE I+ AND I- DACS
vka dka 0 0.35
xka1 dka vbi 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.75 nf=2 ad=3.915 as=7.83 pd=27.58 ps=55.16
xka2 dka vbi 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.75 nf=2 ad=3.915 as=7.83 pd=27.58 ps=55.16

.control
save vbi vd#branch vka#branch
tran 20p 400n 0
meas tran vb_before find v(vbi) at=99n
meas tran vb_min min v(vbi) from=100n to=130n
meas tran vb_15 find v(vbi) at=115.1n
meas tran vb_end find v(vbi) at=399n

* Currents are averaged over 1 ns because trapezoidal integration rings on the drain sources.
meas tran iu_15 avg i(vd) from=114.6n to=115.6n
meas tran iu_end avg i(vd) from=398n to=399n
meas tran ika_15 avg i(vka) from=114.6n to=115.6n
meas tran ika_end avg i(vka) from=398n to=399n

let vbi_err_mv = 1000*(vb_15 - vb_end)
let vbi_dip_mv = 1000*(vb_before - vb_min)
let unit_err_pct = 100*(iu_15/iu_end - 1)
let keepalive_err_pct = 100*(ika_15/ika_end - 1)
echo "vbi_err_mv = $&vbi_err_mv"
echo "vbi_dip_mv = $&vbi_dip_mv"
echo "unit_err_pct = $&unit_err_pct"
echo "keepalive_err_pct = $&keepalive_err_pct"
.endc
.end
