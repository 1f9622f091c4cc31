.subckt ctle inp inn code0 code1 code2 bias outp outn vdd vss
Rload_p vdd outn {175*rscale} $ 1 mA gives 0.175 V, output common mode 0.53 V at tt
Rload_n vdd outp {175*rscale} $ 1 mA gives 0.175 V, output common mode 0.53 V at tt

* input pair
Ninput_p outn inp source_p vss nmos_slvt nfin=300 $ 3.3 uA a fin at vgs 0.25 V, gm/ID 17, low vgs leaves the tail 0.2 V at 0.45 V input (gmid_tt slvt)
Ninput_n outp inn source_n vss nmos_slvt nfin=300 $ 3.3 uA a fin at vgs 0.25 V, gm/ID 17, low vgs leaves the tail 0.2 V at 0.45 V input (gmid_tt slvt)

* split tails
Nbias bias bias vss vss nmos_lvt nfin=8 $ 2.5 uA a fin, vgs 0.3 V at 20 uA (gmid_tt lvt)
Ntail_p source_p bias vss vss nmos_lvt nfin=400 $ 50 x the diode for 1 mA a side, vdsat near 0.1 V
Ntail_n source_n bias vss vss nmos_lvt nfin=400 $ 50 x the diode for 1 mA a side, vdsat near 0.1 V

* degeneration
Cdegen source_p source_n {400f*cscale} $ with gm 17 mS the pole sits near 4.2 GHz and the zero moves from 3.6 to 0.8 GHz over the codes
Rdegen source_p source_n {481*rscale} $ alone at code 7, 481 ohm gives the top peaking
Rbranch0_p source_p middle0_p {440*rscale} $ 1 mS branch with its 120 ohm switch, closed while code0 is low
Rbranch0_n middle0_n source_n {440*rscale} $ 1 mS branch with its 120 ohm switch, closed while code0 is low
Rbranch1_p source_p middle1_p {220*rscale} $ 2 mS branch with its 60 ohm switch
Rbranch1_n middle1_n source_n {220*rscale} $ 2 mS branch with its 60 ohm switch
Rbranch2_p source_p middle2_p {110*rscale} $ 4 mS branch with its 30 ohm switch, all three branches give 110 ohm at code 0
Rbranch2_n middle2_n source_n {110*rscale} $ 4 mS branch with its 30 ohm switch, all three branches give 110 ohm at code 0
Nswitch0 middle0_p short0 middle0_n vss nmos_slvt nfin=50 $ 6 kohm a fin at vgs 0.45 V, 120 ohm, at the branch centre where the signal is a virtual ground
Nswitch1 middle1_p short1 middle1_n vss nmos_slvt nfin=100 $ 6 kohm a fin at vgs 0.45 V, 60 ohm
Nswitch2 middle2_p short2 middle2_n vss nmos_slvt nfin=200 $ 6 kohm a fin at vgs 0.45 V, 30 ohm

* code inverters
Ninvert0_p short0 code0 vdd vdd pmos_lvt nfin=2 $ static gate drive, minimum size
Ninvert0_n short0 code0 vss vss nmos_lvt nfin=2 $ static gate drive, minimum size
Ninvert1_p short1 code1 vdd vdd pmos_lvt nfin=2 $ static gate drive, minimum size
Ninvert1_n short1 code1 vss vss nmos_lvt nfin=2 $ static gate drive, minimum size
Ninvert2_p short2 code2 vdd vdd pmos_lvt nfin=2 $ static gate drive, minimum size
Ninvert2_n short2 code2 vss vss nmos_lvt nfin=2 $ static gate drive, minimum size

* wire
Cwire_source_p source_p vss {0.15f*wire*cscale} $ local wire load
Cwire_source_n source_n vss {0.15f*wire*cscale} $ local wire load
Cwire_middle0_p middle0_p vss {0.15f*wire*cscale} $ local wire load
Cwire_middle0_n middle0_n vss {0.15f*wire*cscale} $ local wire load
Cwire_middle1_p middle1_p vss {0.15f*wire*cscale} $ local wire load
Cwire_middle1_n middle1_n vss {0.15f*wire*cscale} $ local wire load
Cwire_middle2_p middle2_p vss {0.15f*wire*cscale} $ local wire load
Cwire_middle2_n middle2_n vss {0.15f*wire*cscale} $ local wire load
Cwire_short0 short0 vss {0.15f*wire*cscale} $ local wire load
Cwire_short1 short1 vss {0.15f*wire*cscale} $ local wire load
Cwire_short2 short2 vss {0.15f*wire*cscale} $ local wire load
.ends
