.subckt demux_1to2 d clk q0 q1 vdd vss
cd d vss 1f
cclk clk vss 1f

blow low vss v=0.5*(1-tanh((v(clk,vss)-0.4*v(vdd,vss))/0.02))
bhigh high vss v=0.5*(1+tanh((v(clk,vss)-0.6*v(vdd,vss))/0.02))
bdata data vss v=0.5*(1+tanh((v(d,vss)-0.5*v(vdd,vss))/0.03))

* even bit, taken on the rising edge
bevenmaster vss evenmaster i=1f/3p*v(low)*(v(data)-v(evenmaster))+1f/10p*(1-v(low))*(0.5+0.5*tanh(6*(v(evenmaster)-0.5))-v(evenmaster))
cevenmaster evenmaster vss 1f
beven vss even i=1f/3p*v(high)*(v(evenmaster)-v(even))+1f/10p*(1-v(high))*(0.5+0.5*tanh(6*(v(even)-0.5))-v(even))
ceven even vss 1f

* odd bit, taken on the falling edge
boddmaster vss oddmaster i=1f/3p*v(high)*(v(data)-v(oddmaster))+1f/10p*(1-v(high))*(0.5+0.5*tanh(6*(v(oddmaster)-0.5))-v(oddmaster))
coddmaster oddmaster vss 1f
bodd vss odd i=1f/3p*v(low)*(v(oddmaster)-v(odd))+1f/10p*(1-v(low))*(0.5+0.5*tanh(6*(v(odd)-0.5))-v(odd))
codd odd vss 1f

* both presented on the next rising edge
bfirstmaster vss firstmaster i=1f/3p*v(low)*(v(even)-v(firstmaster))+1f/10p*(1-v(low))*(0.5+0.5*tanh(6*(v(firstmaster)-0.5))-v(firstmaster))
cfirstmaster firstmaster vss 1f
bfirst vss first i=1f/20p*v(high)*(v(firstmaster)-v(first))+1f/10p*(1-v(high))*(0.5+0.5*tanh(6*(v(first)-0.5))-v(first))
cfirst first vss 1f
bsecondmaster vss secondmaster i=1f/3p*v(low)*(v(odd)-v(secondmaster))+1f/10p*(1-v(low))*(0.5+0.5*tanh(6*(v(secondmaster)-0.5))-v(secondmaster))
csecondmaster secondmaster vss 1f
bsecond vss second i=1f/20p*v(high)*(v(secondmaster)-v(second))+1f/10p*(1-v(high))*(0.5+0.5*tanh(6*(v(second)-0.5))-v(second))
csecond second vss 1f

bdrive0 drive0 vss v=v(vss)+v(vdd,vss)*0.5*(1+tanh(8*(v(first)-0.5)))
bdrive1 drive1 vss v=v(vss)+v(vdd,vss)*0.5*(1+tanh(8*(v(second)-0.5)))
rdrive0 drive0 q0 100
rdrive1 drive1 q1 100
cq0 q0 vss 40f
cq1 q1 vss 40f
.ends
