Gate bench: clk_out phases while the gate opens, closes, resets, stops, restarts, starts and changes band

* timing
.param period={1/900e6}
.param t_release=1n t_open=1.5n t_close=8n
* gate_clr follows rst_n through the logic's chain of kit delay cells, 20.5 ns at the fast corner's cell
* delay (84 cells). A shorter 6 ns is used at every corner, because an earlier clr is the harder case. The
* gates close within 3.1 ns of gate_en falling at tt, slow_cold and fast_hot, so clr still meets a closed
* gate with more than two periods to spare.
.param t_chain=6n
.param t_reset=0.3n t_pulse=8n
.param t_end={max(t_reset+t_chain+t_pulse+2n, t_close+period+t_chain+1n)}
.csparam t_end={t_end}
* ramp of every gate_en and clr source, 69 ps
* The phase cases step by this much, so their ramps meet end to end. With 50 ps ramps the corners stood 19 ps
* apart, and ngspice cut its step to a tenth of that at each of them.
.param edge={period/16}
* steepness of the behavioural clocks, about 60 ps from 10 to 90% at 900 MHz before the inverters
.param slope=6

* supplies
Vddd vddd 0 {vdd}
Vramp vramp 0 pwl(0 0 1n 0 9n {vdd})

* clear of the stop and band cases, released at t_release and raised a chain delay after t_close
Vclr clr_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release+edge} 0 {t_close+t_chain} 0 {t_close+t_chain+edge} {vdd})
xclrb clr_b clr_src vddd 0 sg13g2_inv_1
xclr clr clr_b vddd 0 sg13g2_inv_2

* 900 MHz clock
* Every gate has its own pair of kit inverters from this source, as the shifter output would drive it.
Vclk clk_src 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})

* open, then reset at 16 phases each
* gate_en rises at k/16 of a period and falls at (k+0.5)/16, so opening and closing see 32 phases between them.
* The fall stands for rst_n, which clears gate_en at once, and each case's clr rises a chain delay after it,
* so clr too meets the clock at 16 phases. A close by the sequencer is the same without clr.
Ven00 en00_src 0 pulse(0 {vdd} {t_open+0*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen00b en00_b en00_src vddd 0 sg13g2_inv_1
xen00 en00 en00_b vddd 0 sg13g2_inv_1
Vclr00 clr00_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+0.5*period/16+t_chain} {vdd} {t_close+0.5*period/16+t_chain+edge} 0)
xclr00 clr00 clr00_b vddd 0 sg13g2_inv_1
xck00b ck00_b clk_src vddd 0 sg13g2_inv_2
xck00 ck00 ck00_b vddd 0 sg13g2_inv_2
xg00 ck00 en00 clr00 out00 vddd 0 gate
Cl00 out00 0 100f

Ven01 en01_src 0 pulse(0 {vdd} {t_open+1*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen01b en01_b en01_src vddd 0 sg13g2_inv_1
xen01 en01 en01_b vddd 0 sg13g2_inv_1
Vclr01 clr01_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+1.5*period/16+t_chain} {vdd} {t_close+1.5*period/16+t_chain+edge} 0)
xclr01 clr01 clr01_b vddd 0 sg13g2_inv_1
xck01b ck01_b clk_src vddd 0 sg13g2_inv_2
xck01 ck01 ck01_b vddd 0 sg13g2_inv_2
xg01 ck01 en01 clr01 out01 vddd 0 gate
Cl01 out01 0 100f

Ven02 en02_src 0 pulse(0 {vdd} {t_open+2*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen02b en02_b en02_src vddd 0 sg13g2_inv_1
xen02 en02 en02_b vddd 0 sg13g2_inv_1
Vclr02 clr02_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+2.5*period/16+t_chain} {vdd} {t_close+2.5*period/16+t_chain+edge} 0)
xclr02 clr02 clr02_b vddd 0 sg13g2_inv_1
xck02b ck02_b clk_src vddd 0 sg13g2_inv_2
xck02 ck02 ck02_b vddd 0 sg13g2_inv_2
xg02 ck02 en02 clr02 out02 vddd 0 gate
Cl02 out02 0 100f

