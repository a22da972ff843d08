qamrun: whole transmitter with its wake calibration, then 16-QAM through the reset table and through a written table
.include $ROOT/spice/lah_tx.spice
.include $ROOT/benches/lah_bench.spice

* SUPPLIES
vsup vdds 0 {vdd}
rsup vdds vdd 0.05
vlo vlos 0 {vdd_lo}
rlo vlos vdd_lo 0.05

* TRANSMITTER
xtx outp outm loip loim loqp loqm iref
+ dip0 dip1 dip2 dip3 dim0 dim1 dim2 dim3 dqp0 dqp1 dqp2 dqp3 dqm0 dqm1 dqm2 dqm3
+ t0 t1 t2 t3 t4 half sa sb az pin cclk cmp vdd vdd_lo 0 lah_tx

* BENCH
xlo loip loim loqp loqm 0 lah_lo
xiref iref 0 lah_iref
xboard outp outm rf vdd 0 lah_board
vclk sclk 0 pulse(0 {vdd_lo} 5n 100p 100p 9.9n 20n)
rclk sclk clk 50
cclk clk 0 20f

* MICROCONTROLLER INPUTS
* qamrun.vec is written into the run folder by benches/qamrun.tcl
astim [d_rst_n d_wake d_txi4 d_txi3 d_txi2 d_txi1 d_txi0 d_txq4 d_txq3 d_txq2 d_txq1 d_txq0
+ d_qam d_write d_addr4 d_addr3 d_addr2 d_addr1 d_addr0 d_data4 d_data3 d_data2 d_data1 d_data0] stimulus
.model stimulus d_source(input_file="qamrun.vec")

* CONTROLLER
ain [clk] [d_clk] to_logic
.model to_logic adc_bridge in_low={vdd_lo/2} in_high={vdd_lo/2} rise_delay=10p fall_delay=10p
* cmp reads unknown between 0.3 and 0.7 of the rail, as in txrun, because the SR latch can
* power up balanced near mid-rail
acmp [cmp] [d_cmp] cmp_logic
.model cmp_logic adc_bridge in_low={0.3*vdd_lo} in_high={0.7*vdd_lo} rise_delay=10p fall_delay=10p
adut [d_clk d_rst_n d_wake d_cmp d_txi4 d_txi3 d_txi2 d_txi1 d_txi0 d_txq4 d_txq3 d_txq2 d_txq1 d_txq0
+ d_qam d_write d_addr4 d_addr3 d_addr2 d_addr1 d_addr0 d_data4 d_data3 d_data2 d_data1 d_data0]
+ [d_done d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_sa d_sb d_az d_pin d_cclk
+ d_dip3 d_dip2 d_dip1 d_dip0 d_dim3 d_dim2 d_dim1 d_dim0 d_dqp3 d_dqp2 d_dqp1 d_dqp0 d_dqm3 d_dqm2 d_dqm1 d_dqm0] lah_ctrl_model
.model lah_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lah_ctrl_qam_cosim.vvp"] delay=100p
aout [d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_sa d_sb d_az d_pin d_cclk
+ d_dip3 d_dip2 d_dip1 d_dip0 d_dim3 d_dim2 d_dim1 d_dim0 d_dqp3 d_dqp2 d_dqp1 d_dqp0 d_dqm3 d_dqm2 d_dqm1 d_dqm0]
+ [b_t4 b_t3 b_t2 b_t1 b_t0 b_half b_sa b_sb b_az b_pin b_cclk
+ b_dip3 b_dip2 b_dip1 b_dip0 b_dim3 b_dim2 b_dim1 b_dim0 b_dqp3 b_dqp2 b_dqp1 b_dqp0 b_dqm3 b_dqm2 b_dqm1 b_dqm0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_lo} out_undef={vdd_lo/2} input_load=1f t_rise=100p t_fall=100p

* OUTPUT DRIVERS
ro_t4 b_t4 t4 100
ro_t3 b_t3 t3 100
ro_t2 b_t2 t2 100
ro_t1 b_t1 t1 100
ro_t0 b_t0 t0 100
ro_half b_half half 100
ro_sa b_sa sa 100
ro_sb b_sb sb 100
ro_az b_az az 100
ro_pin b_pin pin 100
ro_cclk b_cclk cclk 100
ro_dip3 b_dip3 dip3 100
ro_dip2 b_dip2 dip2 100
ro_dip1 b_dip1 dip1 100
ro_dip0 b_dip0 dip0 100
ro_dim3 b_dim3 dim3 100
ro_dim2 b_dim2 dim2 100
ro_dim1 b_dim1 dim1 100
ro_dim0 b_dim0 dim0 100
ro_dqp3 b_dqp3 dqp3 100
ro_dqp2 b_dqp2 dqp2 100
ro_dqp1 b_dqp1 dqp1 100
ro_dqp0 b_dqp0 dqp0 100
ro_dqm3 b_dqm3 dqm3 100
ro_dqm2 b_dqm2 dqm2 100
ro_dqm1 b_dqm1 dqm1 100
ro_dqm0 b_dqm0 dqm0 100
adone [d_done d_wake] [done_bench wake_bench] to_analog

.tran 10p 2306n 0 40p

.control
save v(rf) v(done_bench) v(wake_bench) v(t4) v(t3) v(t2) v(t1) v(t0)
run

* wake to done
meas tran level_high avg v(done_bench) from=1000n to=1005n
let level_mid = level_high/2
meas tran t_wake when v(wake_bench)=$&level_mid rise=1
meas tran t_done when v(done_bench)=$&level_mid rise=1
let cal_ns = 1e9*(t_done - t_wake)
echo "cal_ns = $&cal_ns"

* trim found
meas tran trim4 find v(t4) at=1000n
meas tran trim3 find v(t3) at=1000n
meas tran trim2 find v(t2) at=1000n
meas tran trim1 find v(t1) at=1000n
meas tran trim0 find v(t0) at=1000n
let trim_code = 16*(trim4 gt level_mid) + 8*(trim3 gt level_mid) + 4*(trim2 gt level_mid) + 2*(trim1 gt level_mid) + (trim0 gt level_mid)
echo "trim_code = $&trim_code"

* output for the symbol demodulation
set wr_singlescale
set wr_vecnames
wrdata qamrun.txt v(rf)
.endc
.end
