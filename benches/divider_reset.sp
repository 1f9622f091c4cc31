divider chain started out of order and recovered by div_reset
.include ../circuits/divider.sp
.param fclk=4g
.param tclk={1/fclk}

vsupply vdd 0 {vdd}

* clock_to_cmos output stage with real edges
vclock clock_source 0 pulse(0 {vdd} 0 20p 20p {tclk/2-20p} {tclk})
rclock clock_source clock_in 50
Nbuf1_p clock_mid clock_in vdd vdd pmos_lvt nfin=2
Nbuf1_n clock_mid clock_in 0 0 nmos_lvt nfin=2
Nbuf2_p qclk clock_mid vdd vdd pmos_lvt nfin=4
Nbuf2_n qclk clock_mid 0 0 nmos_lvt nfin=4
cmid clock_mid 0 {0.15f*wire*cscale}

* reset asserted from 4.1 ns to 4.6 ns, released between clock edges as the logic's reference domain would
vreset reset_source 0 pwl(0 0 4.1n 0 4.12n {vdd} 4.6n {vdd} 4.62n 0)
rreset reset_source div_reset 50

* chain
xdiv1 qclk div_reset c2 c2b vdd 0 divider
xdiv2 c2 div_reset c1 c1b vdd 0 divider
xdiv3 c1 div_reset clk_word cwb vdd 0 divider

* clock inputs of both branch demultiplexers and the logic
Nload2_p load2 c2 vdd vdd pmos_lvt nfin=2
Nload2_n load2 c2 0 0 nmos_lvt nfin=2
Nload1_p load1 c1 vdd vdd pmos_lvt nfin=4
Nload1_n load1 c1 0 0 nmos_lvt nfin=4
Nlogic_p logic_clock clk_word vdd vdd pmos_lvt nfin=2
Nlogic_n logic_clock clk_word 0 0 nmos_lvt nfin=2
cload2 load2 0 2f
cload1 load1 0 4f
clogic logic_clock 0 {0.2f*5*wire*cscale}

* route capacitance, 0.2 fF/um
cqclk qclk 0 {0.2f*10*wire*cscale}
cc2 c2 0 {0.2f*30*wire*cscale}
cc1 c1 0 {0.2f*30*wire*cscale}
cword clk_word 0 {0.2f*50*wire*cscale}

* start state (q1 q2 q3) = (1 0 1) with every release flop already released
.ic v(xdiv1.sync_m)=0 v(xdiv1.sync_s)={vdd} v(xdiv1.s)={vdd} v(xdiv1.m)={vdd}
.ic v(xdiv2.sync_m)=0 v(xdiv2.sync_s)={vdd} v(xdiv2.s)=0 v(xdiv2.m)={vdd}
.ic v(xdiv3.sync_m)=0 v(xdiv3.sync_s)={vdd} v(xdiv3.s)={vdd} v(xdiv3.m)={vdd}

.tran 1p 10.6n

.control
run
let half = 0.5 * v(vdd)[0]
let period = 1 / 4e9
meas tran edge_one when v(qclk)=$&half rise=1
meas tran release when v(div_reset)=$&half fall=1

* state after each clock edge against the order that a release at edge zero gives
* each stage is sampled a quarter period later than the one before, because the chain ripples
let before_errors = 0
let order_errors = 0
let held_high = 0
let reference = edge_one - period
let edges = 16
let after = 0
repeat 2
  let n = 1
  while n le edges
    let sample1 = reference + (n + 0.6) * period
    let sample2 = reference + (n + 0.85) * period
    let sample3 = reference + (n + 1.1) * period
    meas tran level1 find v(c2) at=$&sample1
    meas tran level2 find v(c1) at=$&sample2
    meas tran level3 find v(clk_word) at=$&sample3
    let expect1 = n - 2 * floor(n / 2)
    let step2 = floor((n - 3) / 2)
    let expect2 = (n ge 3) * (1 - (step2 - 2 * floor(step2 / 2)))
    let step3 = floor((n - 7) / 4)
    let expect3 = (n ge 7) * (1 - (step3 - 2 * floor(step3 / 2)))
    let wrong = abs((level1 gt half) - expect1) + abs((level2 gt half) - expect2) + abs((level3 gt half) - expect3)
    let before_errors = before_errors + wrong * (1 - after)
    let order_errors = order_errors + wrong * after
    let n = n + 1
  end
  let late = release - 0.4 * period
  meas tran held1 find v(c2) at=$&late
  meas tran held2 find v(c1) at=$&late
  meas tran held3 find v(clk_word) at=$&late
  let held_high = (held1 gt half) + (held2 gt half) + (held3 gt half)
  let reference = edge_one + ceil((release - edge_one) / period) * period
  let after = 1
  let edges = 20
end
print before_errors order_errors held_high
echo bench_run_complete
.endc
.end