Ven03 en03_src 0 pulse(0 {vdd} {t_open+3*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen03b en03_b en03_src vddd 0 sg13g2_inv_1
xen03 en03 en03_b vddd 0 sg13g2_inv_1
Vclr03 clr03_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+3.5*period/16+t_chain} {vdd} {t_close+3.5*period/16+t_chain+edge} 0)
xclr03 clr03 clr03_b vddd 0 sg13g2_inv_1
xck03b ck03_b clk_src vddd 0 sg13g2_inv_2
xck03 ck03 ck03_b vddd 0 sg13g2_inv_2
xg03 ck03 en03 clr03 out03 vddd 0 gate
Cl03 out03 0 100f

Ven04 en04_src 0 pulse(0 {vdd} {t_open+4*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen04b en04_b en04_src vddd 0 sg13g2_inv_1
xen04 en04 en04_b vddd 0 sg13g2_inv_1
Vclr04 clr04_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+4.5*period/16+t_chain} {vdd} {t_close+4.5*period/16+t_chain+edge} 0)
xclr04 clr04 clr04_b vddd 0 sg13g2_inv_1
xck04b ck04_b clk_src vddd 0 sg13g2_inv_2
xck04 ck04 ck04_b vddd 0 sg13g2_inv_2
xg04 ck04 en04 clr04 out04 vddd 0 gate
Cl04 out04 0 100f

Ven05 en05_src 0 pulse(0 {vdd} {t_open+5*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen05b en05_b en05_src vddd 0 sg13g2_inv_1
xen05 en05 en05_b vddd 0 sg13g2_inv_1
Vclr05 clr05_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+5.5*period/16+t_chain} {vdd} {t_close+5.5*period/16+t_chain+edge} 0)
xclr05 clr05 clr05_b vddd 0 sg13g2_inv_1
xck05b ck05_b clk_src vddd 0 sg13g2_inv_2
xck05 ck05 ck05_b vddd 0 sg13g2_inv_2
xg05 ck05 en05 clr05 out05 vddd 0 gate
Cl05 out05 0 100f

Ven06 en06_src 0 pulse(0 {vdd} {t_open+6*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen06b en06_b en06_src vddd 0 sg13g2_inv_1
xen06 en06 en06_b vddd 0 sg13g2_inv_1
Vclr06 clr06_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+6.5*period/16+t_chain} {vdd} {t_close+6.5*period/16+t_chain+edge} 0)
xclr06 clr06 clr06_b vddd 0 sg13g2_inv_1
xck06b ck06_b clk_src vddd 0 sg13g2_inv_2
xck06 ck06 ck06_b vddd 0 sg13g2_inv_2
xg06 ck06 en06 clr06 out06 vddd 0 gate
Cl06 out06 0 100f

Ven07 en07_src 0 pulse(0 {vdd} {t_open+7*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen07b en07_b en07_src vddd 0 sg13g2_inv_1
xen07 en07 en07_b vddd 0 sg13g2_inv_1
Vclr07 clr07_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+7.5*period/16+t_chain} {vdd} {t_close+7.5*period/16+t_chain+edge} 0)
xclr07 clr07 clr07_b vddd 0 sg13g2_inv_1
xck07b ck07_b clk_src vddd 0 sg13g2_inv_2
xck07 ck07 ck07_b vddd 0 sg13g2_inv_2
xg07 ck07 en07 clr07 out07 vddd 0 gate
Cl07 out07 0 100f

