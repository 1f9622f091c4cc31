.subckt charge_pump errp errn refp refn fup fdn enable icp0 icp1 icp2 clk bias outp outn vdd vss

* reference ladder
Rladder_top vdd cm_reference {63.7k*rscale} $ 140 kohm in all, 5 uA at 0.7 V, cm_reference at 0.545 of vdd
Rladder_middle cm_reference unit_reference {16.3k*rscale} $ filter common mode 0.382 V at tt, between the legs' and the cascodes' headroom
Rladder_bottom unit_reference vss {60k*rscale} $ 3/7 of vdd, 0.3 V, where the amplifier's output can reach the master's gate
Ccm_reference cm_reference vss {0.5p*cscale} $ holds the reference against the feedback's gate kicks
Cunit_reference unit_reference vss {0.5p*cscale} $ holds the reference against the amplifier's gate kicks

* bias input and pmos bias
Nbias bias bias vss vss nmos_lvt nfin=4 $ 5 uA a fin at 20 uA, vgs near 0.34 V
Npbias_sink pbias bias vss vss nmos_lvt nfin=2 $ half of the bias, 10 uA
Npbias_diode pbias pbias vdd vdd pmos_lvt nfin=2 $ 5 uA a fin, vsg near 0.37 V

* unit current, unit_reference across a resistor of the filter's kind
Namp_tail amp_tail pbias vdd vdd pmos_lvt nfin=2 $ 10 uA, 1:1 with the pmos bias diode
Namp_sense amp_mirror sense amp_tail vdd pmos_lvt nfin=4 $ 1.25 uA a fin, pmos input for a 0.3 V common mode
Namp_reference amp_out unit_reference amp_tail vdd pmos_lvt nfin=4
Namp_mirror amp_mirror amp_mirror vss vss nmos_lvt nfin=2 $ 2.5 uA a fin
Namp_load amp_out amp_mirror vss vss nmos_lvt nfin=2
Camp_out amp_out vdd {0.5p*cscale} $ dominant pole of the regulation loop
Nunit_master sense amp_out vdd vdd pmos_rvt nfin=8 $ 0.39 uA a fin, rvt raises vsg so that the amplifier's output stays saturated
Runit sense vss {96.2k*rscale} $ 0.3 V over 96.2 kohm, 3.12 uA, the filter's resistor kind so that I*R holds

* icp branches, (8 + n)/8 of the master current for code n
* A leg runs 3.25 uA at code 0 at tt, and the codes put I*KVCO nearest 15 uA*GHz/V for KVCO from 2.55 to
* 4.34 GHz/V, codes 0 and 7 taking the ends. The ring's 2.9 to 3.7 GHz/V over the corners, wire loads and the
* box of supply and temperature falls on codes 1 to 6. I*R moves by about -3 % at ss and +8 % at ff, on top of
* the half step of 3.5 to 6 % that the nearest code leaves.
Nicp_invert_p0 icp_bar0 icp0 vdd vdd pmos_lvt nfin=1
Nicp_invert_n0 icp_bar0 icp0 vss vss nmos_lvt nfin=1
Nicp_invert_p1 icp_bar1 icp1 vdd vdd pmos_lvt nfin=1
Nicp_invert_n1 icp_bar1 icp1 vss vss nmos_lvt nfin=1
Nicp_invert_p2 icp_bar2 icp2 vdd vdd pmos_lvt nfin=1
Nicp_invert_n2 icp_bar2 icp2 vss vss nmos_lvt nfin=1
Nicp_source_base icp_branch_base amp_out vdd vdd pmos_rvt nfin=8 $ the whole master current, on at every code so that code 0 keeps the feedback and cascode bias
Nicp_switch_base unit_gate vss icp_branch_base vdd pmos_lvt nfin=16 $ always on, gives the base branch the switches' drop
Nicp_source0 icp_branch0 amp_out vdd vdd pmos_rvt nfin=1 $ 1 of the master's 8 fins
Nicp_source1 icp_branch1 amp_out vdd vdd pmos_rvt nfin=2 $ 2 of 8
Nicp_source2 icp_branch2 amp_out vdd vdd pmos_rvt nfin=4 $ 4 of 8
Nicp_switch0 unit_gate icp_bar0 icp_branch0 vdd pmos_lvt nfin=2 $ two fins a source fin keep the switch's drop under 10 mV
Nicp_switch1 unit_gate icp_bar1 icp_branch1 vdd pmos_lvt nfin=4
Nicp_switch2 unit_gate icp_bar2 icp_branch2 vdd pmos_lvt nfin=8
Nunit_diode unit_gate unit_gate unit_diode_stack1 vss nmos_lvt nfin=8 $ 0.4 to 0.76 uA a fin, a leg source's size, and every sink below mirrors it
Nunit_diode_lower unit_diode_stack1 unit_gate vss vss nmos_lvt nfin=8 $ two deep as the leg sources are

