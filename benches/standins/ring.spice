* Ring stand-in, phase integrator with a linear tuning law
* f = fpreset(band)*(1 + gain*(vreg - 0.775)), fpreset(band) = ffast/(1 + step*band)
.subckt ring vreg band0 band1 band2 band3 band4 out vss
bband code vss v = (v(band0) > 0.6 ? 1 : 0) + (v(band1) > 0.6 ? 2 : 0) + (v(band2) > 0.6 ? 4 : 0) + (v(band3) > 0.6 ? 8 : 0) + (v(band4) > 0.6 ? 16 : 0)
bfrequency ghz vss v = (v(vreg) > 0.3 ? 1 : 0)*1.6/(1 + 0.06*v(code))*(1 + 2.5*(v(vreg) - 0.775))
aphase ghz phase phase_integrator
.model phase_integrator int(gain=1e9 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-9)
* supply current of the ring, about 2 mA at the preset
rsupply vreg vss 390
bout out vss v = v(vreg)*(0.5 + 0.5*tanh(8*sin(6.283185307*v(phase))))
.ends ring
