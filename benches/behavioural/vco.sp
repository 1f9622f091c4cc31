.subckt vco vctrl band0 band1 band2 band3 band4 bias0 bias1 bias2 bias3 ip in qp qn vdd vss
cvctrl vctrl vss 2f
rbias0 bias0 vss 15k
rbias1 bias1 vss 15k
rbias2 bias2 vss 15k
rbias3 bias3 vss 15k

bband band vss v=u(v(band0,vss)-v(vdd,vss)/2)+2*u(v(band1,vss)-v(vdd,vss)/2)+4*u(v(band2,vss)-v(vdd,vss)/2)+8*u(v(band3,vss)-v(vdd,vss)/2)+16*u(v(band4,vss)-v(vdd,vss)/2)
rband band vss 1meg
bfrequency frequency vss v=max(3.7*pwr(1.012,v(band))+0.5*(v(vctrl,vss)-0.35),0.5)
rfrequency frequency vss 1meg

* phase in cycles, 1 mA per GHz into 1 pF, with ip above in from an integer to the next half
* v(x<instance>.phase) takes an .ic, and the current starts after t = 0 so that the operating point keeps it
bphase vss phase i=1m*v(frequency)*(time>0)
cphase phase vss 1p
rphase phase vss 1t

* q lags i by a quarter cycle
bloadip ip vss i=150u*(1-tanh(3*sin(2*pi*v(phase))))
bloadin in vss i=150u*(1+tanh(3*sin(2*pi*v(phase))))
bloadqp qp vss i=150u*(1-tanh(3*sin(2*pi*(v(phase)-0.25))))
bloadqn qn vss i=150u*(1+tanh(3*sin(2*pi*(v(phase)-0.25))))
rloadip vdd ip 1k
rloadin vdd in 1k
rloadqp vdd qp 1k
rloadqn vdd qn 1k
cip ip vss 3f
cin in vss 3f
cqp qp vss 3f
cqn qn vss 3f
.ends