Ven08 en08_src 0 pulse(0 {vdd} {t_open+8*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen08b en08_b en08_src vddd 0 sg13g2_inv_1
xen08 en08 en08_b vddd 0 sg13g2_inv_1
Vclr08 clr08_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+8.5*period/16+t_chain} {vdd} {t_close+8.5*period/16+t_chain+edge} 0)
xclr08 clr08 clr08_b vddd 0 sg13g2_inv_1
xck08b ck08_b clk_src vddd 0 sg13g2_inv_2
xck08 ck08 ck08_b vddd 0 sg13g2_inv_2
xg08 ck08 en08 clr08 out08 vddd 0 gate
Cl08 out08 0 100f

Ven09 en09_src 0 pulse(0 {vdd} {t_open+9*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen09b en09_b en09_src vddd 0 sg13g2_inv_1
xen09 en09 en09_b vddd 0 sg13g2_inv_1
Vclr09 clr09_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+9.5*period/16+t_chain} {vdd} {t_close+9.5*period/16+t_chain+edge} 0)
xclr09 clr09 clr09_b vddd 0 sg13g2_inv_1
xck09b ck09_b clk_src vddd 0 sg13g2_inv_2
xck09 ck09 ck09_b vddd 0 sg13g2_inv_2
xg09 ck09 en09 clr09 out09 vddd 0 gate
Cl09 out09 0 100f

Ven10 en10_src 0 pulse(0 {vdd} {t_open+10*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen10b en10_b en10_src vddd 0 sg13g2_inv_1
xen10 en10 en10_b vddd 0 sg13g2_inv_1
Vclr10 clr10_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+10.5*period/16+t_chain} {vdd} {t_close+10.5*period/16+t_chain+edge} 0)
xclr10 clr10 clr10_b vddd 0 sg13g2_inv_1
xck10b ck10_b clk_src vddd 0 sg13g2_inv_2
xck10 ck10 ck10_b vddd 0 sg13g2_inv_2
xg10 ck10 en10 clr10 out10 vddd 0 gate
Cl10 out10 0 100f

Ven11 en11_src 0 pulse(0 {vdd} {t_open+11*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen11b en11_b en11_src vddd 0 sg13g2_inv_1
xen11 en11 en11_b vddd 0 sg13g2_inv_1
Vclr11 clr11_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+11.5*period/16+t_chain} {vdd} {t_close+11.5*period/16+t_chain+edge} 0)
xclr11 clr11 clr11_b vddd 0 sg13g2_inv_1
xck11b ck11_b clk_src vddd 0 sg13g2_inv_2
xck11 ck11 ck11_b vddd 0 sg13g2_inv_2
xg11 ck11 en11 clr11 out11 vddd 0 gate
Cl11 out11 0 100f

Ven12 en12_src 0 pulse(0 {vdd} {t_open+12*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen12b en12_b en12_src vddd 0 sg13g2_inv_1
xen12 en12 en12_b vddd 0 sg13g2_inv_1
Vclr12 clr12_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+12.5*period/16+t_chain} {vdd} {t_close+12.5*period/16+t_chain+edge} 0)
xclr12 clr12 clr12_b vddd 0 sg13g2_inv_1
xck12b ck12_b clk_src vddd 0 sg13g2_inv_2
xck12 ck12 ck12_b vddd 0 sg13g2_inv_2
xg12 ck12 en12 clr12 out12 vddd 0 gate
Cl12 out12 0 100f

Ven13 en13_src 0 pulse(0 {vdd} {t_open+13*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen13b en13_b en13_src vddd 0 sg13g2_inv_1
xen13 en13 en13_b vddd 0 sg13g2_inv_1
Vclr13 clr13_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+13.5*period/16+t_chain} {vdd} {t_close+13.5*period/16+t_chain+edge} 0)
xclr13 clr13 clr13_b vddd 0 sg13g2_inv_1
xck13b ck13_b clk_src vddd 0 sg13g2_inv_2
xck13 ck13 ck13_b vddd 0 sg13g2_inv_2
xg13 ck13 en13 clr13 out13 vddd 0 gate
Cl13 out13 0 100f

