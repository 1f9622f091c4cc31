.subckt la_stage inp inn bias outp outn vdd vss
Rload_p vdd outn {250*rscale} $ 1.5 mA times 250 ohm is 0.375 V swing, 0.3 V left at ff with rscale 0.8
Rload_n vdd outp {250*rscale} $ 1.5 mA times 250 ohm is 0.375 V swing, 0.3 V left at ff with rscale 0.8

* input pair
Ninput_p outn inp tail vss nmos_slvt nfin=130 $ 5.8 uA a fin at balance, gm/ID near 12 gives gm 9.6 mS, gain 2.2 with 250 ohm, 2.0 at ss (gmid_tt slvt vds 0.3)
Ninput_n outp inn tail vss nmos_slvt nfin=130 $ 5.8 uA a fin at balance, gm/ID near 12 gives gm 9.6 mS, gain 2.2 with 250 ohm, 2.0 at ss (gmid_tt slvt vds 0.3)

* tail
Nbias bias bias vss vss nmos_lvt nfin=8 $ 2.5 uA a fin, vgs 0.3 V at 20 uA (gmid_tt lvt)
Ntail tail bias vss vss nmos_lvt nfin=625 $ 78 x the diode, 1.5 mA at the lower tail vds, vdsat near 0.1 V at the 0.13 V left at ss
Cwire_tail tail vss {0.15f*wire*cscale} $ local wire load
.ends
