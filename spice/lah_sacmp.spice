.subckt lah_sacmp inp inm cclk q qb vdd_lo vss

* CLOCK DRIVERS
XMCKINVN clock_b cclk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum driver
XMCKINVP clock_b cclk vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the n width for the weak pfet
XMCKBUFN clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the tail and four precharge gates
XMCKBUFP clock clock_b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the tail and four precharge gates

* STRONGARM LATCH
XMTAIL tail clock vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small, so the inputs integrate before the latch fires
XMINP node_p inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 um2, a compromise between mismatch and kickback
XMINM node_m inm tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matches the p side
XCNODEP node_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 9 fF halves the clock feedthrough on this node
XCNODEM node_m vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; matches the p side
XMLATNP out_p out_m node_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L 0.3 for matching
XMLATNM out_m out_p node_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the p side
XMLATPP out_p out_m vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; minimum, restores the losing side
XMLATPM out_m out_p vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; minimum, restores the losing side
XMPREOP out_p clock vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, precharge has half a cycle
XMPREOM out_m clock vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, precharge has half a cycle
XMPRENP node_p clock vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, precharge has half a cycle
XMPRENM node_m clock vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, precharge has half a cycle

* The latch outputs see one inverter each, so their load does not depend on the
* state of the SR latch.
XMBUFPN set out_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum buffer
XMBUFPP set out_p vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; minimum buffer
XMBUFMN reset out_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum buffer
XMBUFMP reset out_m vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; minimum buffer

* SR LATCH
XMNORQN1 q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum gate
XMNORQN2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum gate
XMNORQP1 q_x reset vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pfets doubled
XMNORQP2 q qb q_x vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pfets doubled
XMNORBN1 qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum gate
XMNORBN2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum gate
XMNORBP1 qb_x set vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pfets doubled
XMNORBP2 qb q qb_x vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pfets doubled

.ends lah_sacmp

