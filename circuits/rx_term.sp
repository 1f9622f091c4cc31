.subckt rx_term rxp rxn outp outn vdd vss
Rterm_p rxp tap {50*rscale} $ half of the 100 ohm line match
Rterm_n rxn tap {50*rscale} $ half of the 100 ohm line match
Ctap tap vss {1p*cscale} $ holds the undriven tap, 25 ohm and 1 pF put its pole at 6.4 GHz
Cpad_p rxp vss {150f*cscale} $ pad and esd capacitance a side
Cpad_n rxn vss {150f*cscale} $ pad and esd capacitance a side
Rroute_p rxp outp {2*rscale} $ short pad to ctle gate route
Rroute_n rxn outn {2*rscale} $ short pad to ctle gate route
Cwire_tap tap vss {0.15f*wire*cscale} $ local wire load
.ends
