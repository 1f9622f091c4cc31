.subckt divider clk reset q qb vdd vss

* local clock
Nck_n_p ck_n clk vdd vdd pmos_slvt nfin=2 $ one input inverter keeps the chain load at 2 fins a side, slvt for the clock-to-q delay
Nck_n_n ck_n clk vss vss nmos_slvt nfin=2 $ matched to Nck_n_p
Nck_p_p ck_p ck_n vdd vdd pmos_slvt nfin=4 $ drives ten clocked gates, fanout near 4 from the fo4 table
Nck_p_n ck_p ck_n vss vss nmos_slvt nfin=4 $ matched to Nck_p_p

* reset release flop, set while reset is high
Nresetb_p resetb reset vdd vdd pmos_lvt nfin=1 $ static level, smallest size
Nresetb_n resetb reset vss vss nmos_lvt nfin=1 $ static level, smallest size
Nsync_tg_n sync_m ck_n reset vss nmos_lvt nfin=1 $ master pass gate, open while clk is low
Nsync_tg_p sync_m ck_p reset vdd pmos_lvt nfin=1 $ master pass gate, open while clk is low
Nsync_nor_p1 sync_x reset vdd vdd pmos_lvt nfin=2 $ series pmos pair sized up for the nor rise
Nsync_nor_p2 sync_mn sync_m sync_x vdd pmos_lvt nfin=2 $ series pmos pair sized up for the nor rise
Nsync_nor_n1 sync_mn sync_m vss vss nmos_lvt nfin=1 $ single nmos of the nor
Nsync_nor_n2 sync_mn reset vss vss nmos_lvt nfin=1 $ reset pulls the master output low
Nsync_mk_p1 sync_mk_x sync_mn vdd vdd pmos_lvt nfin=1 $ weak keeper, the pass gate overrides it
Nsync_mk_p2 sync_m ck_n sync_mk_x vdd pmos_lvt nfin=1 $ keeper enabled while clk is high
Nsync_mk_n1 sync_m ck_p sync_mk_y vss nmos_lvt nfin=1 $ keeper enabled while clk is high
Nsync_mk_n2 sync_mk_y sync_mn vss vss nmos_lvt nfin=1 $ weak keeper, the pass gate overrides it
Nsync_sg_n sync_s ck_p sync_mn vss nmos_lvt nfin=1 $ slave pass gate, open while clk is high
Nsync_sg_p sync_s ck_n sync_mn vdd pmos_lvt nfin=1 $ slave pass gate, open while clk is high
Nsync_nand_p1 rst sync_s vdd vdd pmos_lvt nfin=1 $ parallel pmos of the nand
Nsync_nand_p2 rst resetb vdd vdd pmos_lvt nfin=1 $ reset forces rst high without a clock
Nsync_nand_n1 rst sync_s sync_y vss nmos_lvt nfin=2 $ series nmos pair sized up for the nand fall
Nsync_nand_n2 sync_y resetb vss vss nmos_lvt nfin=2 $ series nmos pair sized up for the nand fall
Nsync_sk_p1 sync_sk_x rst vdd vdd pmos_lvt nfin=1 $ weak keeper, the pass gate overrides it
Nsync_sk_p2 sync_s ck_p sync_sk_x vdd pmos_lvt nfin=1 $ keeper enabled while clk is low
Nsync_sk_n1 sync_s ck_n sync_sk_y vss nmos_lvt nfin=1 $ keeper enabled while clk is low
Nsync_sk_n2 sync_sk_y rst vss vss nmos_lvt nfin=1 $ weak keeper, the pass gate overrides it
Nrstb_p rstb rst vdd vdd pmos_lvt nfin=1 $ drives two gates
Nrstb_n rstb rst vss vss nmos_lvt nfin=1 $ drives two gates

* toggle input, high while held so that the slave loads zero
Nd_p1 d sn vdd vdd pmos_lvt nfin=2 $ parallel pmos of the nand, sized for the toggle loop
Nd_p2 d rstb vdd vdd pmos_lvt nfin=1 $ holds d high during reset
Nd_n1 d sn d_y vss nmos_lvt nfin=3 $ series nmos pair sized up for the loop fall
Nd_n2 d_y rstb vss vss nmos_lvt nfin=3 $ series nmos pair sized up for the loop fall

