.subckt demux_1to2 d clk q0 q1 vdd vss

* local clock
Nck_n_p ck_n clk vdd vdd pmos_lvt nfin=1 $ smallest input load on the divider outputs
Nck_n_n ck_n clk vss vss nmos_lvt nfin=1 $ matched to Nck_n_p
Nck_p_p ck_p ck_n vdd vdd pmos_lvt nfin=2 $ drives five pass gates and five keepers, fanout near 4
Nck_p_n ck_p ck_n vss vss nmos_lvt nfin=2 $ matched to Nck_p_p

* rising-edge sample, master
Na1_tg_n a1 ck_n d vss nmos_lvt nfin=1 $ pass gate, open while clk is low
Na1_tg_p a1 ck_p d vdd pmos_lvt nfin=1 $ pass gate, open while clk is low
Na1_inv_p a1n a1 vdd vdd pmos_lvt nfin=1 $ drives the next latch
Na1_inv_n a1n a1 vss vss nmos_lvt nfin=1 $ matched to Na1_inv_p
Na1_k_p1 a1_kx a1n vdd vdd pmos_lvt nfin=1 $ weak keeper, the pass gate overrides it
Na1_k_p2 a1 ck_n a1_kx vdd pmos_lvt nfin=1 $ keeper enabled while clk is high
Na1_k_n1 a1 ck_p a1_ky vss nmos_lvt nfin=1 $ keeper enabled while clk is high
Na1_k_n2 a1_ky a1n vss vss nmos_lvt nfin=1 $ weak keeper, the pass gate overrides it

* rising-edge sample, slave
Na2_tg_n a2 ck_p a1n vss nmos_lvt nfin=1 $ pass gate, open while clk is high
Na2_tg_p a2 ck_n a1n vdd pmos_lvt nfin=1 $ pass gate, open while clk is high
Na2_inv_p a2n a2 vdd vdd pmos_lvt nfin=1 $ drives the next latch
Na2_inv_n a2n a2 vss vss nmos_lvt nfin=1 $ matched to Na2_inv_p
Na2_k_p1 a2_kx a2n vdd vdd pmos_lvt nfin=1 $ weak keeper, the pass gate overrides it
Na2_k_p2 a2 ck_p a2_kx vdd pmos_lvt nfin=1 $ keeper enabled while clk is low
Na2_k_n1 a2 ck_n a2_ky vss nmos_lvt nfin=1 $ keeper enabled while clk is low
Na2_k_n2 a2_ky a2n vss vss nmos_lvt nfin=1 $ weak keeper, the pass gate overrides it

* rising-edge sample, retimed to the falling edge
Na3_tg_n a3 ck_n a2n vss nmos_lvt nfin=1 $ pass gate, open while clk is low
Na3_tg_p a3 ck_p a2n vdd pmos_lvt nfin=1 $ pass gate, open while clk is low
Na3_inv_p a3n a3 vdd vdd pmos_lvt nfin=1 $ drives the next latch
Na3_inv_n a3n a3 vss vss nmos_lvt nfin=1 $ matched to Na3_inv_p
Na3_k_p1 a3_kx a3n vdd vdd pmos_lvt nfin=1 $ weak keeper, the pass gate overrides it
Na3_k_p2 a3 ck_n a3_kx vdd pmos_lvt nfin=1 $ keeper enabled while clk is high
Na3_k_n1 a3 ck_p a3_ky vss nmos_lvt nfin=1 $ keeper enabled while clk is high
Na3_k_n2 a3_ky a3n vss vss nmos_lvt nfin=1 $ weak keeper, the pass gate overrides it

Nq0_p q0 a3n vdd vdd pmos_lvt nfin=2 $ drives the output pin and 20 um of route
Nq0_n q0 a3n vss vss nmos_lvt nfin=2 $ matched to Nq0_p

* falling-edge sample, master
Nb1_tg_n b1 ck_p d vss nmos_lvt nfin=1 $ pass gate, open while clk is high
Nb1_tg_p b1 ck_n d vdd pmos_lvt nfin=1 $ pass gate, open while clk is high
Nb1_inv_p b1n b1 vdd vdd pmos_lvt nfin=1 $ drives the next latch
Nb1_inv_n b1n b1 vss vss nmos_lvt nfin=1 $ matched to Nb1_inv_p
Nb1_k_p1 b1_kx b1n vdd vdd pmos_lvt nfin=1 $ weak keeper, the pass gate overrides it
Nb1_k_p2 b1 ck_p b1_kx vdd pmos_lvt nfin=1 $ keeper enabled while clk is low
Nb1_k_n1 b1 ck_n b1_ky vss nmos_lvt nfin=1 $ keeper enabled while clk is low
Nb1_k_n2 b1_ky b1n vss vss nmos_lvt nfin=1 $ weak keeper, the pass gate overrides it

* falling-edge sample, slave
Nb2_tg_n b2 ck_n b1n vss nmos_lvt nfin=1 $ pass gate, open while clk is low
Nb2_tg_p b2 ck_p b1n vdd pmos_lvt nfin=1 $ pass gate, open while clk is low
Nb2_inv_p q1 b2 vdd vdd pmos_lvt nfin=2 $ drives the output pin and 20 um of route
Nb2_inv_n q1 b2 vss vss nmos_lvt nfin=2 $ matched to Nb2_inv_p
Nb2_k_p1 b2_kx q1 vdd vdd pmos_lvt nfin=1 $ weak keeper, the pass gate overrides it
Nb2_k_p2 b2 ck_n b2_kx vdd pmos_lvt nfin=1 $ keeper enabled while clk is high
Nb2_k_n1 b2 ck_p b2_ky vss nmos_lvt nfin=1 $ keeper enabled while clk is high
Nb2_k_n2 b2_ky q1 vss vss nmos_lvt nfin=1 $ weak keeper, the pass gate overrides it

* wire
Cwire_ck_n ck_n vss {0.15f*wire*cscale} $ local net
Cwire_ck_p ck_p vss {0.15f*wire*cscale} $ local net
Cwire_a1 a1 vss {0.15f*wire*cscale} $ local net
Cwire_a1_kx a1_kx vss {0.15f*wire*cscale} $ local net
Cwire_a1_ky a1_ky vss {0.15f*wire*cscale} $ local net
Cwire_a1n a1n vss {0.15f*wire*cscale} $ local net
Cwire_a2 a2 vss {0.15f*wire*cscale} $ local net
Cwire_a2_kx a2_kx vss {0.15f*wire*cscale} $ local net
Cwire_a2_ky a2_ky vss {0.15f*wire*cscale} $ local net
Cwire_a2n a2n vss {0.15f*wire*cscale} $ local net
Cwire_a3 a3 vss {0.15f*wire*cscale} $ local net
Cwire_a3_kx a3_kx vss {0.15f*wire*cscale} $ local net
Cwire_a3_ky a3_ky vss {0.15f*wire*cscale} $ local net
Cwire_a3n a3n vss {0.15f*wire*cscale} $ local net
Cwire_b1 b1 vss {0.15f*wire*cscale} $ local net
Cwire_b1_kx b1_kx vss {0.15f*wire*cscale} $ local net
Cwire_b1_ky b1_ky vss {0.15f*wire*cscale} $ local net
Cwire_b1n b1n vss {0.15f*wire*cscale} $ local net
Cwire_b2 b2 vss {0.15f*wire*cscale} $ local net
Cwire_b2_kx b2_kx vss {0.15f*wire*cscale} $ local net
Cwire_b2_ky b2_ky vss {0.15f*wire*cscale} $ local net
.ends
