.subckt clock_retimer clk d qb vdd vss

* local clock
Nck_n_p ck_n clk vdd vdd pmos_slvt nfin=1 $ light load on qclk beside the divider's 2 fins
Nck_n_n ck_n clk vss vss nmos_slvt nfin=1 $ matched to Nck_n_p
Nck_p_p ck_p ck_n vdd vdd pmos_slvt nfin=2 $ drives four clocked gates and two keepers
Nck_p_n ck_p ck_n vss vss nmos_slvt nfin=2 $ matched to Nck_p_p

* master latch, open while clk is high
Nm_tg_n m ck_p d vss nmos_lvt nfin=1 $ pass gate, open while clk is high
Nm_tg_p m ck_n d vdd pmos_lvt nfin=1 $ pass gate, open while clk is high
Nmn_p mn m vdd vdd pmos_lvt nfin=2 $ drives the slave pass gate and keeper
Nmn_n mn m vss vss nmos_lvt nfin=2 $ matched to Nmn_p
Nmk_p1 mk_x mn vdd vdd pmos_lvt nfin=1 $ weak keeper, the pass gate overrides it
Nmk_p2 m ck_p mk_x vdd pmos_lvt nfin=1 $ keeper enabled while clk is low
Nmk_n1 m ck_n mk_y vss nmos_lvt nfin=1 $ keeper enabled while clk is low
Nmk_n2 mk_y mn vss vss nmos_lvt nfin=1 $ weak keeper, the pass gate overrides it

* slave latch, open while clk is low
Ns_tg_n s ck_n mn vss nmos_slvt nfin=2 $ slvt pass gate, sets the clock-to-q delay
Ns_tg_p s ck_p mn vdd pmos_slvt nfin=2 $ slvt pass gate, sets the clock-to-q delay
Nsn_p sn s vdd vdd pmos_slvt nfin=2 $ slvt, drives the output stage
Nsn_n sn s vss vss nmos_slvt nfin=2 $ matched to Nsn_p
Nsk_p1 sk_x sn vdd vdd pmos_lvt nfin=1 $ weak keeper, the pass gate overrides it
Nsk_p2 s ck_n sk_x vdd pmos_lvt nfin=1 $ keeper enabled while clk is high
Nsk_n1 s ck_p sk_y vss nmos_lvt nfin=1 $ keeper enabled while clk is high
Nsk_n2 sk_y sn vss vss nmos_lvt nfin=1 $ weak keeper, the pass gate overrides it

* output
Nqb_p qb sn vdd vdd pmos_slvt nfin=4 $ drives one demultiplexer clock input and 30 um of route
Nqb_n qb sn vss vss nmos_slvt nfin=4 $ matched to Nqb_p

* wire
Cwire_ck_n ck_n vss {0.15f*wire*cscale} $ local net
Cwire_ck_p ck_p vss {0.15f*wire*cscale} $ local net
Cwire_m m vss {0.15f*wire*cscale} $ local net
Cwire_mn mn vss {0.15f*wire*cscale} $ local net
Cwire_mk_x mk_x vss {0.15f*wire*cscale} $ local net
Cwire_mk_y mk_y vss {0.15f*wire*cscale} $ local net
Cwire_s s vss {0.15f*wire*cscale} $ local net
Cwire_sn sn vss {0.15f*wire*cscale} $ local net
Cwire_sk_x sk_x vss {0.15f*wire*cscale} $ local net
Cwire_sk_y sk_y vss {0.15f*wire*cscale} $ local net
.ends
