.subckt loop_filter outp outn hold0 hold1 bias vctrl vdd vss
rbias bias vss 15k

* current into outp and out of outn raises vctrl
rzerop outp zerop {2.6k*rscale}
czerop zerop common {90p*cscale}
cripplep outp common {3p*cscale}
rzeron outn zeron {2.6k*rscale}
czeron zeron common {90p*cscale}
cripplen outn common {3p*cscale}
rcommonp common outp 1g
rcommonn common outn 1g
cwirezerop zerop vss {0.15f*wire*cscale}
cwirezeron zeron vss {0.15f*wire*cscale}
cwirecommon common vss {0.15f*wire*cscale}

* hold code 1, 2, 3 sets vctrl to 0.25, 0.35, 0.45 V and forces the filter to match
* the force engages above 0.8 vdd on a hold bit, so that it lets go before the target moves on release
bhold0 held0 vss v=0.5*(1+tanh((v(hold0,vss)-v(vdd,vss)/2)/0.03))
bhold1 held1 vss v=0.5*(1+tanh((v(hold1,vss)-v(vdd,vss)/2)/0.03))
rheld0 held0 vss 1meg
rheld1 held1 vss 1meg
bheld held vss v=0.5*(1+tanh((max(v(hold0,vss),v(hold1,vss))-0.8*v(vdd,vss))/0.02))
btarget target vss v=0.15+0.1*(v(held0)+2*v(held1))
rheld held vss 1meg
rtarget target vss 1meg
bforceout vss outp i=100m*v(held)*((v(target)-0.35)/2-v(outp,outn)/2)
bforceoutn outn vss i=100m*v(held)*((v(target)-0.35)/2-v(outp,outn)/2)
bforcezero vss zerop i=100m*v(held)*((v(target)-0.35)/2-v(zerop,zeron)/2)
bforcezeron zeron vss i=100m*v(held)*((v(target)-0.35)/2-v(zerop,zeron)/2)

bvctrl vctrl vss v=v(held)*v(target)+(1-v(held))*(0.35+v(outp,outn))
.ends
