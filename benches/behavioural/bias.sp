.subckt bias iref out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16 out17 out18 vdd vss
rref iref vss 15k
bout0 vdd out0 i=v(iref,vss)/15k*tanh(v(vdd,out0)/0.05)
bout1 vdd out1 i=v(iref,vss)/15k*tanh(v(vdd,out1)/0.05)
bout2 vdd out2 i=v(iref,vss)/15k*tanh(v(vdd,out2)/0.05)
bout3 vdd out3 i=v(iref,vss)/15k*tanh(v(vdd,out3)/0.05)
bout4 vdd out4 i=v(iref,vss)/15k*tanh(v(vdd,out4)/0.05)
bout5 vdd out5 i=v(iref,vss)/15k*tanh(v(vdd,out5)/0.05)
bout6 vdd out6 i=v(iref,vss)/15k*tanh(v(vdd,out6)/0.05)
bout7 vdd out7 i=v(iref,vss)/15k*tanh(v(vdd,out7)/0.05)
bout8 vdd out8 i=v(iref,vss)/15k*tanh(v(vdd,out8)/0.05)
bout9 vdd out9 i=v(iref,vss)/15k*tanh(v(vdd,out9)/0.05)
bout10 vdd out10 i=v(iref,vss)/15k*tanh(v(vdd,out10)/0.05)
bout11 vdd out11 i=v(iref,vss)/15k*tanh(v(vdd,out11)/0.05)
bout12 vdd out12 i=v(iref,vss)/15k*tanh(v(vdd,out12)/0.05)
bout13 vdd out13 i=v(iref,vss)/15k*tanh(v(vdd,out13)/0.05)
bout14 vdd out14 i=v(iref,vss)/15k*tanh(v(vdd,out14)/0.05)
bout15 vdd out15 i=v(iref,vss)/15k*tanh(v(vdd,out15)/0.05)
bout16 vdd out16 i=v(iref,vss)/15k*tanh(v(vdd,out16)/0.05)
bout17 vdd out17 i=v(iref,vss)/15k*tanh(v(vdd,out17)/0.05)
bout18 vdd out18 i=v(iref,vss)/15k*tanh(v(vdd,out18)/0.05)
.ends
