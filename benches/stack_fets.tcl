# STACK FETS
# name drain gate source; off DAC units hold their gates at vss, the worst case for Vgd
set fets {
    {m4p v(xtx.wop) v(xtx.xcore.g2p) v(xtx.midp)}
    {m4m v(xtx.wom) v(xtx.xcore.g2m) v(xtx.midm)}
    {m3p v(xtx.midp) v(xtx.xcore.g1p) v(xtx.np)}
    {m3m v(xtx.midm) v(xtx.xcore.g1m) v(xtx.nm)}
    {mix_ip_p v(xtx.np) v(xtx.gip) v(xtx.xcore.sip)}
    {mix_ip_m v(xtx.nm) v(xtx.gim) v(xtx.xcore.sip)}
    {mix_im_p v(xtx.np) v(xtx.gim) v(xtx.xcore.sim)}
    {mix_im_m v(xtx.nm) v(xtx.gip) v(xtx.xcore.sim)}
    {mix_qp_p v(xtx.np) v(xtx.gqp) v(xtx.xcore.sqp)}
    {mix_qp_m v(xtx.nm) v(xtx.gqm) v(xtx.xcore.sqp)}
    {mix_qm_p v(xtx.np) v(xtx.gqm) v(xtx.xcore.sqm)}
    {mix_qm_m v(xtx.nm) v(xtx.gqp) v(xtx.xcore.sqm)}
    {dac_ip v(xtx.xcore.sip) 0 0}
    {dac_im v(xtx.xcore.sim) 0 0}
    {dac_qp v(xtx.xcore.sqp) 0 0}
    {dac_qm v(xtx.xcore.sqm) 0 0}
}
