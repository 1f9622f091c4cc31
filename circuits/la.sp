.subckt la inp inn bias0 bias1 outp outn vdd vss
xfirst inp inn bias0 middlep middlen vdd vss la_stage
xsecond middlep middlen bias1 outp outn vdd vss la_stage
Cmiddle_p middlep vss {0.2f*10*wire*cscale} $ stage to stage route, 10 um
Cmiddle_n middlen vss {0.2f*10*wire*cscale} $ stage to stage route, 10 um
.ends
