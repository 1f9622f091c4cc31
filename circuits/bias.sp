.subckt bias iref out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16 out17 out18 vdd vss

* reference
Nreference_upper iref iref reference_middle vss nmos_lvt nfin=8 $ 2.5 uA a fin at 20 uA (gmid_tt lvt), stacked to halve the drain voltage error
Nreference_lower reference_middle iref vss vss nmos_lvt nfin=8 $ lower half of the reference stack
Nmirror_upper pgate iref mirror_middle vss nmos_lvt nfin=8 $ 1:1 with the reference stack
Nmirror_lower mirror_middle iref vss vss nmos_lvt nfin=8 $ 1:1 with the reference stack
Ndiode_upper diode_middle pgate vdd vdd pmos_lvt nfin=10 $ 2 uA a fin at 20 uA (gmid_tt pmos lvt), stacked for output resistance
Ndiode_lower pgate pgate diode_middle vdd pmos_lvt nfin=10 $ lower half of the diode stack
Cwire_reference_middle reference_middle vss {0.15f*wire*cscale} $ local wire load
Cwire_mirror_middle mirror_middle vss {0.15f*wire*cscale} $ local wire load
Cwire_diode_middle diode_middle vss {0.15f*wire*cscale} $ local wire load
Cwire_pgate pgate vss {0.15f*wire*cscale} $ local wire load

* outputs
Nsource0_upper middle0 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource0_lower out0 pgate middle0 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource1_upper middle1 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource1_lower out1 pgate middle1 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource2_upper middle2 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource2_lower out2 pgate middle2 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource3_upper middle3 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource3_lower out3 pgate middle3 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource4_upper middle4 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource4_lower out4 pgate middle4 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource5_upper middle5 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource5_lower out5 pgate middle5 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource6_upper middle6 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource6_lower out6 pgate middle6 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource7_upper middle7 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource7_lower out7 pgate middle7 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource8_upper middle8 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource8_lower out8 pgate middle8 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource9_upper middle9 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource9_lower out9 pgate middle9 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource10_upper middle10 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource10_lower out10 pgate middle10 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource11_upper middle11 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource11_lower out11 pgate middle11 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource12_upper middle12 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource12_lower out12 pgate middle12 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource13_upper middle13 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource13_lower out13 pgate middle13 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource14_upper middle14 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource14_lower out14 pgate middle14 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource15_upper middle15 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource15_lower out15 pgate middle15 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource16_upper middle16 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource16_lower out16 pgate middle16 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource17_upper middle17 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource17_lower out17 pgate middle17 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource18_upper middle18 pgate vdd vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA
Nsource18_lower out18 pgate middle18 vdd pmos_lvt nfin=10 $ 1:1 with the diode stack, 20 uA

* wire
Cwire_middle0 middle0 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle1 middle1 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle2 middle2 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle3 middle3 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle4 middle4 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle5 middle5 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle6 middle6 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle7 middle7 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle8 middle8 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle9 middle9 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle10 middle10 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle11 middle11 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle12 middle12 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle13 middle13 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle14 middle14 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle15 middle15 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle16 middle16 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle17 middle17 vss {0.15f*wire*cscale} $ local wire load
Cwire_middle18 middle18 vss {0.15f*wire*cscale} $ local wire load
.ends
