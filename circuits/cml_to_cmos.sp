.subckt cml_to_cmos inp inn bias out vdd vss

* bias mirror
Nbias bias bias vss vss nmos_lvt nfin=6 $ 3.3 uA a fin, vgs near 0.31 V
Ntail tail bias vss vss nmos_lvt nfin=36 $ ratio 6, about 0.1 mA with the tail near 0.15 V

* input pair with mirror load
Ninput_p mirror inp tail vss nmos_slvt nfin=8 $ 7.5 uA a fin at balance, gm/ID near 10
Ninput_n amp inn tail vss nmos_slvt nfin=8 $ matched to Ninput_p
Nmirror_diode mirror mirror vdd vdd pmos_lvt nfin=8 $ vsg near 0.4 V at 7.5 uA a fin
Nmirror_out amp mirror vdd vdd pmos_lvt nfin=8 $ matched to Nmirror_diode

* cmos drivers
Nfirst_p first amp vdd vdd pmos_lvt nfin=2 $ light load on the amplifier node
Nfirst_n first amp vss vss nmos_lvt nfin=2 $ equal fins for a mid-rail trip
Nsecond_p out first vdd vdd pmos_lvt nfin=4 $ fanout of two from the first inverter into the 1 fF flop input
Nsecond_n out first vss vss nmos_lvt nfin=4 $ equal fins for equal edges

* wire
Cwire_tail tail vss {0.15f*wire*cscale} $ local net
Cwire_mirror mirror vss {0.15f*wire*cscale} $ local net
Cwire_amp amp vss {0.15f*wire*cscale} $ local net
Cwire_first first vss {0.15f*wire*cscale} $ local net
.ends
