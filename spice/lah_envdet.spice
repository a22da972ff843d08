.subckt lah_envdet outp outm sa sb ha hb vdd_lo vss

* BIAS
* One 20 uA branch sets the pair gates, the cascode gates and every sink, so the sink
* headroom follows the pair Vgs over corners.
xrbias vdd_lo vbias vss sky130_fd_pr__res_high_po w=0.35 l=26 $ 27 kohm sets about 20 uA at typical
xrcasc vbias vcasc vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm, about 0.2 V for the cascode drain
xrsink vcasc vref vss sky130_fd_pr__res_high_po w=0.35 l=15 $ 16 kohm keeps the 0.15 V sink drain of ss_cold with the 1 um sinks
xmdiode vref vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 um like the sinks, so the ratio holds over corners
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the pair bias against common-mode pickup
xccasc vcasc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ cascode gates must stay quiet at 915 MHz for the CM rejection

* SINK REFERENCE FILTER
* The reference noise moves both pair sinks together, and the max detector passes it to the
* holds as common mode. A pole near 60 kHz leaves only noise slow enough to be common to two
* holds taken 40 ns apart.
xrfilter vref vmirror vss sky130_fd_pr__res_high_po w=0.35 l=960 $ 0.96 Mohm, long for a low noise voltage above the pole
xcmirror vmirror vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, near 3 pF with the sink gates

* START-UP BYPASS
* Alone, the filter would take some 20 us to settle after vdd_lo rises, so a timer shorts it
* for the first 0.5 to 0.6 us, while the bias chain settles. The bypass is a low-threshold
* nfet because a 01v8 nfet hardly conducts at 0.8 V on a 1.62 V rail. A half-width dummy on
* the inverted gate takes back most of the charge that the bypass leaves on the filter node.
xrtimer vdd_lo timer vss sky130_fd_pr__res_high_po w=0.35 l=450 $ 450 kohm, 0.8 us with the 1.8 pF
xctimer timer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xmbypassinvn bypass timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum driver
xmbypassinvp bypass timer vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width for the weak pfet
xmbypass vref bypass vmirror vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm at ss_cold, enough to follow the bias chain
xmdummyinvn bypass_b bypass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum driver
xmdummyinvp bypass_b bypass vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width for the weak pfet
xmdummy vmirror bypass_b vmirror vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the bypass, both ends on the filter node

* DIVIDERS
xctopp outp gate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, with the bottom cap about 1/5 of the drain swing
xcbotp gate_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF plus the pair gate
xctopm outm gate_m sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matches the p side
xcbotm gate_m vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches the p side
xrgatep vbias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm puts the divider corner near 15 MHz
xrgatem vbias gate_m vss sky130_fd_pr__res_high_po w=0.35 l=40 $ matches the p side

* DIFFERENTIAL PAIR
xmpairp drain_p gate_p source_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ about 2.5 mS at 230 uA
xmpairm drain_m gate_m source_m vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches the p side
xrdegen source_p source_m vss sky130_fd_pr__res_high_po w=1 l=2.52 $ 1.2 kohm keeps the code-12 swing out of limiting
xmcascp source_p vcasc tail_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ short and narrow for a small drain capacitance
xmcascm source_m vcasc tail_m vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches the p side
xmsinkp tail_p vmirror vss vss sky130_fd_pr__nfet_01v8 w=52 l=1 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74 $ about 210 uA at typical, ten times the reference and 1 um long for less 1/f noise
xmsinkm tail_m vmirror vss vss sky130_fd_pr__nfet_01v8 w=52 l=1 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74 $ matches the p side
xrloadp load drain_p vss sky130_fd_pr__res_high_po w=1 l=5.5 $ 2.1 kohm, about 0.2 V peak at code 12
xrloadm load drain_m vss sky130_fd_pr__res_high_po w=1 l=5.5 $ matches the p side
xrshift vdd_lo load vss sky130_fd_pr__res_high_po w=2 l=4 $ 0.8 kohm drops the output level so the hold sits near 0.4 V
xcload load vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ grounds the shift resistor at RF so it adds no common-mode gain

* Each gate-drain MIM cancels the capacitive common-mode current of its source node.
xcneutp gate_p drain_p sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF, tuned at typical against the source-node capacitance
xcneutm gate_m drain_m sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ matches the p side

* MAX DETECTOR
xmfollp vdd_lo drain_p env vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ wide so the peak current flows near subthreshold
xmfollm vdd_lo drain_m env vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ matches the p side
* The envelope sink stays on the unfiltered reference, because the envelope steps at each
* code change would reach the filter node through its Cgd and take microseconds to leave.
xmenvsink env vref vss vss sky130_fd_pr__nfet_01v8 w=26 l=1 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16 $ about 100 uA, sets the envelope small-signal speed
xcenv env vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.47 pF, small so the envelope recovers within a few ns
xrfilt env env_filtered vss sky130_fd_pr__res_high_po w=1 l=2.5 $ 1.1 kohm, the 1.83 GHz ripple needs two poles
xcfilt env_filtered vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1.0 pF, the first ripple pole with the 1.1 kohm

* HOLD A
xmsainvn sa_b sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum driver
xmsainvp sa_b sa vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width for the weak pfet
xmsabufn sa_on sa_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum driver
xmsabufp sa_on sa_b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width for the weak pfet
xrtapa env_filtered tap_a vss sky130_fd_pr__res_high_po w=1 l=2.5 $ 1.1 kohm with the hold, the second ripple pole
xmsan tap_a sa_on ha vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the hold near 0.4 V
xmsap tap_a sa_b ha vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cancels part of the nfet charge injection
xcholda ha vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.16 pF, above 1 pF at the low cap corner

* HOLD B
xmsbinvn sb_b sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum driver
xmsbinvp sb_b sb vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width for the weak pfet
xmsbbufn sb_on sb_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum driver
xmsbbufp sb_on sb_b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width for the weak pfet
xrtapb env_filtered tap_b vss sky130_fd_pr__res_high_po w=1 l=2.5 $ matches hold A
xmsbn tap_b sb_on hb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches hold A
xmsbp tap_b sb_b hb vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches hold A
xcholdb hb vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ matches hold A

.ends lah_envdet