Ven14 en14_src 0 pulse(0 {vdd} {t_open+14*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen14b en14_b en14_src vddd 0 sg13g2_inv_1
xen14 en14 en14_b vddd 0 sg13g2_inv_1
Vclr14 clr14_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+14.5*period/16+t_chain} {vdd} {t_close+14.5*period/16+t_chain+edge} 0)
xclr14 clr14 clr14_b vddd 0 sg13g2_inv_1
xck14b ck14_b clk_src vddd 0 sg13g2_inv_2
xck14 ck14 ck14_b vddd 0 sg13g2_inv_2
xg14 ck14 en14 clr14 out14 vddd 0 gate
Cl14 out14 0 100f

Ven15 en15_src 0 pulse(0 {vdd} {t_open+15*period/16} {edge} {edge} {t_close-t_open+period/32} 1u)
xen15b en15_b en15_src vddd 0 sg13g2_inv_1
xen15 en15 en15_b vddd 0 sg13g2_inv_1
Vclr15 clr15_b 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd} {t_close+15.5*period/16+t_chain} {vdd} {t_close+15.5*period/16+t_chain+edge} 0)
xclr15 clr15 clr15_b vddd 0 sg13g2_inv_1
xck15b ck15_b clk_src vddd 0 sg13g2_inv_2
xck15 ck15 ck15_b vddd 0 sg13g2_inv_2
xg15 ck15 en15 clr15 out15 vddd 0 gate
Cl15 out15 0 100f

* stop 2 ns after gate_en falls
* The source phase freezes, so the clock holds the level it had, as a dying ring does.
* stop_low freezes in a low phase after the gate has closed, stop_high in a high phase while it is still open.
* A phase cut short by the source while the gate is still open (up to 2.5 cycles after gate_en falls) reaches
* clk_out unchanged, so no source here truncates a phase. The sequencer closes the gate long before the ring stops.
.param t_stop_low={10.75*period} t_stop_high={10.25*period}
Bstoplow stoplow_src 0 V={vdd}*0.5*(1+tanh({slope}*sin(2*pi*min(time,{t_stop_low})/{period})))
Vstoplow_en stoplow_en_src 0 pulse(0 {vdd} {t_open} {edge} {edge} {t_stop_low-2n-t_open} 1u)
xstoplow_enb stoplow_en_b stoplow_en_src vddd 0 sg13g2_inv_1
xstoplow_en stoplow_en stoplow_en_b vddd 0 sg13g2_inv_1
xstoplow_ckb stoplow_ck_b stoplow_src vddd 0 sg13g2_inv_2
xstoplow_ck stoplow_ck stoplow_ck_b vddd 0 sg13g2_inv_2
xstoplow stoplow_ck stoplow_en clr stoplow_out vddd 0 gate
Clstoplow stoplow_out 0 100f

Bstophigh stophigh_src 0 V={vdd}*0.5*(1+tanh({slope}*sin(2*pi*min(time,{t_stop_high})/{period})))
Vstophigh_en stophigh_en_src 0 pulse(0 {vdd} {t_open} {edge} {edge} {t_stop_high-2n-t_open} 1u)
xstophigh_enb stophigh_en_b stophigh_en_src vddd 0 sg13g2_inv_1
xstophigh_en stophigh_en stophigh_en_b vddd 0 sg13g2_inv_1
xstophigh_ckb stophigh_ck_b stophigh_src vddd 0 sg13g2_inv_2
xstophigh_ck stophigh_ck stophigh_ck_b vddd 0 sg13g2_inv_2
xstophigh stophigh_ck stophigh_en clr stophigh_out vddd 0 gate
Clstophigh stophigh_out 0 100f

