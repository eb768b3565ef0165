* Capacitor within the kit's largest MIM area but over the cmim pycell's 8 pF
.subckt bank top bottom
xsmall top bottom cap_cmim w=40u l=40u ; 1600 um^2
xsquare top bottom cap_cmim w=74u l=74u ; 5476 um^2, 8.23 pF by the pycell
.ends bank
