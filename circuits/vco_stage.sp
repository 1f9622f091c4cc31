.subckt vco_stage inp inn vctrl band0 band1 band2 band3 band4 bias outp outn vdd vss

* bias mirror
Nbias bias bias vss vss nmos_lvt nfin=2 $ 20 uA at 10 uA a fin
Ntail tail bias vss vss nmos_lvt nfin=48 $ 0.48 mA, ratio 24, so that the varactors are a larger share of the capacitance at 4 GHz
Ntail_track tail vdd vss vss nmos_slvt nfin=8 $ about 0.26 mA, rises with Cox and cold, gate on vdd for a third of the supply push of lvt at ref

* pair
Npair_p outn inp tail vss nmos_slvt nfin=64 $ 12.5 uA a fin when fully steered, tail held near 0.2 V
Npair_n outp inn tail vss nmos_slvt nfin=64 $ matched to Npair_p

* symmetric loads
Nload_pd outp outp vdd vdd pmos_lvt nfin=40 $ diode half of the load, 4 uA a fin at 0.35 V
Nload_pb outp vbp vdd vdd pmos_lvt nfin=40 $ replica-biased half carries the rest
Nload_nd outn outn vdd vdd pmos_lvt nfin=40 $ matched to Nload_pd
Nload_nb outn vbp vdd vdd pmos_lvt nfin=40 $ matched to Nload_pb

* replica at the full tail current
Nreplica_d replica replica vdd vdd pmos_lvt nfin=5 $ one eighth of a load
Nreplica_b replica vbp vdd vdd pmos_lvt nfin=5 $ one eighth of a load
Nreplica_pair replica vdd replica_tail vss nmos_slvt nfin=8 $ one eighth of a pair device, fully on
Nreplica_tail replica_tail bias vss vss nmos_lvt nfin=6 $ one eighth of Ntail
Nreplica_track replica_tail vdd vss vss nmos_slvt nfin=1 $ one eighth of Ntail_track
Rsense_top vdd sense {30k*rscale} $ halves the replica swing into the amplifier's input range
Rsense_bottom sense replica {30k*rscale} $ 6 uA, small against the replica current

* swing reference, 0.74 of vdd at the sense point
Rref_top vdd ref {12k*rscale} $ ratio sets the swing to 0.52 of vdd
Rref_bottom ref vss {34k*rscale} $ ratio sets the swing to 0.52 of vdd

* replica amplifier
Namp_tail amp_tail bias vss vss nmos_lvt nfin=4 $ 40 uA
Namp_p amp_mirror sense amp_tail vss nmos_lvt nfin=4 $ 5 uA a fin near 0.34 V vgs
Namp_n vbp ref amp_tail vss nmos_lvt nfin=4 $ matched to Namp_p
Namp_load amp_mirror amp_mirror vdd vdd pmos_lvt nfin=2 $ 10 uA a fin
Namp_out vbp amp_mirror vdd vdd pmos_lvt nfin=2 $ matched to Namp_load
Nvbp_cap vdd vbp vdd vdd pmos_lvt nfin=64 $ about 3 fF, dominant pole of the replica loop

* control varactors
Ntune_p vctrl outp vctrl vss nmos_slvt nfin=576 $ channel forms across the vctrl window, wide enough for the supply and temperature drift
Ntune_n vctrl outn vctrl vss nmos_slvt nfin=576 $ matched to Ntune_p

* fixed capacitance
Nfix_p vss outp vss vss nmos_slvt nfin=200 $ inverted gate, puts the top band at ss with doubled wire loads above 4.4 GHz
Nfix_n vss outn vss vss nmos_slvt nfin=200 $ matched to Nfix_p

* band varactors, off when the bit is high
Nband0_p band0 outp band0 vss nmos_slvt nfin=20 $ one step of band capacitance
Nband0_n band0 outn band0 vss nmos_slvt nfin=20 $ one step of band capacitance
Nband1_p band1 outp band1 vss nmos_slvt nfin=40 $ binary weight 2
Nband1_n band1 outn band1 vss nmos_slvt nfin=40 $ binary weight 2
Nband2_p band2 outp band2 vss nmos_slvt nfin=80 $ binary weight 4
Nband2_n band2 outn band2 vss nmos_slvt nfin=80 $ binary weight 4
Nband3_p band3 outp band3 vss nmos_slvt nfin=160 $ binary weight 8
Nband3_n band3 outn band3 vss nmos_slvt nfin=160 $ binary weight 8
Nband4_p band4 outp band4 vss nmos_slvt nfin=320 $ binary weight 16
Nband4_n band4 outn band4 vss nmos_slvt nfin=320 $ binary weight 16

* wire
Cwire_tail tail vss {0.15f*wire*cscale} $ local net
Cwire_vbp vbp vss {0.15f*wire*cscale} $ local net
Cwire_replica replica vss {0.15f*wire*cscale} $ local net
Cwire_replica_tail replica_tail vss {0.15f*wire*cscale} $ local net
Cwire_sense sense vss {0.15f*wire*cscale} $ local net
Cwire_ref ref vss {0.15f*wire*cscale} $ local net
Cwire_amp_tail amp_tail vss {0.15f*wire*cscale} $ local net
Cwire_amp_mirror amp_mirror vss {0.15f*wire*cscale} $ local net
.ends
