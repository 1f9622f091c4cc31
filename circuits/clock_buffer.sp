.subckt clock_buffer inp inn bias outp outn vdd vss

* bias mirror
Nbias bias bias vss vss nmos_lvt nfin=2 $ 20 uA at 10 uA a fin
Ntail_first tail_first bias vss vss nmos_lvt nfin=80 $ 0.8 mA, ratio 40
Ntail tail bias vss vss nmos_lvt nfin=270 $ 2.7 mA, ratio 135

* first stage, the ring's load as before
Nfirst_p firstn inp tail_first vss nmos_slvt nfin=128 $ the pair of the former single stage, so the ring's load hardly moves (period -0.2 % at ss), 6 uA a fin when steered
Nfirst_n firstp inn tail_first vss nmos_slvt nfin=128 $ matched to Nfirst_p
Rfirst_p vdd firstp {400*rscale} $ 0.8 mA gives 0.32 V, the low current density gives the pair a high gm/ID
Rfirst_n vdd firstn {400*rscale} $ matched to Rfirst_p

* output stage
Npair_p outn firstp tail vss nmos_slvt nfin=96 $ 28 uA a fin when steered, fewer fins than the first pair to keep its load light
Npair_n outp firstn tail vss nmos_slvt nfin=96 $ matched to Npair_p

* loads
Rload_p vdd outp {160*rscale} $ 2.7 mA, the latches see 0.63 Vppd differential at tt and 0.56 at ff
Rload_n vdd outn {160*rscale} $ matched to Rload_p

* wire
Cwire_tail_first tail_first vss {0.15f*wire*cscale} $ local net
Cwire_firstp firstp vss {0.15f*wire*cscale} $ local net
Cwire_firstn firstn vss {0.15f*wire*cscale} $ local net
Cwire_tail tail vss {0.15f*wire*cscale} $ local net
.ends
