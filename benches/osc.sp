* osc: ring, regulator and shifter loaded by the prescaler, stepped through the bands
* benches/osc.py adds the control voltage, the band code sources and the transient to every deck.

* supplies
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 0.5
Cdda vdda 0 200p
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 0.5
Cddd vddd 0 200p
Ven en 0 {vdd}

* bias currents through a PMOS mirror
Iref pbias 0 10u
Xmref pbias pbias vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmreg ib_reg pbias vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmshift ib_shift pbias vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* control voltage and band code from the bench's sources
Rctl vctrl_src vctrl 1k
Bband0 band0_src 0 V = v(sel0)*v(vddd)
Bband1 band1_src 0 V = v(sel1)*v(vddd)
Bband2 band2_src 0 V = v(sel2)*v(vddd)
Bband3 band3_src 0 V = v(sel3)*v(vddd)
Bband4 band4_src 0 V = v(sel4)*v(vddd)
Rband0 band0_src band0 200
Rband1 band1_src band1 200
Rband2 band2_src band2 200
Rband3 band3_src band3 200
Rband4 band4_src band4 200

* oscillator path
Xreg vctrl vreg en ib_reg vdda 0 regulator
Xring vreg band0 band1 band2 band3 band4 ring_out 0 ring
Xshift ring_out clk ib_shift vreg vddd 0 shifter
Xpre clk 0 pre_out vddd 0 prescaler

* gate clock input and clock wire
Cgate clk 0 10f
Cwire clk 0 10f

* Hold the ring's output at 0 through the operating point, so the odd ring has one DC state
* and not its metastable one, which gmin and source stepping miss at ss and ff when cold.
* The switch opens at the first step and the ring starts from there.
Vringhold ringhold 0 pwl(0 1 1p 1 2p 0)
Sringstart ring_out 0 ringhold 0 ring_start
.model ring_start sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* 1 Gohm from every node to ground gives the prescaler's floating nodes a DC path. With
* 1 Tohm the held operating point failed in two runs of 98 at fast (osc bench of commit 797c840),
* and 1 Gohm draws at most about 1 nA.
.option rshunt=1e9
.option method=trap