* collapse, the ring slowing to a halt within about 2.5 ns of gate_en falling
.param t_collapse_en={t_close+0.3*period} t_collapse={t_close+0.3*period+1.5n} tau_collapse=0.5n
Bcollapse collapse_src 0 V={vdd}*0.5*(1+tanh({slope}*sin(2*pi*(min(time,{t_collapse})+{tau_collapse}*(1-exp(-max(time-{t_collapse},0)/{tau_collapse})))/{period})))
Vcollapse_en collapse_en_src 0 pulse(0 {vdd} {t_open} {edge} {edge} {t_collapse_en-t_open} 1u)
xcollapse_enb collapse_en_b collapse_en_src vddd 0 sg13g2_inv_1
xcollapse_en collapse_en collapse_en_b vddd 0 sg13g2_inv_1
xcollapse_ckb collapse_ck_b collapse_src vddd 0 sg13g2_inv_2
xcollapse_ck collapse_ck collapse_ck_b vddd 0 sg13g2_inv_2
xcollapse collapse_ck collapse_en clr collapse_out vddd 0 gate
Clcollapse collapse_out 0 100f

* band change from 600 to 860 MHz just after gate_en falls
.param period_low={1/600e6} period_high={1/860e6} t_band_en={t_close+0.1n} t_band={t_close+0.3n}
Bband band_src 0 V={vdd}*0.5*(1+tanh({slope}*sin(2*pi*(min(time,{t_band})/{period_low}+max(time-{t_band},0)/{period_high}))))
Vband_en band_en_src 0 pulse(0 {vdd} {t_open} {edge} {edge} {t_band_en-t_open} 1u)
xband_enb band_en_b band_en_src vddd 0 sg13g2_inv_1
xband_en band_en band_en_b vddd 0 sg13g2_inv_1
xband_ckb band_ck_b band_src vddd 0 sg13g2_inv_2
xband_ck band_ck band_ck_b vddd 0 sg13g2_inv_2
xband band_ck band_en clr band_out vddd 0 gate
Clband band_out 0 100f

* reset pulse, with the gate open from the start
* rst_n falls for t_pulse at t_reset, in the first high phase of clk_src. gate_en falls at once and stays low,
* and clr rises a chain delay later and stays high for the pulse width, as the delayed reset does.
Vpulse_en pulse_en_src 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+edge} 0)
xpulse_enb pulse_en_b pulse_en_src vddd 0 sg13g2_inv_1
xpulse_en pulse_en pulse_en_b vddd 0 sg13g2_inv_1
Vpulse_clr pulse_clr_src 0 pwl(0 0 {t_reset+t_chain} 0 {t_reset+t_chain+edge} {vdd} {t_reset+t_chain+t_pulse} {vdd} {t_reset+t_chain+t_pulse+edge} 0)
xpulse_clrb pulse_clr_b pulse_clr_src vddd 0 sg13g2_inv_1
xpulse_clr pulse_clr pulse_clr_b vddd 0 sg13g2_inv_1
xpulse_ckb pulse_ck_b clk_src vddd 0 sg13g2_inv_2
xpulse_ck pulse_ck pulse_ck_b vddd 0 sg13g2_inv_2
xpulse pulse_ck pulse_en pulse_clr pulse_out vddd 0 gate
Clpulse pulse_out 0 100f

* ring stopped with the gate open, then restarted
* The ring stops while gate_en is high. gate_en then falls and clr rises while it is stopped, as the logic's
* watchdog does some pclk cycles later (shortened here). restart_high freezes in a high phase and restarts under
* clr, restart_low freezes in a low phase and restarts after clr is released, so both levels and both orders of
* restart and release are run. Both cases share gate_en and clr, and both open from the start.
* Their phases count in runt_free_gate, and their clk_out pulses with gate_en low in gate_start_clean.
* The clocks stay low until their first edge at one period, so the open gates start from a clean level. Every
* edge, also after the restart, falls on one of clk_src's, which keeps the time steps of the other cases.
.param t_freeze_high={2.25*period} t_freeze_low={2.75*period}
.param t_stop_en=3.5n t_stop_clr=4.5n t_stop_release=8n
.param t_restart_high={t_freeze_high+4*period} t_restart_low={t_freeze_low+6*period}
Vrestart_en restart_en_src 0 pwl(0 {vdd} {t_stop_en} {vdd} {t_stop_en+edge} 0)
xrestart_enb restart_en_b restart_en_src vddd 0 sg13g2_inv_1
xrestart_en restart_en restart_en_b vddd 0 sg13g2_inv_1
Vrestart_clr restart_clr_src 0 pwl(0 0 {t_stop_clr} 0 {t_stop_clr+edge} {vdd} {t_stop_release} {vdd} {t_stop_release+edge} 0)
xrestart_clrb restart_clr_b restart_clr_src vddd 0 sg13g2_inv_1
xrestart_clr restart_clr restart_clr_b vddd 0 sg13g2_inv_1

