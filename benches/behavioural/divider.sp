.subckt divider clk reset q qb vdd vss
cclk clk vss 1f
creset reset vss 1f

* masters are open while clk is low and slaves while it is high, with no overlap
bmasteropen mopen vss v=0.5*(1-tanh((v(clk,vss)-0.4*v(vdd,vss))/0.02))
bslaveopen sopen vss v=0.5*(1+tanh((v(clk,vss)-0.6*v(vdd,vss))/0.02))
bresetin resetin vss v=0.5*(1+tanh((v(reset,vss)-0.5*v(vdd,vss))/0.03))

* release flop, set at once by reset and cleared by the first rising clk edge after it falls
bmrelease vss mrelease i=1f/3p*(v(mopen)*(v(resetin)-v(mrelease))+v(resetin)*(1-v(mrelease)))+1f/10p*(1-v(mopen))*(0.5+0.5*tanh(6*(v(mrelease)-0.5))-v(mrelease))
cmrelease mrelease vss 1f
bsrelease vss release i=1f/3p*(v(sopen)*(v(mrelease)-v(release))+v(resetin)*(1-v(release)))+1f/10p*(1-v(sopen))*(0.5+0.5*tanh(6*(v(release)-0.5))-v(release))
csrelease release vss 1f

* toggle flop, cleared while the release flop is set
bmtoggle vss mtoggle i=1f/3p*(v(mopen)*((1-v(state))*(1-v(release))-v(mtoggle))-v(release)*v(mtoggle))+1f/10p*(1-v(mopen))*(0.5+0.5*tanh(6*(v(mtoggle)-0.5))-v(mtoggle))
cmtoggle mtoggle vss 1f
bstoggle vss state i=1f/20p*(v(sopen)*(v(mtoggle)-v(state))-v(release)*v(state))+1f/10p*(1-v(sopen))*(0.5+0.5*tanh(6*(v(state)-0.5))-v(state))
cstate state vss 1f

bdriveq driveq vss v=v(vss)+v(vdd,vss)*0.5*(1+tanh(8*(v(state)-0.5)))
bdriveqb driveqb vss v=v(vss)+v(vdd,vss)*0.5*(1-tanh(8*(v(state)-0.5)))
rdriveq driveq q 100
rdriveqb driveqb qb 100
cq q vss 40f
cqb qb vss 40f
.ends
