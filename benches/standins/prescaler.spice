* Prescaler stand-in, a plain buffer so that the counter stand-in divides by the whole N
.subckt prescaler clk mod out vddd vss
bbuffer out vss v = v(clk)
.ends prescaler
