* lah_core: the RF core, drawn as one cell by layout/lah_core.tcl. This file is its LVS source.
* Every device here is drawn; nothing ideal.

.subckt lah_core outp outm np nm midp midm vg1 vg2 gip gim gqp gqm vbi vbq
+ dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3 vdd_lo vss

* The drawn RF core: four current DACs, the mixer octet and the stacked pair with its gate
* MIMs and feeds. np, nm and midp, midm are ports only for the well diodes in lah_tx.

* CURRENT DACS
xdac_ip sip vbi dip0 dip1 dip2 dip3 vdd_lo vss lah_dac4
xdac_im sim vbi dim0 dim1 dim2 dim3 vdd_lo vss lah_dac4
xdac_qp sqp vbq dqp0 dqp1 dqp2 dqp3 vdd_lo vss lah_dac4
xdac_qm sqm vbq dqm0 dqm1 dqm2 dqm3 vdd_lo vss lah_dac4

* MIXER AND STACK
xmixer sip sim sqp sqm gip gim gqp gqm np nm vss lah_mixer
xstack np nm midp midm outp outm vg1 vg2 g1p g1m g2p g2m vss lah_stack

.ends lah_core

.subckt lah_dac4 out vb b0 b1 b2 b3 vdd_lo vss

* BIT DRIVERS
* each bit line is inverted once for the switch gates, so a bit high connects its units to vb
xd0n b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size, drives 2 switch gates
xd0p b0n b0 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for equal edges
xd1n b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size
xd1p b1n b1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
xd2n b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4-unit switch load
xd2p b2n b2 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x n
xd3n b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8-unit switch load
xd3p b3n b3 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x n

* GATE SWITCHES
* transmission gate from vb and a pull-down to vss, scaled with the units on each line so
* every line settles in about the same time. The pass devices are low-Vt because near
* vb = 0.8 V at ss_cold the standard ones, with 0.8 V of source-body bias, fall into weak
* inversion and the line crawls the last 20 mV (dac_step read 24 % short at 15 ns). They are
* 2.25 times as wide as for the 45 um2 units, the ratio of the unit gate areas. At the old
* widths the lines still trailed the overshoot of vb 15 ns after a step, and dac_step read
* the output 0.87 % high.
xs0n vb b0 s0 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ one unit's 0.9 pF line
xs0p vb b0n s0 vdd_lo sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ helps near vb = 0.8 V at ss
xs0d s0 b0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pull-down
xs1n vb b1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 2 units
xs1p vb b1n s1 vdd_lo sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 2 units
xs1d s1 b1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units
xs2n vb b2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ 4 units
xs2p vb b2n s2 vdd_lo sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ 4 units
xs2d s2 b2n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units
xs3n vb b3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ 8 units, drawn as 2 fingers of 18
xs3p vb b3n s3 vdd_lo sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ 8 units, 2 fingers of 18
xs3d s3 b3n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 units

* GATE RESISTORS
* Each line reaches its switches through a resistor that sets its time constant near 0.8 ns
* at every supply. A switched line then turns its units on over some 3 ns, so a whole array
* neither rings the output network nor jolts vb, which the switches alone did in about a
* nanosecond with vdd_lo at 1.98 V. All four are 0.6 um long and scale their width with the
* line, so every line keeps the same time constant.
xr0 s0 g0 vss sky130_fd_pr__res_high_po w=0.69 l=0.6 $ 0.81 kohm, 0.89 at ss_cold, one unit's 0.9 pF
xr1 s1 g1 vss sky130_fd_pr__res_high_po w=1.41 l=0.6 $ 0.42 kohm, 2 units
xr2 s2 g2 vss sky130_fd_pr__res_high_po w=2.85 l=0.6 $ 0.21 kohm, 4 units
xr3 s3 g3 vss sky130_fd_pr__res_high_po w=5.73 l=0.6 $ 0.11 kohm, 8 units

* KEEP-ALIVE
xka out vb vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.75 nf=2 ad=3.915 as=7.83 pd=27.58 ps=55.16 $ 0.1 mA, a fifth of a unit at its length, always on

