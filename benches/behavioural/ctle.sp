.subckt ctle inp inn code0 code1 code2 bias outp outn vdd vss
cinp inp vss 2f
cinn inn vss 2f
rbias bias vss 15k

* first pole at 8 GHz on the input difference
bdiff diff vss v=v(inp)-v(inn)
rpole diff slow 1k
cpole slow vss 19.894f

* the zero is placed so that the 4 GHz gain over the dc gain is 2 dB at code 0 and 10 dB at code 7
bcode code vss v=u(v(code0)-v(vdd)/2)+2*u(v(code1)-v(vdd)/2)+4*u(v(code2)-v(vdd)/2)
rcode code vss 1meg
bmix mix vss v=(1-0.4*v(code)/7)*(v(slow)+2*sqrt(pwr(10,(2+8*v(code)/7)/10)*1.5625-1)*(v(diff)-v(slow)))

* output pole at 8 GHz with 2 fF of load
bloadp outp vss i=150u-v(mix)/2k
bloadn outn vss i=150u+v(mix)/2k
rloadp vdd outp 1k
rloadn vdd outn 1k
coutp outp vss 17.9f
coutn outn vss 17.9f
.ends