Brestarthigh restarthigh_src 0 V={vdd}*0.5*(1+tanh({slope}*sin(2*pi*(max(min(time,{t_freeze_high}),0.75*{period})+max(time-{t_restart_high},0))/{period})))
xrestarthigh_ckb restarthigh_ck_b restarthigh_src vddd 0 sg13g2_inv_2
xrestarthigh_ck restarthigh_ck restarthigh_ck_b vddd 0 sg13g2_inv_2
xrestarthigh restarthigh_ck restart_en restart_clr restarthigh_out vddd 0 gate
Clrestarthigh restarthigh_out 0 100f

Brestartlow restartlow_src 0 V={vdd}*0.5*(1+tanh({slope}*sin(2*pi*(max(min(time,{t_freeze_low}),0.75*{period})+max(time-{t_restart_low},0))/{period})))
xrestartlow_ckb restartlow_ck_b restartlow_src vddd 0 sg13g2_inv_2
xrestartlow_ck restartlow_ck restartlow_ck_b vddd 0 sg13g2_inv_2
xrestartlow restartlow_ck restart_en restart_clr restartlow_out vddd 0 gate
Clrestartlow restartlow_out 0 100f

* power-up with the flops and latch holding 1
* The clock drivers sit on a ramped supply, so the clock grows from nothing to full swing over 8 ns.
* clr falls after the clock is at full swing in the first case, and before it starts in the second.
xstart_en start_en vddd vddd 0 sg13g2_inv_1

Vstartlate_clr startlate_clr_src 0 pwl(0 {vdd} 11n {vdd} {11n+edge} 0)
xstartlate_clrb startlate_clr_b startlate_clr_src vddd 0 sg13g2_inv_1
xstartlate_clr startlate_clr startlate_clr_b vddd 0 sg13g2_inv_1
xstartlate_ckb startlate_ck_b clk_src vramp 0 sg13g2_inv_2
xstartlate_ck startlate_ck startlate_ck_b vramp 0 sg13g2_inv_2
xstartlate startlate_ck start_en startlate_clr startlate_out vddd 0 gate
Clstartlate startlate_out 0 100f

Vstartearly_clr startearly_clr_src 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+edge} 0)
xstartearly_clrb startearly_clr_b startearly_clr_src vddd 0 sg13g2_inv_1
xstartearly_clr startearly_clr startearly_clr_b vddd 0 sg13g2_inv_1
xstartearly_ckb startearly_ck_b clk_src vramp 0 sg13g2_inv_2
xstartearly_ck startearly_ck startearly_ck_b vramp 0 sg13g2_inv_2
xstartearly startearly_ck start_en startearly_clr startearly_out vddd 0 gate
Clstartearly startearly_out 0 100f

