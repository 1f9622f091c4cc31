.subckt clock_buffer inp inn bias outp outn vdd vss

* bias mirror
Nbias bias bias vss vss nmos_lvt nfin=2 $ 20 uA at 10 uA a fin
Ntail tail bias vss vss nmos_lvt nfin=320 $ 3.2 mA, ratio 160

* pair
Npair_p outn inp tail vss nmos_slvt nfin=128 $ 25 uA a fin when fully steered by the ring's 0.37 V swing
Npair_n outp inn tail vss nmos_slvt nfin=128 $ matched to Npair_p

* loads
Rload_p vdd outp {125*rscale} $ 3.2 mA gives 0.32 V at the fast corner's -20 %
Rload_n vdd outn {125*rscale} $ matched to Rload_p

* wire
Cwire_tail tail vss {0.15f*wire*cscale} $ local net
.ends
