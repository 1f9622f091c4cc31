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

* constant-swing reference, 3/7 of vdd from a ladder of the loads' kind
Rladder_top vdd swing_reference {80k*rscale} $ 140 kohm ladder, 5 uA at 0.7 V
Rladder_bottom swing_reference vss {60k*rscale} $ 3 of 7, 0.3 V at tt, near the pins' level so the master matches the outputs
Cswing_reference swing_reference vss {0.5p*cscale} $ holds the reference against the amplifier gate kicks

* constant-swing master, swing_reference across a resistor of the loads' kind
Namp_tail amp_tail pgate vdd vdd pmos_lvt nfin=5 $ about 10 uA, one device because the stack would starve at 0.665 V
Namp_sense amp_mirror sense amp_tail vdd pmos_lvt nfin=4 $ 1.25 uA a fin, pmos input for a 0.3 V common mode
Namp_reference swing_gate swing_reference amp_tail vdd pmos_lvt nfin=4 $ matched to Namp_sense
Namp_mirror amp_mirror amp_mirror vss vss nmos_lvt nfin=2 $ 2.5 uA a fin, mirror load
Namp_load swing_gate amp_mirror vss vss nmos_lvt nfin=2 $ matched to Namp_mirror
Cswing_gate swing_gate vdd {0.5p*cscale} $ dominant pole of the regulation loop
Nmaster_upper master_middle swing_gate vdd vdd pmos_lvt nfin=10 $ the outputs' stack, so they copy its current
Nmaster_lower sense swing_gate master_middle vdd pmos_lvt nfin=10 $ lower half of the master stack
Rreplica sense vss {15k*rscale} $ 0.3 V / 15 kohm = 20 uA at tt, same kind as the loads so I*R holds
Cwire_master_middle master_middle vss {0.15f*wire*cscale} $ local wire load
Cwire_sense sense vss {0.15f*wire*cscale} $ local wire load

* outputs, constant swing for the resistor-loaded stages (ctle, la, latches, xors, clock buffer)
* the ring, pump, filter and the converters keep the fixed reference. The ring's bands must not move with rscale,
* the pump makes its own V/R current, and the converters' loads are pmos mirrors, whose speed follows the
* transistors and not the resistors.
Nsource0_upper middle0 swing_gate vdd vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource0_lower out0 swing_gate middle0 vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource1_upper middle1 swing_gate vdd vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource1_lower out1 swing_gate middle1 vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource2_upper middle2 swing_gate vdd vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource2_lower out2 swing_gate middle2 vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource3_upper middle3 swing_gate vdd vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource3_lower out3 swing_gate middle3 vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource4_upper middle4 swing_gate vdd vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource4_lower out4 swing_gate middle4 vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource5_upper middle5 swing_gate vdd vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource5_lower out5 swing_gate middle5 vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource6_upper middle6 swing_gate vdd vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource6_lower out6 swing_gate middle6 vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource7_upper middle7 swing_gate vdd vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource7_lower out7 swing_gate middle7 vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource8_upper middle8 swing_gate vdd vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource8_lower out8 swing_gate middle8 vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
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
Nsource15_upper middle15 swing_gate vdd vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
Nsource15_lower out15 swing_gate middle15 vdd pmos_lvt nfin=10 $ 1:1 with the master stack, 20 uA at tt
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
