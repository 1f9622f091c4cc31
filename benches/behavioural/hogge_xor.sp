.subckt hogge_xor ap an bp bn bias yp yn vdd vss
cap ap vss 2f
can an vss 2f
cbp bp vss 2f
cbn bn vss 2f
rbias bias vss 15k

* yp is high while the two inputs differ
bstate vss state i=1f/4p*(-tanh(v(ap,an)/0.05)*tanh(v(bp,bn)/0.05)-v(state))
cstate state vss 1f

bloadp yp vss i=150u*(1-v(state))
bloadn yn vss i=150u*(1+v(state))
rloadp vdd yp 1k
rloadn vdd yn 1k
cyp yp vss 4f
cyn yn vss 4f
.ends
