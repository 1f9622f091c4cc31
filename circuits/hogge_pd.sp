.subckt hogge_pd dp dn ckp ckn bias0 bias1 bias2 bias3 bias4 bias5 errp errn refp refn d3p d3n d4p d4n vdd vss

* samplers, L1 open while ckp is high, L2 while ckn is high
Xlatch1 dp dn ckp ckn bias0 q1p q1n vdd vss hogge_latch
Xlatch2 dp dn ckn ckp bias1 q2p q2n vdd vss hogge_latch

* retimers, L3 holds the falling-edge sample and L4 the rising-edge sample
Xlatch3 q1p q1n ckn ckp bias2 d3p d3n vdd vss hogge_latch
Xlatch4 q2p q2n ckp ckn bias3 d4p d4n vdd vss hogge_latch

* error and reference
Xerror q1p q1n q2p q2n bias4 errp errn vdd vss hogge_xor
Xreference d3p d3n d4p d4n bias5 refp refn vdd vss hogge_xor

* route
Croute_dp dp vss {0.2f*10*wire*cscale} $ 10 um input fork to L1 and L2
Croute_dn dn vss {0.2f*10*wire*cscale} $ 10 um input fork to L1 and L2
Croute_ckp ckp vss {0.2f*20*wire*cscale} $ 20 um clock spine over the four latches
Croute_ckn ckn vss {0.2f*20*wire*cscale} $ 20 um clock spine over the four latches
Croute_q1p q1p vss {0.2f*12*wire*cscale} $ 12 um from L1 to L3 and the error XOR
Croute_q1n q1n vss {0.2f*12*wire*cscale} $ 12 um from L1 to L3 and the error XOR
Croute_q2p q2p vss {0.2f*12*wire*cscale} $ 12 um from L2 to L4 and the error XOR
Croute_q2n q2n vss {0.2f*12*wire*cscale} $ 12 um from L2 to L4 and the error XOR
Croute_d3p d3p vss {0.2f*8*wire*cscale} $ 8 um from L3 to the reference XOR
Croute_d3n d3n vss {0.2f*8*wire*cscale} $ 8 um from L3 to the reference XOR
Croute_d4p d4p vss {0.2f*8*wire*cscale} $ 8 um from L4 to the reference XOR
Croute_d4n d4n vss {0.2f*8*wire*cscale} $ 8 um from L4 to the reference XOR
Croute_errp errp vss {0.2f*10*wire*cscale} $ 10 um from the error XOR to the pump
Croute_errn errn vss {0.2f*10*wire*cscale} $ 10 um from the error XOR to the pump
Croute_refp refp vss {0.2f*10*wire*cscale} $ 10 um from the reference XOR to the pump
Croute_refn refn vss {0.2f*10*wire*cscale} $ 10 um from the reference XOR to the pump
.ends
