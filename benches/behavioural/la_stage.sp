.subckt la_stage inp inn bias outp outn vdd vss
cinp inp vss 2f
cinn inn vss 2f
rbias bias vss 15k

* 0.3 V tail swing, small-signal gain 2
bloadp outp vss i=150u*(1-tanh(6.667*v(inp,inn)))
bloadn outn vss i=150u*(1+tanh(6.667*v(inp,inn)))
rloadp vdd outp 1k
rloadn vdd outn 1k

* pole at 10 GHz with 2 fF of load
coutp outp vss 13.9f
coutn outn vss 13.9f
.ends
