noise_comparator: noise of the comparator referred to its inputs, while they integrate
* A decision of the StrongARM latch starts with the input pair discharging the two integrating
* nodes from vdd_lo; the latch pairs take over once a node has fallen about a threshold, and
* the outputs start to fall. The transient below gives the length of that first phase at this
* corner, from the clock edge until an output has fallen 0.1 V. The .noise run then freezes
* the latch in it: both outputs at their precharge level and both integrating nodes held
* halfway down their fall in that phase, so that the difference of the currents that the pair
* pushes into them, scaled to a voltage, is what .noise refers to the differential input. The
* hold resistors are noiseless and switch between 1 mohm (frozen) and 1 Pohm (free).
.param frozen = 0
.param node_drop = 0
.param cm = {0.8*vdd_lo}

vsup vdd_cmp 0 {vdd_lo}
* cclk stays high for .noise, and rises at 2 ns in the transient, with 100 ps edges from
* 200 ohm as from the controller's bridge
vck ck_src 0 dc {vdd_lo} pulse(0 {vdd_lo} 2n 100p 100p 10n 20n)
rck ck_src cclk 200

* INPUTS
* vd is the differential input, split evenly about the common mode that the preamp gives. The
* sources are ideal on purpose: the noise is referred to these inputs, and the preamp's own
* output noise is counted in noise_detector.
vcm cmn 0 {cm}
vd vd 0 dc 0 ac 1
ep inp cmn vd 0 0.5
em inm cmn vd 0 -0.5

xcmp inp inm cclk q qb vdd_cmp 0 lah_sacmp
cq q 0 2f
cqb qb 0 2f

* FROZEN FIRST PHASE
vnode node_hold 0 {vdd_lo - node_drop}
vout out_hold 0 {vdd_lo}
vsensep node_hold sensep 0
vsensem node_hold sensem 0
rnodep sensep xcmp.node_p {frozen ? 1e-3 : 1e15} noisy=0
rnodem sensem xcmp.node_m {frozen ? 1e-3 : 1e15} noisy=0
routp out_hold xcmp.out_p {frozen ? 1e-3 : 1e15} noisy=0
routm out_hold xcmp.out_m {frozen ? 1e-3 : 1e15} noisy=0
* the difference of the two node currents, 10 kohm to a volt
hdiff idiff 0 vsensep 1e4
hsub idiff_m 0 vsensem 1e4

.control
set wr_singlescale
set wr_vecnames

* FIRST PHASE, FREE
tran 2p 6n
let level_half = 0.5 * v(vdd_cmp)[0]
let level_out = v(vdd_cmp)[0] - 0.1
meas tran t_clock when v(cclk)=$&level_half rise=1
meas tran t_phase when v(xcmp.out_p)=$&level_out fall=1
meas tran v_node_end find v(xcmp.node_p) at=$&t_phase
let phase_ps = 1e12 * (t_phase - t_clock)
let node_drop_end_v = v(vdd_cmp)[0] - v_node_end
echo "phase_ps = $&phase_ps"
echo "node_drop_end_v = $&node_drop_end_v"

* FROZEN: NOISE REFERRED TO THE DIFFERENTIAL INPUT
* the nodes are held halfway down their fall in the first phase
let half_drop = 0.5 * node_drop_end_v
alterparam frozen = 1
alterparam node_drop = $&half_drop
reset
op
let gm_us = 1e6 * (@m.xcmp.xminp.msky130_fd_pr__nfet_01v8[gm])
echo "gm_us = $&gm_us"
let node_v = v(xcmp.node_p)
echo "node_held_v = $&node_v"
noise v(idiff, idiff_m) vd dec 50 100k 20g
setplot previous
wrdata noise_comparator.txt inoise_spectrum
.endc
.end
