.subckt hogge_latch dp dn ckp ckn bias qp qn vdd vss

* bias mirror
Nbias bias bias vss vss nmos_lvt nfin=6 $ 3.3 uA a fin, vgs near 0.31 V so the tail saturates at 0.14 V
Ntail tail bias vss vss nmos_lvt nfin=264 $ ratio 44 gives 0.78 mA after 9 % loss at 0.14 V vds

* clock steering
Nclock_track track ckp tail vss nmos_rvt nfin=96 $ rvt so the off side leaks under 1 % at 0.25 V gate drive
Nclock_hold hold ckn tail vss nmos_rvt nfin=96 $ matched to Nclock_track for equal opening and closing

* track pair
Ntrack_p qn dp track vss nmos_slvt nfin=48 $ 16 uA a fin at vgs 0.45 V keeps its sources near 0.24 V
Ntrack_n qp dn track vss nmos_slvt nfin=48 $ matched to Ntrack_p

* regeneration pair
Nhold_p qn qp hold vss nmos_slvt nfin=48 $ same as the track pair so CK-to-Q and D-to-Q match, loop gain 1.8
Nhold_n qp qn hold vss nmos_slvt nfin=48 $ matched to Nhold_p

* loads
Rload_p vdd qp {500*rscale} $ 0.78 mA gives 0.39 V, still above 0.3 V at the fast corner
Rload_n vdd qn {500*rscale} $ matched to Rload_p

* wire
Cwire_tail tail vss {0.15f*wire*cscale} $ local net
Cwire_track track vss {0.15f*wire*cscale} $ local net
Cwire_hold hold vss {0.15f*wire*cscale} $ local net
.ends
