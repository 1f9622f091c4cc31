.subckt rx_term rxp rxn outp outn vdd vss
rp rxp tap {50*rscale}
rn rxn tap {50*rscale}
ctap tap vss {2p*cscale}
ctapwire tap vss {0.15f*wire*cscale}

cpadp rxp vss {150f*cscale}
cpadn rxn vss {150f*cscale}

rthroughp rxp outp 1
rthroughn rxn outn 1
.ends
