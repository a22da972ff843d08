.subckt lah_mixer dip dim dqp dqm loip loim loqp loqm np nm vss

* I QUAD
* 96 x 0.15 um: 7.6 mA at the trough with under 0.2 V of drain-source drop near the 45
* degree point of a QPSK corner, where each gate is only 0.7 of the LO peak
xip_p np loip dip vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.9 as=15.7 pd=100.6 ps=113.2 $ I+ to np
xip_m nm loim dip vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.9 as=15.7 pd=100.6 ps=113.2 $ I+ to nm
* the I- pair takes the LO crossed, so its keep-alive cancels against the I+ one
xim_p np loim dim vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.9 as=15.7 pd=100.6 ps=113.2 $ I- to np
xim_m nm loip dim vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.9 as=15.7 pd=100.6 ps=113.2 $ I- to nm

* Q QUAD
xqp_p np loqp dqp vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.9 as=15.7 pd=100.6 ps=113.2 $ Q+ to np
xqp_m nm loqm dqp vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.9 as=15.7 pd=100.6 ps=113.2 $ Q+ to nm
xqm_p np loqm dqm vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.9 as=15.7 pd=100.6 ps=113.2 $ Q- to np
xqm_m nm loqp dqm vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.9 as=15.7 pd=100.6 ps=113.2 $ Q- to nm

.ends lah_mixer
