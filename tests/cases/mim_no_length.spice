* Capacitor with no length
.subckt bank top bottom
xsmall top bottom cap_cmim w=40u l=40u ; 1600 um^2
xhalf top bottom cap_cmim w=40u
.ends bank
