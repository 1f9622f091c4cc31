.subckt hogge_latch dp dn ckp ckn bias qp qn vdd vss

* bias mirror
Nbias bias bias vss vss nmos_lvt nfin=8 $ 2.5 uA a fin at 20 uA, the lower density keeps the tail saturated at 1.2 times the current
Ntail tail bias vss vss nmos_lvt nfin=352 $ ratio 44, 0.88 mA at 20 uA

* clock steering
Nclock_track track ckp tail vss nmos_lvt nfin=128 $ lvt and 7 uA a fin leave the tail 0.13 V at 0.665 V and 1.2 times the current, the off side still sits 0.3 V below
Nclock_hold hold ckn tail vss nmos_lvt nfin=128 $ matched to Nclock_track for equal opening and closing

* track pair
Ntrack_p qn dp track vss nmos_slvt nfin=64 $ 14 uA a fin, fewer than 16 leave the stack too little vds at 0.665 V
Ntrack_n qp dn track vss nmos_slvt nfin=64 $ matched to Ntrack_p

* regeneration pair
Nhold_p qn qp hold vss nmos_slvt nfin=64 $ same as the track pair so CK-to-Q and D-to-Q match, loop gain 1.8
Nhold_n qp qn hold vss nmos_slvt nfin=64 $ matched to Nhold_p

* loads
Rload_p vdd qp {500*rscale} $ 0.78 mA gives 0.39 V, still above 0.3 V at the fast corner
Rload_n vdd qn {500*rscale} $ matched to Rload_p

* wire
Cwire_tail tail vss {0.15f*wire*cscale} $ local net
Cwire_track track vss {0.15f*wire*cscale} $ local net
Cwire_hold hold vss {0.15f*wire*cscale} $ local net
.ends