* UNIT CELLS
* 0.5 mA each, separate instances so every unit draws its own mismatch. 135 x 0.75 um gives
* 101 um2 of gate, about 0.5 % sigma a unit at ss_cold, so the worst sign pair at code 12 stays
* near 0.06 dB; W/L of 180 keeps the overdrive near 0.1 V, saturated at 0.35 V of drain
xu0 out g0 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu1a out g1 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu1b out g1 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu2a out g2 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu2b out g2 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu2c out g2 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu2d out g2 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu3a out g3 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu3b out g3 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu3c out g3 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu3d out g3 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu3e out g3 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu3f out g3 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu3g out g3 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit
xu3h out g3 vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.75 nf=6 ad=19.575 as=26.1 pd=136.74 ps=182.32 $ unit

.ends lah_dac4

.subckt lah_mixer dip dim dqp dqm loip loim loqp loqm np nm vss

* I QUAD
* 96 x 0.15 um: 7.6 mA at the trough with under 0.2 V of drain-source drop near the 45
* degree point of a QPSK corner, where each gate is only 0.7 of the LO peak. Junction areas are
* Magic's for the drawn octet (0.33 um strips), in which the I+ and Q+ pairs take the end strips.
xip_p np loip dip vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=15.84 as=16.71 pd=101.28 ps=107.57 $ I+ to np
xip_m nm loim dip vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=15.84 as=16.71 pd=101.28 ps=107.57 $ I+ to nm
* the I- pair takes the LO crossed, so its keep-alive cancels against the I+ one
xim_p np loim dim vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=15.84 as=15.84 pd=101.28 ps=101.28 $ I- to np
xim_m nm loip dim vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=15.84 as=15.84 pd=101.28 ps=101.28 $ I- to nm

* Q QUAD
xqp_p np loqp dqp vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=15.84 as=16.71 pd=101.28 ps=107.57 $ Q+ to np
xqp_m nm loqm dqp vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=15.84 as=16.71 pd=101.28 ps=107.57 $ Q+ to nm
xqm_p np loqm dqm vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=15.84 as=15.84 pd=101.28 ps=101.28 $ Q- to np
xqm_m nm loqp dqm vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=15.84 as=15.84 pd=101.28 ps=101.28 $ Q- to nm

.ends lah_mixer

.subckt lah_stack np nm midp midm outp outm vg1 vg2 g1p g1m g2p g2m vss

* GATE FEEDS
* 4.4 kohm against the gate MIM gives under 2 ns, short against a 100 ns supply ramp,
* and is still ten times the MIM's reactance at 915 MHz
xr1p vg1 g1p vss sky130_fd_pr__res_high_po w=0.35 l=3.5 $ 4.4 kohm, about 330 ohm/sq
xr1m vg1 g1m vss sky130_fd_pr__res_high_po w=0.35 l=3.5 $ 4.4 kohm, about 330 ohm/sq
xr2p vg2 g2p vss sky130_fd_pr__res_high_po w=0.35 l=3.5 $ 4.4 kohm, about 330 ohm/sq
xr2m vg2 g2m vss sky130_fd_pr__res_high_po w=0.35 l=3.5 $ 4.4 kohm, about 330 ohm/sq

* GATE CAPACITORS
* sized by the pa and stress_full runs so that the mixer, M3 and M4 each hold a third of
* the drain swing (about 1.37 V apiece at 3.0 V)
xc1p g1p vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, lower gate swings about a third
xc1m g1m vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
xc2p g2p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, upper gate swings about two thirds
xc2m g2m vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF

* STACKED FETS
* each in its own isolated p-well, body to source and deep n-well to its own drain;
* 240 um keeps the knee near 0.2 V at the 15 mA trough. The well diodes sit in lah_tx on
* the ports np, nm, midp, midm, outp and outm, because the extraction draws none. Junction
* areas are those drawn, with 0.33 um strips between the gates.
xm3p midp g1p np np sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=39.6 as=42.5 pd=247.92 ps=268.5 $ lower, 24 fingers of 10 um
xm4p outp g2p midp midp sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=39.6 as=42.5 pd=247.92 ps=268.5 $ upper
xm3m midm g1m nm nm sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=39.6 as=42.5 pd=247.92 ps=268.5 $ lower
xm4m outm g2m midm midm sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=39.6 as=42.5 pd=247.92 ps=268.5 $ upper

.ends lah_stack