* enable gates the leg sources
Nenable_invert_p enable_bar enable vdd vdd pmos_lvt nfin=1
Nenable_invert_n enable_bar enable vss vss nmos_lvt nfin=1
Nleg_gate_pass_n leg_gate enable unit_gate vss nmos_lvt nfin=2 $ passes the unit gate near 0.3 V
Nleg_gate_pass_p leg_gate enable_bar unit_gate vdd pmos_lvt nfin=2
Nleg_gate_off leg_gate enable_bar vss vss nmos_lvt nfin=1 $ turns the legs off while the frequency pump runs

* frequency pump, fup sinks from outn and fdn from outp while enable is low
Nup_invert_p up_bar fup vdd vdd pmos_lvt nfin=1
Nup_invert_n up_bar fup vss vss nmos_lvt nfin=1
Nup_nor_p1 up_nor_mid enable vdd vdd pmos_lvt nfin=2 $ nor of enable and the inverted request
Nup_nor_p2 up_on up_bar up_nor_mid vdd pmos_lvt nfin=2
Nup_nor_n1 up_on enable vss vss nmos_lvt nfin=1
Nup_nor_n2 up_on up_bar vss vss nmos_lvt nfin=1
Nup_source up_tail unit_gate up_source_stack1 vss nmos_lvt nfin=8 $ one unit, a leg source's size
Nup_source_lower up_source_stack1 unit_gate vss vss nmos_lvt nfin=8
Nup_switch outn up_on up_tail vss nmos_lvt nfin=4 $ vgs 0.7 V
Ndown_invert_p down_bar fdn vdd vdd pmos_lvt nfin=1
Ndown_invert_n down_bar fdn vss vss nmos_lvt nfin=1
Ndown_nor_p1 down_nor_mid enable vdd vdd pmos_lvt nfin=2
Ndown_nor_p2 down_on down_bar down_nor_mid vdd pmos_lvt nfin=2
Ndown_nor_n1 down_on enable vss vss nmos_lvt nfin=1
Ndown_nor_n2 down_on down_bar vss vss nmos_lvt nfin=1
Ndown_source down_tail unit_gate down_source_stack1 vss nmos_lvt nfin=8
Ndown_source_lower down_source_stack1 unit_gate vss vss nmos_lvt nfin=8
Ndown_switch outp down_on down_tail vss nmos_lvt nfin=4

* clock buffer
Nclk_invert_p clk_bar clk vdd vdd pmos_lvt nfin=2 $ fo4 from the clock pin
Nclk_invert_n clk_bar clk vss vss nmos_lvt nfin=2
Nclk_buffer_p clk_buf clk_bar vdd vdd pmos_lvt nfin=4 $ drives the three flip-flops and the swap drivers
Nclk_buffer_n clk_buf clk_bar vss vss nmos_lvt nfin=4

* rotation, a self-starting one-hot ring of three
Nring_nor_p1 ring_nor_mid role0 vdd vdd pmos_lvt nfin=2 $ next role0 is the nor of role0 and role1
Nring_nor_p2 ring_next role1 ring_nor_mid vdd pmos_lvt nfin=2
Nring_nor_n1 ring_next role0 vss vss nmos_lvt nfin=1
Nring_nor_n2 ring_next role1 vss vss nmos_lvt nfin=1
Xring0 ring_next clk_buf clk_bar role0 role_bar0 vdd vss charge_pump_flop
Xring1 role0 clk_buf clk_bar role1 role_bar1 vdd vss charge_pump_flop
Xring2 role1 clk_buf clk_bar role2 role_bar2 vdd vss charge_pump_flop

* legs, each the reference leg while its role is high and an error leg otherwise
Xleg0 errp errn refp refn role0 role_bar0 leg_gate outp outn vdd vss charge_pump_leg
Xleg1 errp errn refp refn role1 role_bar1 leg_gate outp outn vdd vss charge_pump_leg
Xleg2 errp errn refp refn role2 role_bar2 leg_gate outp outn vdd vss charge_pump_leg

