.subckt lah_envdet outp outm sa sb ha hb vdd_lo vss

* BIAS
* One 20 uA branch sets the pair gates, the cascode gates and every sink, so the sink
* headroom follows the pair Vgs over corners.
XRBIAS vdd_lo vbias vss sky130_fd_pr__res_high_po w=0.35 l=26 ; 27 kohm sets about 20 uA at typical
XRCASC vbias vcasc vss sky130_fd_pr__res_high_po w=0.35 l=9 ; 10 kohm, about 0.2 V for the cascode drain
XRSINK vcasc vmirror vss sky130_fd_pr__res_high_po w=0.35 l=12 ; 13 kohm, about 0.25 V for the sink drain
XMDIODE vmirror vmirror vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; reference for the sinks at one tenth of their width
XCBIAS vbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; holds the pair bias against common-mode pickup
XCCASC vcasc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; cascode gates must stay quiet at 915 MHz for the CM rejection
XCMIRROR vmirror vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; same for the sink gates

* DIVIDERS
XCTOPP outp gate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 52 fF, with the bottom cap about 1/5 of the drain swing
XCBOTP gate_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 206 fF plus the pair gate
XCTOPM outm gate_m sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; matches the p side
XCBOTM gate_m vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; matches the p side
XRGATEP vbias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=40 ; 41 kohm puts the divider corner near 15 MHz
XRGATEM vbias gate_m vss sky130_fd_pr__res_high_po w=0.35 l=40 ; matches the p side

* DIFFERENTIAL PAIR
XMPAIRP drain_p gate_p source_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; about 2.5 mS at 230 uA
XMPAIRM drain_m gate_m source_m vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; matches the p side
XRDEGEN source_p source_m vss sky130_fd_pr__res_high_po w=1 l=2.52 ; 1.2 kohm keeps the code-12 swing out of limiting
XMCASCP source_p vcasc tail_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; short and narrow for a small drain capacitance
XMCASCM source_m vcasc tail_m vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; matches the p side
XMSINKP tail_p vmirror vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 ; 230 uA, ten times the reference
XMSINKM tail_m vmirror vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 ; matches the p side
XRLOADP load drain_p vss sky130_fd_pr__res_high_po w=1 l=5.5 ; 2.1 kohm, about 0.2 V peak at code 12
XRLOADM load drain_m vss sky130_fd_pr__res_high_po w=1 l=5.5 ; matches the p side
XRSHIFT vdd_lo load vss sky130_fd_pr__res_high_po w=2 l=4 ; 0.8 kohm drops the output level so the hold sits near 0.4 V
XCLOAD load vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; grounds the shift resistor at RF so it adds no common-mode gain

* Each gate-drain MIM cancels the capacitive common-mode current of its source node.
XCNEUTP gate_p drain_p sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; 12 fF, tuned at typical against the source-node capacitance
XCNEUTM gate_m drain_m sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; matches the p side

* MAX DETECTOR
XMFOLLP vdd_lo drain_p env vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 ; wide so the peak current flows near subthreshold
XMFOLLM vdd_lo drain_m env vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 ; matches the p side
XMENVSINK env vmirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; about 100 uA, sets the envelope small-signal speed
XCENV env vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.47 pF, small so the envelope recovers within a few ns
XRFILT env env_filtered vss sky130_fd_pr__res_high_po w=1 l=2.5 ; 1.1 kohm, the 1.83 GHz ripple needs two poles
XCFILT env_filtered vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1.0 pF, the first ripple pole with the 1.1 kohm

* HOLD A
XMSAINVN sa_b sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum driver
XMSAINVP sa_b sa vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the n width for the weak pfet
XMSABUFN sa_on sa_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum driver
XMSABUFP sa_on sa_b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the n width for the weak pfet
XRTAPA env_filtered tap_a vss sky130_fd_pr__res_high_po w=1 l=2.5 ; 1.1 kohm with the hold, the second ripple pole
XMSAN tap_a sa_on ha vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; carries the hold near 0.4 V
XMSAP tap_a sa_b ha vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cancels part of the nfet charge injection
XCHOLDA ha vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 ; 1.16 pF, above 1 pF at the low cap corner

* HOLD B
XMSBINVN sb_b sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum driver
XMSBINVP sb_b sb vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the n width for the weak pfet
XMSBBUFN sb_on sb_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum driver
XMSBBUFP sb_on sb_b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the n width for the weak pfet
XRTAPB env_filtered tap_b vss sky130_fd_pr__res_high_po w=1 l=2.5 ; matches hold A
XMSBN tap_b sb_on hb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches hold A
XMSBP tap_b sb_b hb vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches hold A
XCHOLDB hb vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 ; matches hold A

.ends lah_envdet

