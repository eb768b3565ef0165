* Block that instantiates a subcircuit found nowhere
.subckt lost a b vdd vss
xmn a b vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmystery a b vdd vss nokit_cell
.ends lost
