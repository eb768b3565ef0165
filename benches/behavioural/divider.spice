* Counter reset, delay and output, behavioural
.subckt divider divided rstb fb_clk vddd vss

* release the count while the divided clock is low, so that no pulse is cut short
ainvert divided divided_n divider_inverter
arelease rstb divided_n null null released null divider_release
agate [divided released] counted divider_gate

* delay from the ring edge to fb_clk
adelay counted delayed divider_delay

* counter output
abridge [delayed] [fb_drive] divider_bridge
xbuffer fb_clk fb_drive vddd vss sg13g2_buf_2
.ends divider
