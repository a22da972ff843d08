.subckt lah_trim iref t0 t1 t2 t3 t4 half vbi vbq vdd_lo vss

* REFERENCE
XN1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 50 uA at 2.5 uA/um, the density of every nfet mirror here
XN2 pref iref vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 75 uA for the 25-unit pfet reference
XN3 rref iref vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ 90 uA for the feed reference
XN4 vbi iref vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 1 mA follower bias, 20 times iref
XN5 vbq iref vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 1 mA follower bias, 20 times iref

* UNIT AND FEED REFERENCES
XP1 pref pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=25 $ 25 units of 3 uA, 96 um2 each for about 0.5 % unit mismatch
XP2 rref rref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=720 l=2 nf=72 ad=104.4 as=107.3 pd=740.88 ps=761.46 $ weak inversion, so a feed keeps 95 % of its current at 0.15 V
XP3 topi rref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=720 l=2 nf=72 ad=104.4 as=107.3 pd=740.88 ps=761.46 $ 90 uA replica feed
XP4 topq rref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=720 l=2 nf=72 ad=104.4 as=107.3 pd=740.88 ps=761.46 $ 90 uA replica feed

* I SIDE
* The replica and the follower sit in isolated p-wells with the body on the source. With no body
* effect, topq stays 0.146 V below vdd_lo at code 31 and ss_cold, which the feed needs.
XP5 ci pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=54 $ 54 units, 84 with the feed
XP6 ci pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a tenth of a unit
XP7 ndi vss ci vdd_lo sky130_fd_pr__pfet_01v8 w=68.04 l=0.15 nf=6 ad=9.8658 as=13.1544 pd=69.78 ps=93.04 $ always on, 1.26 um a unit like the trim switches
XN6 ndi ndi vss vss sky130_fd_pr__nfet_01v8 w=56.25 l=0.75 nf=3 ad=10.875 as=10.875 pd=76.16 ps=76.16 $ three 18.75 um fingers at the unit's length, a sixth narrower than half a unit, because a DAC drain sits near 0.35 V and this one at its gate
XN7 topi topi ndi ndi sky130_fd_pr__nfet_01v8 w=189 l=0.5 nf=18 ad=27.405 as=30.45 pd=194.22 ps=215.8 $ 90 uA, 5 % wider than the follower ratio to centre its offset
XN8 vdd_lo topi vbi vbi sky130_fd_pr__nfet_01v8 w=2000 l=0.5 nf=200 ad=290 as=292.9 pd=2058 ps=2078.58 $ 1 mA at 0.5 uA/um keeps topi low
XC1 topi ndi sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, enough to damp the recovery of topi

* Q SIDE
XP8 cq pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=40 $ 40 units, 70 with the feed
XP9 ndq vss cq vdd_lo sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 nf=4 ad=7.308 as=10.962 pd=51.56 ps=77.34 $ always on, 1.26 um a unit like the trim switches
XN9 ndq ndq vss vss sky130_fd_pr__nfet_01v8 w=56.25 l=0.75 nf=3 ad=10.875 as=10.875 pd=76.16 ps=76.16 $ as the I diode, 210 to 305 uA
XN10 topq topq ndq ndq sky130_fd_pr__nfet_01v8 w=189 l=0.5 nf=18 ad=27.405 as=30.45 pd=194.22 ps=215.8 $ 90 uA, 5 % wider than the follower ratio to centre its offset
XN11 vdd_lo topq vbq vbq sky130_fd_pr__nfet_01v8 w=2000 l=0.5 nf=200 ad=290 as=292.9 pd=2058 ps=2078.58 $ 1 mA at 0.5 uA/um keeps topq low
XC2 topq ndq sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, enough to damp the recovery of topq

* TRIM UNITS
* A unit that is not selected is steered to vss, so its drain stays put and the trim steps cleanly.

* BIT 0
XP21 c0 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP22 ndq n0 c0 vdd_lo sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26 um a unit
XP23 vss p0 c0 vdd_lo sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26 um a unit
XN21 n0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
XP24 n0 t0 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch
XN22 p0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
XP25 p0 n0 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch

* BIT 1
XP26 c1 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP27 c1 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP28 ndq n1 c1 vdd_lo sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 1.26 um a unit
XP29 vss p1 c1 vdd_lo sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 1.26 um a unit
XN23 n1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
XP30 n1 t1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch
XN24 p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
XP31 p1 n1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch

* BIT 2
XP32 c2 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP33 c2 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP34 c2 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP35 c2 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP36 ndq n2 c2 vdd_lo sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ 1.26 um a unit
XP37 vss p2 c2 vdd_lo sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ 1.26 um a unit
XN25 n2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
XP38 n2 t2 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch
XN26 p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
XP39 p2 n2 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch

* BIT 3
XP40 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP41 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP42 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP43 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP44 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP45 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP46 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP47 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP48 ndq n3 c3 vdd_lo sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=2 ad=1.4616 as=2.9232 pd=10.66 ps=21.32 $ 1.26 um a unit
XP49 vss p3 c3 vdd_lo sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=2 ad=1.4616 as=2.9232 pd=10.66 ps=21.32 $ 1.26 um a unit
XN27 n3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
XP50 n3 t3 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch
XN28 p3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
XP51 p3 n3 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch

* BIT 4
XP52 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP53 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP54 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP55 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP56 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP57 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP58 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP59 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP60 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP61 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP62 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP63 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP64 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP65 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP66 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP67 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
XP68 ndq n4 c4 vdd_lo sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 nf=4 ad=2.9232 as=4.3848 pd=21.32 ps=31.98 $ 1.26 um a unit
XP69 vss p4 c4 vdd_lo sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 nf=4 ad=2.9232 as=4.3848 pd=21.32 ps=31.98 $ 1.26 um a unit
XN29 n4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
XP70 n4 t4 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch
XN30 p4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
XP71 p4 n4 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch

* HALF UNIT
XP72 ch pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the unit length for half its current
XP73 ndq nh ch vdd_lo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XP74 vss ph ch vdd_lo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XN31 nh half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
XP75 nh half vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch
XN32 ph nh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
XP76 ph nh vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch

.ends lah_trim
