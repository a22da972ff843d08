.subckt lah_preamp ha hb az pin outp outm vdd_lo vss

* BIAS
XRREF vdd_lo ref_n vss sky130_fd_pr__res_high_po w=0.35 l=51 ; 52 kohm sets about 18 uA
XMREFN ref_n ref_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for a steady mirror
XMMIRN bias_p ref_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copies the reference into the pfet diode
XMREFP bias_p bias_p vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; wide to keep the tail overdrive small at 1.62 V

* TIE REFERENCE
* The tie level is a weighted sum of vdd_lo and a pfet diode drop, which tracks the
* code-12 hold level within about 30 mV from ss_cold to ff_hot.
XMTIED tie_diode tie_diode vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sets the slope of the tie level over corners
XRTIED tie_diode vss vss sky130_fd_pr__res_high_po w=0.35 l=60 ; 61 kohm diode load
XRTIEA vdd_lo vtie vss sky130_fd_pr__res_high_po w=0.35 l=100 ; weight of vdd_lo
XRTIEB tie_diode vtie vss sky130_fd_pr__res_high_po w=0.35 l=10.7 ; weight of the diode node
XRTIEC vtie vss vss sky130_fd_pr__res_high_po w=0.35 l=18 ; to ground
XCTIE vtie vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; absorbs the tie switch charge

* CLAMP REFERENCE
XRCMTOP vdd_lo vclamp vss sky130_fd_pr__res_high_po w=0.35 l=20 ; with the bottom resistor 0.8 of vdd_lo, where the pfet clamp conducts
XRCMBOT vclamp vss vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 80 kohm
XCCLAMP vclamp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; absorbs the clamp switch charge

* SWITCH DRIVERS
XMAZINVN az_b az vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum driver
XMAZINVP az_b az vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the n width for the weak pfet
XMAZBUFN az_on az_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum driver
XMAZBUFP az_on az_b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the n width for the weak pfet
XMPININVN pin_b pin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum driver
XMPININVP pin_b pin vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the n width for the weak pfet

* The input switches close only once az is low and the tie switches only once pin is low,
* so a hold never sees the tie level.
XMINNORN1 input_on pin_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum gate
XMINNORN2 input_on az vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum gate
XMINNORP1 input_x pin_b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pfets doubled again
XMINNORP2 input_on az input_x vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pfets doubled again
XMININVN input_b input_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum driver
XMININVP input_b input_on vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the n width for the weak pfet
XMTINORN1 tie_on az_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum gate
XMTINORN2 tie_on pin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum gate
XMTINORP1 tie_x az_b vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pfets doubled again
XMTINORP2 tie_on pin tie_x vdd_lo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pfets doubled again
XMTIINVN tie_b tie_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum driver
XMTIINVP tie_b tie_on vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the n width for the weak pfet

* INPUT SWITCHES
XMINPN ha input_on in_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 1 kohm near 0.4 V
XMINPP ha input_b in_p vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cancels part of the nfet charge
XMINMN hb input_on in_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the p side
XMINMP hb input_b in_m vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the p side
XMTIEPN vtie tie_on in_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the input switch
XMTIEPP vtie tie_b in_p vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the input switch
XMTIEMN vtie tie_on in_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the p side
XMTIEMP vtie tie_b in_m vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the p side

* FIRST STAGE
XMTAIL1 source_1 bias_p vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16 ; 54 uA, three times the bias diode, for a 2 ns pole at the second-stage gates
XMIN1P drain_1p in_p source_1 source_1 sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; L 0.25 for output resistance, body on the source for headroom
XMIN1M drain_1m in_m source_1 source_1 sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; matches the p side
XRLOAD1P drain_1p vss vss sky130_fd_pr__res_high_po w=0.35 l=15.8 ; 17 kohm, about 0.4 V and a gain near 5
XRLOAD1M drain_1m vss vss sky130_fd_pr__res_high_po w=0.35 l=15.8 ; matches the p side

* SECOND STAGE
XMTAIL2 source_2 bias_p vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 ; 72 uA, four times the bias diode, for a 2 ns output pole
XMIN2P drain_2p drain_1p source_2 source_2 sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; same as the first stage
XMIN2M drain_2m drain_1m source_2 source_2 sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; same as the first stage
XRLOAD2P drain_2p vss vss sky130_fd_pr__res_high_po w=0.35 l=16.1 ; 17 kohm, about 0.6 V, sets a 2 ns pole with the output MIMs
XRLOAD2M drain_2m vss vss sky130_fd_pr__res_high_po w=0.35 l=16.1 ; matches the p side

* OFFSET STORAGE
XCSTOREP drain_2p outp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF, large against the comparator input
XCSTOREM drain_2m outm sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; matches the p side
XCKICKP outp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF holds the comparator kickback under about 0.3 V
XCKICKM outm vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; matches the p side
XMCLPN vclamp az_on outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nearly off at the clamp level, kept for charge balance
XMCLPP vclamp az_b outp vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; conducts at 0.8 of vdd_lo
XMCLMN vclamp az_on outm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the p side
XMCLMP vclamp az_b outm vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the p side

.ends lah_preamp

