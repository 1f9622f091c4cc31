* cahringcdr lane
.subckt lane rxp rxn iref code0 code1 code2 band0 band1 band2 band3 band4 icp0 icp1 icp2 hold0 hold1
+ fup fdn enable div_reset din0 din1 din2 din3 din4 din5 din6 din7 clk_word vdd vss

* data path
xterm rxp rxn tp tn vdd vss rx_term
xctle tp tn code0 code1 code2 b0 cp cn vdd vss ctle
xla cp cn b1 b2 lp ln vdd vss la
xpd lp ln ckp ckn b3 b4 b5 b6 b7 b8 errp errn refp refn d3p d3n d4p d4n vdd vss hogge_pd

* loop
xcp errp errn refp refn fup fdn enable icp0 icp1 icp2 clk_word b9 fp fn vdd vss charge_pump
xlf fp fn hold0 hold1 b10 vctrl vdd vss loop_filter
xvco vctrl band0 band1 band2 band3 band4 b11 b12 b13 b14 ip in qp qn vdd vss vco
xckb ip in b15 ckp ckn vdd vss clock_buffer

* word clock
xqc qp qn b16 qclk vdd vss clock_to_cmos
xdiv1 qclk div_reset c2 c2b vdd vss divider
xdiv2 c2 div_reset c1 c1b vdd vss divider
xdiv3 c1 div_reset clk_word cwb vdd vss divider
xrt3 qclk c2 c2_l3 vdd vss clock_retimer
xdl4 c2 c2_l4 vdd vss clock_delay

* demultiplexers
xc3 d3p d3n b17 d3 vdd vss cml_to_cmos
xc4 d4p d4n b18 d4 vdd vss cml_to_cmos
xdm3 d3 c2_l3 c1 din0 din2 din4 din6 vdd vss demux_1to4
xdm4 d4 c2_l4 c1 din1 din3 din5 din7 vdd vss demux_1to4

* bias
xbias iref b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 vdd vss bias

* route capacitance, 0.2 fF/um of floorplan distance
ctp tp vss {0.2f*20*wire*cscale} $ pads to ctle, 20 um
ctn tn vss {0.2f*20*wire*cscale}
ccp cp vss {0.2f*15*wire*cscale} $ ctle to la, 15 um
ccn cn vss {0.2f*15*wire*cscale}
clp lp vss {0.2f*30*wire*cscale} $ la to the four latches, 30 um
cln ln vss {0.2f*30*wire*cscale}
cckp ckp vss {0.2f*40*wire*cscale} $ clock buffer to the four latches, 40 um
cckn ckn vss {0.2f*40*wire*cscale}
cerrp errp vss {0.2f*20*wire*cscale} $ xor to pump, 30 um with the 10 um inside hogge_pd
cerrn errn vss {0.2f*20*wire*cscale}
crefp refp vss {0.2f*20*wire*cscale}
crefn refn vss {0.2f*20*wire*cscale}
cfp fp vss {0.2f*30*wire*cscale} $ pump to filter, 30 um
cfn fn vss {0.2f*30*wire*cscale}
cvctrl vctrl vss {0.2f*40*wire*cscale} $ filter to vco, 40 um
cip ip vss {0.2f*20*wire*cscale} $ vco to clock buffer, 20 um
cin in vss {0.2f*20*wire*cscale}
cqp qp vss {0.2f*20*wire*cscale} $ vco to clock_to_cmos, 20 um
cqn qn vss {0.2f*20*wire*cscale}
cqclk qclk vss {0.2f*10*wire*cscale} $ divider chain, 10 um a step
cc2 c2 vss {0.2f*10*wire*cscale} $ divider to the retimer and the delay beside it, 10 um
cc2_l3 c2_l3 vss {0.2f*30*wire*cscale} $ retimer beside the divider to the L3 demultiplexer, 30 um
cc2_l4 c2_l4 vss {0.2f*30*wire*cscale} $ delay beside the divider to the L4 demultiplexer, 30 um
cc1 c1 vss {0.2f*30*wire*cscale}
cword clk_word vss {0.2f*50*wire*cscale} $ word clock to the logic, 50 um
cd3p d3p vss {0.2f*20*wire*cscale} $ latch to converter, 20 um
cd3n d3n vss {0.2f*20*wire*cscale}
cd4p d4p vss {0.2f*20*wire*cscale}
cd4n d4n vss {0.2f*20*wire*cscale}
cd3 d3 vss {0.2f*20*wire*cscale} $ converter to demultiplexer, 20 um
cd4 d4 vss {0.2f*20*wire*cscale}
cdin0 din0 vss {0.2f*50*wire*cscale} $ din to the logic, 50 um
cdin1 din1 vss {0.2f*50*wire*cscale}
cdin2 din2 vss {0.2f*50*wire*cscale}
cdin3 din3 vss {0.2f*50*wire*cscale}
cdin4 din4 vss {0.2f*50*wire*cscale}
cdin5 din5 vss {0.2f*50*wire*cscale}
cdin6 din6 vss {0.2f*50*wire*cscale}
cdin7 din7 vss {0.2f*50*wire*cscale}
.ends lane
