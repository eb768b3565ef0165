* Output gate stand-in, a plain AND
.subckt gate clk gate_en clr clk_out vddd vss
band clk_out vss v = v(vddd)*(0.5 + 0.5*tanh(20*(v(gate_en) - 0.6)))*(0.5 + 0.5*tanh(20*(v(clk) - 0.6)))
.ends gate