* master latch, open while clk is low
Nm_tg_n m ck_n d vss nmos_lvt nfin=2 $ pass gate sized for the toggle loop at 6.0 GHz, ss
Nm_tg_p m ck_p d vdd pmos_lvt nfin=2 $ pass gate sized for the toggle loop at 6.0 GHz, ss
Nmn_p mn m vdd vdd pmos_lvt nfin=3 $ drives the wider slave pass gate and keeper
Nmn_n mn m vss vss nmos_lvt nfin=3 $ drives the wider slave pass gate and keeper
Nmk_p1 mk_x mn vdd vdd pmos_lvt nfin=1 $ weak keeper, the pass gate overrides it
Nmk_p2 m ck_n mk_x vdd pmos_lvt nfin=1 $ keeper enabled while clk is high
Nmk_n1 m ck_p mk_y vss nmos_lvt nfin=1 $ keeper enabled while clk is high
Nmk_n2 mk_y mn vss vss nmos_lvt nfin=1 $ weak keeper, the pass gate overrides it

* slave latch, open while clk is high, cleared by rst
Ns_tg_n s ck_p mn vss nmos_slvt nfin=3 $ slvt pass gate, sets the clock-to-q delay that the first demultiplexer stage sees
Ns_tg_p s ck_n mn vdd pmos_slvt nfin=3 $ slvt pass gate, sets the clock-to-q delay that the first demultiplexer stage sees
Nsn_p1 sn s vdd vdd pmos_slvt nfin=3 $ slvt, parallel pmos of the nand, drives the outputs and the loop
Nsn_p2 sn rstb vdd vdd pmos_lvt nfin=1 $ rst forces sn high, q low
Nsn_n1 sn s sn_y vss nmos_slvt nfin=6 $ slvt, series nmos pair sized up for the nand fall
Nsn_n2 sn_y rstb vss vss nmos_slvt nfin=6 $ slvt, series nmos pair sized up for the nand fall
Nsk_p1 sk_x sn vdd vdd pmos_lvt nfin=1 $ weak keeper, the pass gate overrides it
Nsk_p2 s ck_p sk_x vdd pmos_lvt nfin=1 $ keeper enabled while clk is low
Nsk_n1 s ck_n sk_y vss nmos_lvt nfin=1 $ keeper enabled while clk is low
Nsk_n2 sk_y sn vss vss nmos_lvt nfin=1 $ weak keeper, the pass gate overrides it

* outputs
Nq_p q sn vdd vdd pmos_slvt nfin=8 $ slvt, drives the next divider, two demultiplexers and 30 um of route
Nq_n q sn vss vss nmos_slvt nfin=8 $ matched to Nq_p
Nx_p x sn vdd vdd pmos_lvt nfin=1 $ feeds the qb driver only
Nx_n x sn vss vss nmos_lvt nfin=1 $ feeds the qb driver only
Nqb_p qb x vdd vdd pmos_lvt nfin=2 $ complement output, lightly loaded in the lane
Nqb_n qb x vss vss nmos_lvt nfin=2 $ matched to Nqb_p

* wire
Cwire_ck_n ck_n vss {0.15f*wire*cscale} $ local net
Cwire_ck_p ck_p vss {0.15f*wire*cscale} $ local net
Cwire_resetb resetb vss {0.15f*wire*cscale} $ local net
Cwire_sync_m sync_m vss {0.15f*wire*cscale} $ local net
Cwire_sync_x sync_x vss {0.15f*wire*cscale} $ local net
Cwire_sync_mn sync_mn vss {0.15f*wire*cscale} $ local net
Cwire_sync_mk_x sync_mk_x vss {0.15f*wire*cscale} $ local net
Cwire_sync_mk_y sync_mk_y vss {0.15f*wire*cscale} $ local net
Cwire_sync_s sync_s vss {0.15f*wire*cscale} $ local net
Cwire_sync_y sync_y vss {0.15f*wire*cscale} $ local net
Cwire_sync_sk_x sync_sk_x vss {0.15f*wire*cscale} $ local net
Cwire_sync_sk_y sync_sk_y vss {0.15f*wire*cscale} $ local net
Cwire_rst rst vss {0.15f*wire*cscale} $ local net
Cwire_rstb rstb vss {0.15f*wire*cscale} $ local net
Cwire_d d vss {0.15f*wire*cscale} $ local net
Cwire_d_y d_y vss {0.15f*wire*cscale} $ local net
Cwire_m m vss {0.15f*wire*cscale} $ local net
Cwire_mn mn vss {0.15f*wire*cscale} $ local net
Cwire_mk_x mk_x vss {0.15f*wire*cscale} $ local net
Cwire_mk_y mk_y vss {0.15f*wire*cscale} $ local net
Cwire_s s vss {0.15f*wire*cscale} $ local net
Cwire_sn sn vss {0.15f*wire*cscale} $ local net
Cwire_sn_y sn_y vss {0.15f*wire*cscale} $ local net
Cwire_sk_x sk_x vss {0.15f*wire*cscale} $ local net
Cwire_sk_y sk_y vss {0.15f*wire*cscale} $ local net
Cwire_x x vss {0.15f*wire*cscale} $ local net
.ends