* common-mode feedback, an amplifier with a mirror load whose output drives the common-mode sources
* the legs sink 0.25 to 2 units from the filter over transition densities 1/8 to 1, so the sources' gate moves
* by about 80 mV while the amplifier's gain of about 20 holds the common mode within 9 mV
Ncmfb_tail_p cmfb_tail_p unit_gate cmfb_tail_p_stack1 vss nmos_lvt nfin=4 $ a quarter of a unit, four deep so that a differential on the filter hardly moves cm_gate
Ncmfb_tail_p_lower1 cmfb_tail_p_stack1 unit_gate cmfb_tail_p_stack2 vss nmos_lvt nfin=4
Ncmfb_tail_p_lower2 cmfb_tail_p_stack2 unit_gate cmfb_tail_p_stack3 vss nmos_lvt nfin=4
Ncmfb_tail_p_lower3 cmfb_tail_p_stack3 unit_gate vss vss nmos_lvt nfin=4
Ncmfb_tail_n cmfb_tail_n unit_gate cmfb_tail_n_stack1 vss nmos_lvt nfin=4
Ncmfb_tail_n_lower1 cmfb_tail_n_stack1 unit_gate cmfb_tail_n_stack2 vss nmos_lvt nfin=4
Ncmfb_tail_n_lower2 cmfb_tail_n_stack2 unit_gate cmfb_tail_n_stack3 vss nmos_lvt nfin=4
Ncmfb_tail_n_lower3 cmfb_tail_n_stack3 unit_gate vss vss nmos_lvt nfin=4
Ncmfb_sense_p cmfb_mirror outp cmfb_tail_p vss nmos_slvt nfin=2 $ an eighth of a unit at balance, slvt keeps the tail near 0.22 V under a 0.38 V common mode
Ncmfb_reference_p cm_gate cm_reference cmfb_tail_p vss nmos_slvt nfin=2
Ncmfb_sense_n cmfb_mirror outn cmfb_tail_n vss nmos_slvt nfin=2
Ncmfb_reference_n cm_gate cm_reference cmfb_tail_n vss nmos_slvt nfin=2
Ncmfb_diode cmfb_mirror cmfb_mirror cmfb_diode_source vdd pmos_lvt nfin=4 $ a quarter of a unit from the sense devices, a common mode above the reference raises cm_gate
Ncmfb_mirror cm_gate cmfb_mirror cmfb_mirror_source vdd pmos_lvt nfin=4
Rcmfb_diode vdd cmfb_diode_source {20k*rscale} $ about 26 mV at tt, divides the load mirror's share of the offset by about 1.8
Rcmfb_mirror vdd cmfb_mirror_source {20k*rscale}
Ccm_gate cm_gate vdd {0.3p*cscale} $ with the source gates; 0.2 pF let the common mode overshoot 0.4 mV after release (ff) and 0.4 pF left a slow 2.8 mV/us tail (ss)

* cascode bias, the on level of the swap gates
Ncascode_sink cascode unit_gate cascode_sink_stack1 vss nmos_lvt nfin=4 $ half a unit
Ncascode_sink_lower cascode_sink_stack1 unit_gate vss vss nmos_lvt nfin=4
Ncascode_diode cascode cascode vdd vdd pmos_lvt nfin=1 $ half a unit on one fin, vsg about 0.14 V above a cascode's, the sources' vsd
Ccascode cascode vdd {1p*cscale} $ takes the swap gate charge, under 1 mV a swap
Nswap_high_p swap_on_high clk_buf vdd vdd pmos_lvt nfin=1 $ off level vdd, weak so that the swap cascodes overlap
Nswap_high_n swap_on_high clk_buf cascode vss nmos_slvt nfin=4 $ on level the cascode bias, slvt for the 0.35 V source
Nswap_low_p swap_on_low clk_bar vdd vdd pmos_lvt nfin=1
Nswap_low_n swap_on_low clk_bar cascode vss nmos_slvt nfin=4

* common-mode sources, each on outp for one half of every clk cycle and on outn for the other
Ncm_source_a cm_a cm_gate vdd vdd pmos_lvt nfin=4 $ 0.25 to 2 units with source b, up to about four with cm_gate at its low limit
Ncm_source_b cm_b cm_gate vdd vdd pmos_lvt nfin=4
Ncm_a_to_p outp swap_on_high cm_a vdd pmos_lvt nfin=16 $ swap switch and cascode, under 0.5 uA a fin, so outp may rise to about vdd - 0.18 V
Ncm_a_to_n outn swap_on_low cm_a vdd pmos_lvt nfin=16
Ncm_b_to_p outp swap_on_low cm_b vdd pmos_lvt nfin=16
Ncm_b_to_n outn swap_on_high cm_b vdd pmos_lvt nfin=16

