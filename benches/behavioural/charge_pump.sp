.subckt charge_pump errp errn refp refn fup fdn enable icp0 icp1 icp2 clk bias outp outn vdd vss
cerrp errp vss 2f
cerrn errn vss 2f
crefp refp vss 2f
crefn refn vss 2f
cclk clk vss 1f
rbias bias vss 15k

* unit current in uA, 10 at icp = 4
bunit unit vss v=2.5*(u(v(icp0,vss)-v(vdd,vss)/2)+2*u(v(icp1,vss)-v(vdd,vss)/2)+4*u(v(icp2,vss)-v(vdd,vss)/2))
runit unit vss 1meg
benable detector vss v=0.5*(1+tanh((v(enable,vss)-v(vdd,vss)/2)/0.03))
rdetector detector vss 1meg

* differential current in uA: error +2I, reference -I, fup +I, fdn -I
bsteer steer vss v=v(unit)*(v(detector)*(1+tanh(v(errp,errn)/0.03)-0.5*(1+tanh(v(refp,refn)/0.03)))+(1-v(detector))*0.5*(tanh((v(fup,vss)-v(vdd,vss)/2)/0.03)-tanh((v(fdn,vss)-v(vdd,vss)/2)/0.03)))
rsteer steer vss 1meg

* half of the differential current into each side, so that error pulses raise v(outp)-v(outn)
bpumpp vss outp i=1u*v(steer)/2+1u/0.1*(0.35-(v(outp)+v(outn))/2)+1n*(0.35-v(outp))
bpumpn vss outn i=-1u*v(steer)/2+1u/0.1*(0.35-(v(outp)+v(outn))/2)+1n*(0.35-v(outn))
.ends
