* run at tt, 3.3 V, 27 C
.param vdd=3.3
.param vddd=1.2
.param fripple=25000000.0
.param tripple=1.1705e-05
.include cells.spice
.param vdd=3.3 vddd=1.2
.param aripple=0.1 fripple=25e6 tripple={tstart+tperiod-100n}
Vripple  vdda vdda_dc   pulse(0 {aripple} {tripple} 1n 1n {0.5/fripple-1n} {1/fripple})
.param fripple=25000000.0
.param tripple=1.1705e-05
.end
