.subckt hogge_latch dp dn ckp ckn bias qp qn vdd vss
cdp dp vss 2f
cdn dn vss 2f
cckp ckp vss 2f
cckn ckn vss 2f
rbias bias vss 15k

* tracks while ckp is above ckn, regenerates towards full swing while held
btrack track vss v=0.5*(1+tanh(v(ckp,ckn)/0.03))
bstate vss state i=1f/6p*v(track)*(tanh(v(dp,dn)/0.05)-v(state))+1f/10p*(1-v(track))*(tanh(3*v(state))-v(state))
cstate state vss 1f

bloadp qp vss i=150u*(1-v(state))
bloadn qn vss i=150u*(1+v(state))
rloadp vdd qp 1k
rloadn vdd qn 1k
cqp qp vss 6f
cqn qn vss 6f
.ends
