divider chain toggling at the top band's frequency
.include ../circuits/divider.sp
.include ../circuits/demux_1to2.sp
.include ../circuits/demux_1to4.sp
.param fclk=6.0g
.param tclk={1/fclk}

vsupply vdd 0 {vdd}
vchain vdd_chain 0 {vdd}

* clock_to_cmos output stage with real edges
vclock clock_source 0 pulse(0 {vdd} 0 20p 20p {tclk/2-20p} {tclk})
rclock clock_source clock_in 50
Nbuf1_p clock_mid clock_in vdd vdd pmos_lvt nfin=2
Nbuf1_n clock_mid clock_in 0 0 nmos_lvt nfin=2
Nbuf2_p qclk clock_mid vdd vdd pmos_lvt nfin=4
Nbuf2_n qclk clock_mid 0 0 nmos_lvt nfin=4
cmid clock_mid 0 {0.15f*wire*cscale}

* reset held for the first 0.2 ns
vreset reset_source 0 pwl(0 {vdd} 200p {vdd} 220p 0)
rreset reset_source div_reset 50

* chain
xdiv1 qclk div_reset c2 c2b vdd_chain 0 divider
xdiv2 c2 div_reset c1 c1b vdd_chain 0 divider
xdiv3 c1 div_reset clk_word cwb vdd_chain 0 divider

* clock inputs of both branch demultiplexers
Nload2_p1 load2a c2 vdd vdd pmos_lvt nfin=1
Nload2_n1 load2a c2 0 0 nmos_lvt nfin=1
Nload2_p2 load2b c2 vdd vdd pmos_lvt nfin=1
Nload2_n2 load2b c2 0 0 nmos_lvt nfin=1
Nload1_p1 load1a c1 vdd vdd pmos_lvt nfin=4
Nload1_n1 load1a c1 0 0 nmos_lvt nfin=4
cload2a load2a 0 1f
cload2b load2b 0 1f
cload1a load1a 0 4f

* word clock into the logic's clock buffer
Nlogic_p logic_clock clk_word vdd vdd pmos_lvt nfin=2
Nlogic_n logic_clock clk_word 0 0 nmos_lvt nfin=2
clogic logic_clock 0 {0.2f*5*wire*cscale}

* route capacitance, 0.2 fF/um
cqclk qclk 0 {0.2f*10*wire*cscale}
cc2 c2 0 {0.2f*30*wire*cscale}
cc1 c1 0 {0.2f*30*wire*cscale}
cword clk_word 0 {0.2f*50*wire*cscale}

.tran 1p 5.2n
.control
run
let half = 0.5 * v(vdd)[0]
meas tran clock_period trig v(qclk) val=$&half rise=4 targ v(qclk) val=$&half rise=12
meas tran div1_period trig v(c2) val=$&half rise=4 targ v(c2) val=$&half rise=8
meas tran div2_period trig v(c1) val=$&half rise=2 targ v(c1) val=$&half rise=4
meas tran div3_period trig v(clk_word) val=$&half rise=1 targ v(clk_word) val=$&half rise=2
meas tran div1_high trig v(c2) val=$&half rise=6 targ v(c2) val=$&half fall=6
meas tran word_high trig v(clk_word) val=$&half rise=1 targ v(clk_word) val=$&half fall=1
meas tran c2_max max v(c2) from=3n to=5.2n
meas tran c2_min min v(c2) from=3n to=5.2n
meas tran word_max max v(clk_word) from=3n to=5.2n
meas tran word_min min v(clk_word) from=3n to=5.2n
let div1_ratio = div1_period / clock_period
let div2_ratio = div2_period / clock_period
let div3_ratio = div3_period / clock_period
let div1_duty = div1_high / (div1_period / 4)
let word_duty = word_high / div3_period
let swing_min_v = min(c2_max - c2_min, word_max - word_min)
print div1_ratio div2_ratio div3_ratio div1_duty word_duty swing_min_v
echo bench_run_complete
.endc
.end
