* Capacitor bank with one device over the kit's largest MIM device
.subckt bank top bottom
xsmall top bottom cap_cmim w=40u l=40u ; 1600 um^2
xlimit top bottom cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xlarge top bottom cap_cmim w=76u l=76u ; 5776 um^2, over 5625
xnarrow top bottom cap_cmim w=6u l=38.5u ; 231 um^2
.ends bank