* start both flops and the latch at 1 (net5 flop slave, net4 flop master, qint latch)
.ic v(xstartlate.xsync1.net5)={vdd} v(xstartlate.xsync1.net4)={vdd} v(xstartlate.xsync1.net6)=0
.ic v(xstartlate.xsync1.net1)=0 v(xstartlate.sync1)={vdd} v(xstartlate.sync1_n)=0
.ic v(xstartlate.xsync2.net5)={vdd} v(xstartlate.xsync2.net4)={vdd} v(xstartlate.xsync2.net6)=0
.ic v(xstartlate.xsync2.net1)=0 v(xstartlate.sync2)={vdd} v(xstartlate.sync2_n)=0
.ic v(xstartlate.xlatch.qint)={vdd} v(xstartlate.xlatch.qint_b)=0 v(xstartlate.xlatch.qintn_b)={vdd}
.ic v(xstartlate.enable)={vdd} v(xstartlate.enable_n)=0
.ic v(xstartearly.xsync1.net5)={vdd} v(xstartearly.xsync1.net4)={vdd} v(xstartearly.xsync1.net6)=0
.ic v(xstartearly.xsync1.net1)=0 v(xstartearly.sync1)={vdd} v(xstartearly.sync1_n)=0
.ic v(xstartearly.xsync2.net5)={vdd} v(xstartearly.xsync2.net4)={vdd} v(xstartearly.xsync2.net6)=0
.ic v(xstartearly.xsync2.net1)=0 v(xstartearly.sync2)={vdd} v(xstartearly.sync2_n)=0
.ic v(xstartearly.xlatch.qint)={vdd} v(xstartearly.xlatch.qint_b)=0 v(xstartearly.xlatch.qintn_b)={vdd}
.ic v(xstartearly.enable)={vdd} v(xstartearly.enable_n)=0

* open the reset pulse and stopped-ring gates from the start (gate_en high, clk low)
.ic v(xpulse.xsync1.net5)={vdd} v(xpulse.xsync1.net4)={vdd} v(xpulse.xsync1.net6)=0
.ic v(xpulse.xsync1.net1)=0 v(xpulse.sync1)={vdd} v(xpulse.sync1_n)=0
.ic v(xpulse.xsync2.net5)={vdd} v(xpulse.xsync2.net4)={vdd} v(xpulse.xsync2.net6)=0
.ic v(xpulse.xsync2.net1)=0 v(xpulse.sync2)={vdd} v(xpulse.sync2_n)=0
.ic v(xpulse.xlatch.qint)={vdd} v(xpulse.xlatch.qint_b)=0 v(xpulse.xlatch.qintn_b)={vdd}
.ic v(xpulse.enable)={vdd} v(xpulse.enable_n)=0
.ic v(xrestarthigh.xsync1.net5)={vdd} v(xrestarthigh.xsync1.net4)={vdd} v(xrestarthigh.xsync1.net6)=0
.ic v(xrestarthigh.xsync1.net1)=0 v(xrestarthigh.sync1)={vdd} v(xrestarthigh.sync1_n)=0
.ic v(xrestarthigh.xsync2.net5)={vdd} v(xrestarthigh.xsync2.net4)={vdd} v(xrestarthigh.xsync2.net6)=0
.ic v(xrestarthigh.xsync2.net1)=0 v(xrestarthigh.sync2)={vdd} v(xrestarthigh.sync2_n)=0
.ic v(xrestarthigh.xlatch.qint)={vdd} v(xrestarthigh.xlatch.qint_b)=0 v(xrestarthigh.xlatch.qintn_b)={vdd}
.ic v(xrestarthigh.enable)={vdd} v(xrestarthigh.enable_n)=0
.ic v(xrestartlow.xsync1.net5)={vdd} v(xrestartlow.xsync1.net4)={vdd} v(xrestartlow.xsync1.net6)=0
.ic v(xrestartlow.xsync1.net1)=0 v(xrestartlow.sync1)={vdd} v(xrestartlow.sync1_n)=0
.ic v(xrestartlow.xsync2.net5)={vdd} v(xrestartlow.xsync2.net4)={vdd} v(xrestartlow.xsync2.net6)=0
.ic v(xrestartlow.xsync2.net1)=0 v(xrestartlow.sync2)={vdd} v(xrestartlow.sync2_n)=0
.ic v(xrestartlow.xlatch.qint)={vdd} v(xrestartlow.xlatch.qint_b)=0 v(xrestartlow.xlatch.qintn_b)={vdd}
.ic v(xrestartlow.enable)={vdd} v(xrestartlow.enable_n)=0

