.subckt clock_buffer inp inn bias outp outn vdd vss

* bias mirror
Nbias bias bias vss vss nmos_lvt nfin=4 $ 5 uA a fin at 20 uA, the lower density keeps the tails saturated at 1.2 times the current
Ntail_first tail_first bias vss vss nmos_lvt nfin=160 $ 0.8 mA, ratio 40
Ntail tail bias vss vss nmos_lvt nfin=540 $ 2.7 mA, ratio 135

* first stage, the ring's load as before
Nfirst_p firstn inp tail_first vss nmos_slvt nfin=128 $ the pair of the former single stage, so the ring's load hardly moves (period -0.2 % at ss), 6 uA a fin when steered
Nfirst_n firstp inn tail_first vss nmos_slvt nfin=128 $ matched to Nfirst_p
Rfirst_p vdd firstp {560*rscale} $ 0.8 mA gives 0.45 V, enough to steer the output pair at ss, 100 C and rscale 0.8
Rfirst_n vdd firstn {560*rscale} $ matched to Rfirst_p

* output stage
Npair_p outn firstp tail vss nmos_slvt nfin=192 $ 14 uA a fin when steered, 96 fins left the tail 0.12 V at 0.665 V and 1.2 times the current
Npair_n outp firstn tail vss nmos_slvt nfin=192 $ matched to Npair_p

* loads
Rload_p vdd outp {185*rscale} $ 0.39 V a side at tt and 0.36 at ff, against the latch's 0.3 V
Rload_n vdd outn {185*rscale} $ matched to Rload_p

* wire
Cwire_tail_first tail_first vss {0.15f*wire*cscale} $ local net
Cwire_firstp firstp vss {0.15f*wire*cscale} $ local net
Cwire_firstn firstn vss {0.15f*wire*cscale} $ local net
Cwire_tail tail vss {0.15f*wire*cscale} $ local net
.ends
