* behavioural stand-in for bbpd: NODE against VREGR/2 latched on the rising edge of CLK when EN
.subckt bbpd VREGR VSS CLK NODE EN Q QB
bdiff diff VSS v = v(NODE,VSS) - 0.5 * v(VREGR,VSS)
abridge [diff] [dnode] bbpd_in
.model bbpd_in adc_bridge(in_low=-0.001 in_high=0.001 rise_delay=1p fall_delay=1p)
aclkin [CLK] [dclkr] bbpd_clk
.model bbpd_clk adc_bridge(in_low=0.74 in_high=0.76 rise_delay=1p fall_delay=1p)
aenin [EN] [denr] bbpd_en
.model bbpd_en adc_bridge(in_low=0.6 in_high=1.2 rise_delay=1p fall_delay=1p)
agate [dclkr denr] gclk bbpd_and
.model bbpd_and d_and(rise_delay=1p fall_delay=1p)
aff dnode gclk NULL NULL dq dqb bbpd_ff
.model bbpd_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
aout [dq dqb] [Q QB] bbpd_out
.model bbpd_out dac_bridge(out_low=0 out_high=1.5 t_rise=20p t_fall=20p)
.ends bbpd
