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
* inversion and the line crawls the last 20 mV (dac_step read 24 % short at 15 ns).
xs0n vb b0 g0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 pF line, tau well under 1 ns
xs0p vb b0n g0 vdd_lo sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps near vb = 0.8 V at ss
xs0d g0 b0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pull-down
xs1n vb b1 g1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units
xs1p vb b1n g1 vdd_lo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units
xs1d g1 b1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units
xs2n vb b2 g2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 units
xs2p vb b2n g2 vdd_lo sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 units
xs2d g2 b2n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units
xs3n vb b3 g3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 8 units
xs3p vb b3n g3 vdd_lo sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 8 units
xs3d g3 b3n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 units

* KEEP-ALIVE
xka out vb vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ 0.1 mA, a fifth of a unit, always on

* UNIT CELLS
* 0.5 mA each, separate instances so every unit draws its own mismatch. 90 x 0.5 um gives
* 45 um2 of gate and an overdrive near 0.1 V, so a unit stays saturated at 0.35 V of drain
xu0 out g0 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu1a out g1 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu1b out g1 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu2a out g2 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu2b out g2 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu2c out g2 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu2d out g2 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu3a out g3 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu3b out g3 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu3c out g3 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu3d out g3 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu3e out g3 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu3f out g3 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu3g out g3 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit
xu3h out g3 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=6 ad=13 as=17.4 pd=91.74 ps=122.3 $ unit

.ends lah_dac4
