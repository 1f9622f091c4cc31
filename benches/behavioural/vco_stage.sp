.subckt vco_stage inp inn vctrl band0 band1 band2 band3 band4 bias outp outn vdd vss
cinp inp vss 2f
cinn inn vss 2f
cvctrl vctrl vss 1f
rbias bias vss 15k

* slew rate follows the behavioural vco's frequency law, roughly, in a ring of four
bband band vss v=u(v(band0,vss)-v(vdd,vss)/2)+2*u(v(band1,vss)-v(vdd,vss)/2)+4*u(v(band2,vss)-v(vdd,vss)/2)+8*u(v(band3,vss)-v(vdd,vss)/2)+16*u(v(band4,vss)-v(vdd,vss)/2)
rband band vss 1meg
bstate vss state i=1f*v(frequency)*1e9*5.65*(tanh(v(inp,inn)/0.05)-v(state))
bfrequency frequency vss v=max(3.7*pwr(1.012,v(band))+0.5*(v(vctrl,vss)-0.35),0.5)
rfrequency frequency vss 1meg
cstate state vss 1f

bloadp outp vss i=150u*(1-v(state))
bloadn outn vss i=150u*(1+v(state))
rloadp vdd outp 1k
rloadn vdd outn 1k
.ends
