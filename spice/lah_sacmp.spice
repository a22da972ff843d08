.subckt lah_sacmp inp inm cclk q qb vdd_lo vss

* CLOCK DRIVERS
xmckinvn clock_b cclk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum driver
xmckinvp clock_b cclk vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width for the weak pfet
xmckbufn clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four precharge gates
xmckbufp clock clock_b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the tail and four precharge gates

* STRONGARM LATCH
xmtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, so the inputs integrate before the latch fires
xminp node_p inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 8 um2: offset over the preamp gain under 0.4 mV at 85 C
xminm node_m inm tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches the p side
xcnodep node_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF halves the clock feedthrough on this node
xcnodem node_m vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matches the p side
xmlatnp out_p out_m node_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.4 um2, since its offset is divided only by the pair's gain
xmlatnm out_m out_p node_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the p side
xmlatpp out_p out_m vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, restores the losing side
xmlatpm out_m out_p vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, restores the losing side
xmpreop out_p clock vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, precharge has half a cycle
xmpreom out_m clock vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, precharge has half a cycle
xmprenp node_p clock vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, precharge has half a cycle
xmprenm node_m clock vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, precharge has half a cycle

* The latch outputs see one inverter each, so their load does not depend on the
* state of the SR latch.
xmbufpn set out_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum buffer
xmbufpp set out_p vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum buffer
xmbufmn reset out_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum buffer
xmbufmp reset out_m vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum buffer

* SR LATCH
xmnorqn1 q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate
xmnorqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate
xmnorqp1 q_x reset vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfets doubled
xmnorqp2 q qb q_x vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfets doubled
xmnorbn1 qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate
xmnorbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum gate
xmnorbp1 qb_x set vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfets doubled
xmnorbp2 qb q qb_x vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfets doubled

.ends lah_sacmp

