* Tri-state PFD stand-in
.subckt pfd ref fb up upb dn dnb vdda vss
aref [ref fb] [dref dfb] bridge_in
ahigh one pullup
aup one dref null dreset dq_up dqb_up flop
adn one dfb null dreset dq_dn dqb_dn flop
aand [dq_up dq_dn] dboth and_gate
adelay dboth dreset delay_line
aout [dq_up dqb_up dq_dn dqb_dn] [up upb dn dnb] bridge_out
.model bridge_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model pullup d_pullup(load=0)
.model flop d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=20p fall_delay=20p)
.model and_gate d_and(rise_delay=40p fall_delay=40p)
.model delay_line d_buffer(rise_delay=150p fall_delay=150p)
* input load of the pump switches
cup up vss 10f
cupb upb vss 10f
cdn dn vss 10f
cdnb dnb vss 10f
.ends pfd
