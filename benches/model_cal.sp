model_cal: wake calibration on the envelope model, with lah_ctrl in d_cosim
* lah_env_fit, the model card that benches/model.tcl fits from this corner's transistor runs,
* and the reset, wake and symbol sequence that it writes
.include model_card.inc

* CLOCK
vclk clk 0 pulse(0 {vdd_lo} 5n 100p 100p 9.9n 20n)

* MICROCONTROLLER INPUTS
astim [d_rst_n d_wake d_txi4 d_txi3 d_txi2 d_txi1 d_txi0 d_txq4 d_txq3 d_txq2 d_txq1 d_txq0] stimulus
.model stimulus d_source(input_file="model_cal.vec")

* CONTROLLER
ain [clk] [d_clk] to_logic
.model to_logic adc_bridge in_low={vdd_lo/2} in_high={vdd_lo/2} rise_delay=10p fall_delay=10p
adut [d_clk d_rst_n d_wake d_cmp d_txi4 d_txi3 d_txi2 d_txi1 d_txi0 d_txq4 d_txq3 d_txq2 d_txq1 d_txq0]
+ [d_done d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_sa d_sb d_az d_pin d_cclk
+ d_dip3 d_dip2 d_dip1 d_dip0 d_dim3 d_dim2 d_dim1 d_dim0 d_dqp3 d_dqp2 d_dqp1 d_dqp0 d_dqm3 d_dqm2 d_dqm1 d_dqm0] lah_ctrl_model
.model lah_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lah_ctrl_cosim.vvp"] delay=100p
aout [d_done d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_sa d_sb
+ d_dip3 d_dip2 d_dip1 d_dip0 d_dim3 d_dim2 d_dim1 d_dim0 d_dqp3 d_dqp2 d_dqp1 d_dqp0 d_dqm3 d_dqm2 d_dqm1 d_dqm0]
+ [done t4 t3 t2 t1 t0 half sa sb
+ dip3 dip2 dip1 dip0 dim3 dim2 dim1 dim0 dqp3 dqp2 dqp1 dqp0 dqm3 dqm2 dqm1 dqm0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_lo} out_undef={vdd_lo/2} input_load=1f t_rise=100p t_fall=100p

* ENVELOPE MODEL
nenv dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3
+ t0 t1 t2 t3 t4 half ha hb yi yq env dec lah_env_fit

* HOLDS
* The transistor chain's offsets, hold asymmetry among them, are in the model's band.
swa env ha sa 0 hold_switch
cha ha 0 1p
swb env hb sb 0 hold_switch
chb hb 0 1p
.model hold_switch sw vt={vdd_lo/2} vh=0.1 ron=1k roff=1e12

* COMPARATOR
* decided on the rising edge of cclk and held, as the StrongARM's SR latch holds it
adec [dec] [d_dec] to_logic
alatch d_dec d_cclk null null d_cmp d_cmpb latch
.model latch d_dff clk_delay=1n set_delay=1n reset_delay=1n

.control
save v(env) v(yi) v(yq) v(done) v(t4) v(t3) v(t2) v(t1) v(t0) v(half)
tran 0.1n 2.1u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata model_cal.txt v(env) v(yi) v(yq) v(done) v(t4) v(t3) v(t2) v(t1) v(t0) v(half)
.endc
.end
