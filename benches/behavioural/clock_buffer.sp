.subckt clock_buffer inp inn bias outp outn vdd vss
cinp inp vss 2f
cinn inn vss 2f
rbias bias vss 15k

bstate vss state i=1f/3p*(tanh(v(inp,inn)/0.05)-v(state))
cstate state vss 1f

bloadp outp vss i=150u*(1-v(state))
bloadn outn vss i=150u*(1+v(state))
rloadp vdd outp 1k
rloadn vdd outn 1k
coutp outp vss 3f
coutn outn vss 3f
.ends
