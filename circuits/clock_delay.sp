.subckt clock_delay a y vdd vss

* two inverters, about 15 ps at tt, so that the L4 branch's first stage samples later in its bit
Nfirst_p first a vdd vdd pmos_lvt nfin=1 $ one fin, light load on c2 beside the retimer and the second divider
Nfirst_n first a vss vss nmos_lvt nfin=1 $ matched to Nfirst_p
Nsecond_p y first vdd vdd pmos_lvt nfin=4 $ drives the demultiplexer clock pin and 30 um of route with edges that the wire load hardly slows
Nsecond_n y first vss vss nmos_lvt nfin=4 $ matched to Nsecond_p

* wire
Cwire_first first vss {0.15f*wire*cscale} $ local net
.ends
