model_full: full-code output of the envelope model, I+ = Q+ = 15 with the trim at 10000
* lah_env_fit, the model card that benches/model.tcl fits at this corner
.include model_card.inc

vhigh high 0 {vdd_lo}
vlow low 0 0
vhold hold 0 1
nenv high high high high low low low low high high high high low low low low
+ low low low low high low hold hold yi yq env dec lah_env_fit

.control
op
let pout = 10*log10(v(env)^2/100/1e-3)
echo "pout_model_dbm = $&pout"
let phase = atan(v(yq)/v(yi))
echo "phase_model_rad = $&phase"
.endc
.end
