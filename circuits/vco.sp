.subckt vco vctrl band0 band1 band2 band3 band4 bias0 bias1 bias2 bias3 ip in qp qn vdd vss

* ring, one inversion by the crossed return
x1 ph4n ph4p vctrl band0 band1 band2 band3 band4 bias0 ip in vdd vss vco_stage
x2 ip in vctrl band0 band1 band2 band3 band4 bias1 ph2p ph2n vdd vss vco_stage
x3 ph2p ph2n vctrl band0 band1 band2 band3 band4 bias2 qp qn vdd vss vco_stage
x4 qp qn vctrl band0 band1 band2 band3 band4 bias3 ph4p ph4n vdd vss vco_stage

* route capacitance, 0.2 fF/um of floorplan distance
cip ip vss {0.2f*10*wire*cscale} $ stage 1 to stage 2, 10 um
cin in vss {0.2f*10*wire*cscale}
cph2p ph2p vss {0.2f*10*wire*cscale} $ stage 2 to stage 3, 10 um
cph2n ph2n vss {0.2f*10*wire*cscale}
cqp qp vss {0.2f*10*wire*cscale} $ stage 3 to stage 4, 10 um
cqn qn vss {0.2f*10*wire*cscale}
cph4p ph4p vss {0.2f*30*wire*cscale} $ stage 4 back to stage 1 across the ring, 30 um
cph4n ph4n vss {0.2f*30*wire*cscale}
.ends