* local wire loads
Cwire_cm_reference cm_reference vss {0.15f*wire*cscale}
Cwire_unit_reference unit_reference vss {0.15f*wire*cscale}
Cwire_pbias pbias vss {0.15f*wire*cscale}
Cwire_amp_tail amp_tail vss {0.15f*wire*cscale}
Cwire_amp_mirror amp_mirror vss {0.15f*wire*cscale}
Cwire_amp_out amp_out vss {0.15f*wire*cscale}
Cwire_sense sense vss {0.15f*wire*cscale}
Cwire_unit_diode_stack1 unit_diode_stack1 vss {0.15f*wire*cscale}
Cwire_icp_bar0 icp_bar0 vss {0.15f*wire*cscale}
Cwire_icp_bar1 icp_bar1 vss {0.15f*wire*cscale}
Cwire_icp_bar2 icp_bar2 vss {0.15f*wire*cscale}
Cwire_icp_branch_base icp_branch_base vss {0.15f*wire*cscale}
Cwire_icp_branch0 icp_branch0 vss {0.15f*wire*cscale}
Cwire_icp_branch1 icp_branch1 vss {0.15f*wire*cscale}
Cwire_icp_branch2 icp_branch2 vss {0.15f*wire*cscale}
Cwire_unit_gate unit_gate vss {0.15f*wire*cscale}
Cwire_enable_bar enable_bar vss {0.15f*wire*cscale}
Cwire_leg_gate leg_gate vss {0.15f*wire*cscale}
Cwire_up_source_stack1 up_source_stack1 vss {0.15f*wire*cscale}
Cwire_up_bar up_bar vss {0.15f*wire*cscale}
Cwire_up_nor_mid up_nor_mid vss {0.15f*wire*cscale}
Cwire_up_on up_on vss {0.15f*wire*cscale}
Cwire_up_tail up_tail vss {0.15f*wire*cscale}
Cwire_down_source_stack1 down_source_stack1 vss {0.15f*wire*cscale}
Cwire_down_bar down_bar vss {0.15f*wire*cscale}
Cwire_down_nor_mid down_nor_mid vss {0.15f*wire*cscale}
Cwire_down_on down_on vss {0.15f*wire*cscale}
Cwire_down_tail down_tail vss {0.15f*wire*cscale}
Cwire_clk_bar clk_bar vss {0.15f*wire*cscale}
Cwire_clk_buf clk_buf vss {0.15f*wire*cscale}
Cwire_ring_nor_mid ring_nor_mid vss {0.15f*wire*cscale}
Cwire_ring_next ring_next vss {0.15f*wire*cscale}
Cwire_role0 role0 vss {0.15f*wire*cscale}
Cwire_role1 role1 vss {0.15f*wire*cscale}
Cwire_role2 role2 vss {0.15f*wire*cscale}
Cwire_role_bar0 role_bar0 vss {0.15f*wire*cscale}
Cwire_role_bar1 role_bar1 vss {0.15f*wire*cscale}
Cwire_role_bar2 role_bar2 vss {0.15f*wire*cscale}
Cwire_cmfb_tail_p_stack1 cmfb_tail_p_stack1 vss {0.15f*wire*cscale}
Cwire_cmfb_tail_p_stack2 cmfb_tail_p_stack2 vss {0.15f*wire*cscale}
Cwire_cmfb_tail_p_stack3 cmfb_tail_p_stack3 vss {0.15f*wire*cscale}
Cwire_cmfb_tail_n_stack1 cmfb_tail_n_stack1 vss {0.15f*wire*cscale}
Cwire_cmfb_tail_n_stack2 cmfb_tail_n_stack2 vss {0.15f*wire*cscale}
Cwire_cmfb_tail_n_stack3 cmfb_tail_n_stack3 vss {0.15f*wire*cscale}
Cwire_cmfb_diode_source cmfb_diode_source vss {0.15f*wire*cscale}
Cwire_cmfb_mirror_source cmfb_mirror_source vss {0.15f*wire*cscale}
Cwire_cmfb_tail_p cmfb_tail_p vss {0.15f*wire*cscale}
Cwire_cmfb_tail_n cmfb_tail_n vss {0.15f*wire*cscale}
Cwire_cmfb_mirror cmfb_mirror vss {0.15f*wire*cscale}
Cwire_cm_gate cm_gate vss {0.15f*wire*cscale}
Cwire_cascode_sink_stack1 cascode_sink_stack1 vss {0.15f*wire*cscale}
Cwire_cascode cascode vss {0.15f*wire*cscale}
Cwire_swap_on_high swap_on_high vss {0.15f*wire*cscale}
Cwire_swap_on_low swap_on_low vss {0.15f*wire*cscale}
Cwire_cm_a cm_a vss {0.15f*wire*cscale}
Cwire_cm_b cm_b vss {0.15f*wire*cscale}
.ends

