.subckt clock_to_cmos inp inn bias out vdd vss
cinp inp vss 2f
cinn inn vss 2f
rbias bias vss 15k

bstate vss state i=1f/18p*(tanh(v(inp,inn)/0.03)-v(state))
cstate state vss 1f

* rail-to-rail driver with about 10 ps edges into a few fF
bdrive drive vss v=v(vss)+v(vdd,vss)*0.5*(1+tanh(8*v(state)))
rdrive drive out 100
cout out vss 40f
.ends
