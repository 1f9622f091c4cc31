.subckt demux_1to4 d ck2 ck1 q0 q1 q2 q3 vdd vss

* 2 GHz split, even and odd bits presented at the falling edge of ck2
xfirst d ck2 even odd vdd vss demux_1to2

* 1 GHz split, outputs presented at the falling edge of ck1
xeven even ck1 q0 q2 vdd vss demux_1to2
xodd odd ck1 q1 q3 vdd vss demux_1to2

* route capacitance, 0.2 fF/um of floorplan distance
ceven even vss {0.2f*10*wire*cscale} $ first stage to the even second stage, 10 um
codd odd vss {0.2f*10*wire*cscale} $ first stage to the odd second stage, 10 um
.ends