.subckt charge_pump_leg errp errn refp refn role role_bar source_gate outp outn vdd vss

* unit source
Nsource tail source_gate source_stack1 vss nmos_lvt nfin=8 $ 0.4 to 0.76 uA a fin over the codes, so its vdsat stays low at the small-passives crossing's 1.5 units
Nsource_lower source_stack1 source_gate vss vss nmos_lvt nfin=8 $ two deep for output resistance, as the unit diode

* steering
Nsteer_n outn gate_n tail vss nmos_rvt nfin=1 $ 3.25 to 6.1 uA on one fin, the vgs keeps the tail near 0.28 V, so the stacked source holds its current while outn falls to about 0.26 V
Nsteer_p outp gate_p tail vss nmos_rvt nfin=1
Nsteer_dump vdd gate_dump tail vss nmos_rvt nfin=1 $ takes the current between pulses

* role pass gates
Nerr_n_pass errp role_bar gate_n vss nmos_lvt nfin=2 $ passes the 0.3 to 0.4 V low
Nerr_p_pass errp role gate_n vdd pmos_lvt nfin=2 $ passes the 0.7 V high
Ngate_n_off gate_n role vss vss nmos_lvt nfin=1 $ holds the outn device off in the reference role
Nref_n_pass refp role gate_p vss nmos_lvt nfin=2 $ the error gate's size, so both roles see one resistance
Nref_p_pass refp role_bar gate_p vdd pmos_lvt nfin=2
Ngate_p_off gate_p role_bar vss vss nmos_lvt nfin=1 $ holds the outp device off in the error role
Nerrb_n_pass errn role_bar gate_dump vss nmos_lvt nfin=2 $ the dump device takes errn in the error role
Nerrb_p_pass errn role gate_dump vdd pmos_lvt nfin=2
Nrefb_n_pass refn role gate_dump vss nmos_lvt nfin=2 $ and refn in the reference role
Nrefb_p_pass refn role_bar gate_dump vdd pmos_lvt nfin=2

* local wire loads
Cwire_source_stack1 source_stack1 vss {0.15f*wire*cscale}
Cwire_tail tail vss {0.15f*wire*cscale}
Cwire_gate_n gate_n vss {0.15f*wire*cscale}
Cwire_gate_p gate_p vss {0.15f*wire*cscale}
Cwire_gate_dump gate_dump vss {0.15f*wire*cscale}
.ends

.subckt charge_pump_flop d clock clock_bar q q_bar vdd vss

* master, open while clock is low
Nin_n d clock_bar m1 vss nmos_lvt nfin=1
Nin_p d clock m1 vdd pmos_lvt nfin=1
Nm_inv_p m2 m1 vdd vdd pmos_lvt nfin=1
Nm_inv_n m2 m1 vss vss nmos_lvt nfin=1
Nm_fb_p m3 m2 vdd vdd pmos_lvt nfin=1
Nm_fb_n m3 m2 vss vss nmos_lvt nfin=1
Nm_keep_n m3 clock m1 vss nmos_lvt nfin=1
Nm_keep_p m3 clock_bar m1 vdd pmos_lvt nfin=1

* slave, open while clock is high
Nout_n m2 clock s1 vss nmos_lvt nfin=1
Nout_p m2 clock_bar s1 vdd pmos_lvt nfin=1
Ns_inv_p q s1 vdd vdd pmos_lvt nfin=2 $ two fins drive one leg's role gates and the next flip-flop
Ns_inv_n q s1 vss vss nmos_lvt nfin=2
Ns_fb_p q_bar q vdd vdd pmos_lvt nfin=2 $ keeper, also the complement output to the role gates
Ns_fb_n q_bar q vss vss nmos_lvt nfin=2
Ns_keep_n q_bar clock_bar s1 vss nmos_lvt nfin=1
Ns_keep_p q_bar clock s1 vdd pmos_lvt nfin=1

* local wire loads
Cwire_m1 m1 vss {0.15f*wire*cscale}
Cwire_m2 m2 vss {0.15f*wire*cscale}
Cwire_m3 m3 vss {0.15f*wire*cscale}
Cwire_s1 s1 vss {0.15f*wire*cscale}
.ends