* Solve with KLU, because the default sparse solver's pivots filled the matrix of 22 gates in at slow_cold
* (115 thousand fill-ins against 1.5 thousand), which took 361 of 489 s in factoring alone.
.option klu
* Go straight to gmin stepping, because a plain Newton start fails on this circuit after its 100 iterations.
.option noopiter
* Settle Newton to 0.1 mV, in place of 1 uV, which moves no clk_out edge by 0.01 ps and saves 4% of iterations.
.option vntol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $&t_end 0 20p

* write every case for gate_figures.py
wrdata gate_phase00.txt v(vddd) v(ck00) v(en00) v(out00)
wrdata gate_phase01.txt v(vddd) v(ck01) v(en01) v(out01)
wrdata gate_phase02.txt v(vddd) v(ck02) v(en02) v(out02)
wrdata gate_phase03.txt v(vddd) v(ck03) v(en03) v(out03)
wrdata gate_phase04.txt v(vddd) v(ck04) v(en04) v(out04)
wrdata gate_phase05.txt v(vddd) v(ck05) v(en05) v(out05)
wrdata gate_phase06.txt v(vddd) v(ck06) v(en06) v(out06)
wrdata gate_phase07.txt v(vddd) v(ck07) v(en07) v(out07)
wrdata gate_phase08.txt v(vddd) v(ck08) v(en08) v(out08)
wrdata gate_phase09.txt v(vddd) v(ck09) v(en09) v(out09)
wrdata gate_phase10.txt v(vddd) v(ck10) v(en10) v(out10)
wrdata gate_phase11.txt v(vddd) v(ck11) v(en11) v(out11)
wrdata gate_phase12.txt v(vddd) v(ck12) v(en12) v(out12)
wrdata gate_phase13.txt v(vddd) v(ck13) v(en13) v(out13)
wrdata gate_phase14.txt v(vddd) v(ck14) v(en14) v(out14)
wrdata gate_phase15.txt v(vddd) v(ck15) v(en15) v(out15)
wrdata gate_stop_low.txt v(vddd) v(stoplow_ck) v(stoplow_en) v(stoplow_out)
wrdata gate_stop_high.txt v(vddd) v(stophigh_ck) v(stophigh_en) v(stophigh_out)
wrdata gate_stop_collapse.txt v(vddd) v(collapse_ck) v(collapse_en) v(collapse_out)
wrdata gate_band_change.txt v(vddd) v(band_ck) v(band_en) v(band_out)
wrdata gate_reset_pulse.txt v(vddd) v(pulse_ck) v(pulse_en) v(pulse_out)
wrdata gate_restart_high.txt v(vddd) v(restarthigh_ck) v(restart_en) v(restarthigh_out)
wrdata gate_restart_low.txt v(vddd) v(restartlow_ck) v(restart_en) v(restartlow_out)
wrdata gate_start_late_clear.txt v(vddd) v(startlate_ck) v(start_en) v(startlate_out)
wrdata gate_start_early_clear.txt v(vddd) v(startearly_ck) v(start_en) v(startearly_out)

* measure the driver edges into 100 fF
let out_norm = v(out00)/v(vddd)
meas tran out_rise_time trig out_norm val=0.2 rise=3 targ out_norm val=0.8 rise=3
meas tran out_fall_time trig out_norm val=0.8 fall=3 targ out_norm val=0.2 fall=3
let out_rise_ps = out_rise_time*1e12
let out_fall_ps = out_fall_time*1e12
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"

* print this run's CPU seconds
shell sh $ROOT/benches/deck_cpu.sh
.endc

.end
