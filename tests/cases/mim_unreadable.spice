* Capacitor sized by a parameter that the device reader cannot evaluate
.subckt bank top bottom
xsmall top bottom cap_cmim w=40u l=40u ; 1600 um^2
xsized top bottom cap_cmim w={side} l={side}
.ends bank
