* Counter stand-in, divides by the bench parameter n_ratio
.subckt counter clk n0 n1 n2 n3 n4 rstb mod fb_clk vddd vss
aclk [clk] [dclk] bridge_in
adiv dclk dfb divider
aout [dfb] [fb_clk] bridge_out
vmod mod vss 0
.model bridge_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model divider d_fdiv(div_factor={n_ratio} high_cycles=4 i_count=0 rise_delay=10p fall_delay=10p)
cfb fb_clk vss 10f
.ends counter
