.subckt clock_to_cmos inp inn bias out vdd vss

* bias mirror
Nbias bias bias vss vss nmos_lvt nfin=2 $ 20 uA at 10 uA a fin
Ntail tail bias vss vss nmos_lvt nfin=10 $ 100 uA, ratio 5

* pair with mirror load
Npair_p mirror inp tail vss nmos_slvt nfin=8 $ 12.5 uA a fin when fully steered
Npair_n stage inn tail vss nmos_slvt nfin=8 $ matched to Npair_p
Nmirror_d mirror mirror vdd vdd pmos_lvt nfin=6 $ 17 uA a fin near 0.5 V vsg
Nmirror_out stage mirror vdd vdd pmos_lvt nfin=6 $ matched to Nmirror_d

* inverters to the rails
Ninv1_p mid stage vdd vdd pmos_lvt nfin=3 $ small input load on the mirror output
Ninv1_n mid stage vss vss nmos_lvt nfin=2 $ trip point near mid-rail with Ninv1_p
Ninv2_p out mid vdd vdd pmos_lvt nfin=6 $ fanout of two, drives the divider clock
Ninv2_n out mid vss vss nmos_lvt nfin=4 $ trip point near mid-rail with Ninv2_p

* wire
Cwire_tail tail vss {0.15f*wire*cscale} $ local net
Cwire_mirror mirror vss {0.15f*wire*cscale} $ local net
Cwire_stage stage vss {0.15f*wire*cscale} $ local net
Cwire_mid mid vss {0.15f*wire*cscale} $ local net
.ends
