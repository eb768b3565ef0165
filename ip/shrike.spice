* SHRIKE clock PLL top level
.subckt shrike ref_clk fb_clk clk_out band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5
+ hold preset gate_en gate_clr bias_en reg_en n0 n1 n2 n3 n4 cnt_rstb vdda vddd vss

* bias and phase detector
xbias bias_en ib_pump ib_reg ib_shift vdda vss bias
xpfd ref_clk fb_clk up upb dn dnb vdda vss pfd

* pump and filter
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hold ib_pump vctrl vdda vss pump
xfilter vctrl preset vdda vss filter

* oscillator
xregulator vctrl vreg reg_en ib_reg vdda vss regulator
xring vreg band0 band1 band2 band3 band4 ring_out vss ring
xshifter ring_out vco ib_shift vreg vddd vss shifter

* feedback divider
xprescaler vco mod prescaled vddd vss prescaler
xcounter prescaled n0 n1 n2 n3 n4 cnt_rstb mod fb_clk vddd vss counter

* output
xgate vco gate_en gate_clr clk_out vddd vss gate
.ends shrike
