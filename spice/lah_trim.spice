.subckt lah_trim iref t0 t1 t2 t3 t4 half vbi vbq vdd_lo vss

* REFERENCE
xn1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 50 uA at 2.5 uA/um, the density of every nfet mirror here
xn2 pref iref vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 75 uA for the 25-unit pfet reference
xn3 rref iref vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ 90 uA for the feed reference
xn4 vbi iref vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 1 mA follower bias, 20 times iref
xn5 vbq iref vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 1 mA follower bias, 20 times iref

* UNIT AND FEED REFERENCES
* Copies made with m share one mismatch draw. mult equal to m divides the kit's mismatch terms
* by its square root, which gives the spread of that many separate units.
xp1 pref pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=25 mult=25 $ 25 units of 3 uA, 96 um2 each for about 0.5 % unit mismatch
xp2 rref rref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=720 l=2 nf=72 ad=104.4 as=107.3 pd=740.88 ps=761.46 $ weak inversion, so a feed keeps 95 % of its current at 0.15 V
xp3 topi rref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=720 l=2 nf=72 ad=104.4 as=107.3 pd=740.88 ps=761.46 $ 90 uA replica feed
xp4 topq rref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=720 l=2 nf=72 ad=104.4 as=107.3 pd=740.88 ps=761.46 $ 90 uA replica feed

* I SIDE
* The replica and the follower sit in isolated p-wells with the body on the source. With no body
* effect, topq stays 0.150 V below vdd_lo at code 31 and ss_cold, which the feed needs.
xp5 ci pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=39 mult=39 $ 39 units, 69.1 with the tenth and the feed, near the geometric middle of the Q range
xp6 ci pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a tenth of a unit
xp7 ndi vss ci vdd_lo sky130_fd_pr__pfet_01v8 w=49.14 l=0.15 nf=3 ad=9.5004 as=9.5004 pd=66.68 ps=66.68 $ always on, 1.26 um a unit like the trim switches
xn6 ndi ndi vss vss sky130_fd_pr__nfet_01v8 w=46.2 l=0.75 nf=3 ad=8.932 as=8.932 pd=62.76 ps=62.76 $ three 15.4 um fingers at the unit's length, 4.5 uA/um against 4.2 in a DAC unit at tt, because a DAC drain sits near 0.35 V and this one at its gate
xn7 topi topi ndi ndi sky130_fd_pr__nfet_01v8 w=94.5 l=0.25 nf=10 ad=13.7025 as=16.443 pd=97.4 ps=116.88 $ 90 uA, 5 % wider than the follower ratio to centre its offset
xn8 vdd_lo topi vbi vbi sky130_fd_pr__nfet_01v8 w=1000 l=0.25 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58 $ 1 mA at 1 uA/um keeps topi low; L 0.25 for a quarter of the gate that a step on vbi pulls
xc1 topi ndi sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, enough to damp the recovery of topi

* Q SIDE
xp8 cq pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=25 mult=25 $ 25 units, 55 with the feed, so the 31 trim units span 3.9 dB
xp9 ndq vss cq vdd_lo sky130_fd_pr__pfet_01v8 w=31.5 l=0.15 nf=2 ad=4.5675 as=9.135 pd=32.08 ps=64.16 $ always on, 1.26 um a unit like the trim switches
xn9 ndq ndq vss vss sky130_fd_pr__nfet_01v8 w=46.2 l=0.75 nf=3 ad=8.932 as=8.932 pd=62.76 ps=62.76 $ as the I diode, 165 to 258 uA
xn10 topq topq ndq ndq sky130_fd_pr__nfet_01v8 w=94.5 l=0.25 nf=10 ad=13.7025 as=16.443 pd=97.4 ps=116.88 $ 90 uA, 5 % wider than the follower ratio to centre its offset
xn11 vdd_lo topq vbq vbq sky130_fd_pr__nfet_01v8 w=1000 l=0.25 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58 $ 1 mA at 1 uA/um keeps topq low; L 0.25 as xn8
xc2 topq ndq sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, enough to damp the recovery of topq

* TRIM UNITS
* A unit that is not selected is steered to vss, so its drain stays put and the trim steps cleanly.

* BIT 0
xp21 c0 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp22 ndq n0 c0 vdd_lo sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26 um a unit
xp23 vss p0 c0 vdd_lo sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26 um a unit
xn21 n0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
xp24 n0 t0 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch
xn22 p0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
xp25 p0 n0 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch

* BIT 1
xp26 c1 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp27 c1 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp28 ndq n1 c1 vdd_lo sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 1.26 um a unit
xp29 vss p1 c1 vdd_lo sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 1.26 um a unit
xn23 n1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
xp30 n1 t1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch
xn24 p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
xp31 p1 n1 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch

* BIT 2
xp32 c2 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp33 c2 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp34 c2 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp35 c2 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp36 ndq n2 c2 vdd_lo sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ 1.26 um a unit
xp37 vss p2 c2 vdd_lo sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ 1.26 um a unit
xn25 n2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
xp38 n2 t2 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch
xn26 p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
xp39 p2 n2 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch

* BIT 3
xp40 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp41 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp42 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp43 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp44 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp45 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp46 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp47 c3 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp48 ndq n3 c3 vdd_lo sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=2 ad=1.4616 as=2.9232 pd=10.66 ps=21.32 $ 1.26 um a unit
xp49 vss p3 c3 vdd_lo sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=2 ad=1.4616 as=2.9232 pd=10.66 ps=21.32 $ 1.26 um a unit
xn27 n3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
xp50 n3 t3 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch
xn28 p3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
xp51 p3 n3 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch

* BIT 4
xp52 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp53 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp54 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp55 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp56 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp57 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp58 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp59 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp60 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp61 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp62 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp63 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp64 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp65 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp66 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp67 c4 pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 3 uA unit
xp68 ndq n4 c4 vdd_lo sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 nf=4 ad=2.9232 as=4.3848 pd=21.32 ps=31.98 $ 1.26 um a unit
xp69 vss p4 c4 vdd_lo sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 nf=4 ad=2.9232 as=4.3848 pd=21.32 ps=31.98 $ 1.26 um a unit
xn29 n4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
xp70 n4 t4 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch
xn30 p4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
xp71 p4 n4 vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch

* HALF UNIT
xp72 ch pref vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the unit length for half its current
xp73 ndq nh ch vdd_lo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xp74 vss ph ch vdd_lo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xn31 nh half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
xp75 nh half vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch
xn32 ph nh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch
xp76 ph nh vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one switch

.ends lah_trim
