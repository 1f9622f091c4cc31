.subckt loop_filter outp outn hold0 hold1 bias vctrl vdd vss

* filters
Xside_p outp integral_p vss loop_filter_side
Xside_n outn integral_n vss loop_filter_side

* buffer reference, half of vdd
* a divider from vdd keeps the window in place on the varactors at every rscale. A copy of the fixed bias current
* into a resistor would follow neither supply nor temperature, but it put the window 70 mV higher at ss (rscale 1.2),
* where the varactors flatten, so the ring's tail is sized against the divider's 0.5 V/V of supply instead
Rmiddle_top vdd middle {100k*rscale} $ 3.5 uA through the divider
Rmiddle_bottom middle vss {100k*rscale} $ same as Rmiddle_top, so vdd/2 at any rscale
Cmiddle middle vss {1p*cscale} $ keeps gate kicks off the reference
Cwire_middle middle vss {0.15f*wire*cscale} $ local wire load

* buffer, vctrl = middle + outp - outn
Nbias bias bias vss vss nmos_lvt nfin=4 $ 20 uA at 5 uA a fin (gmid_tt lvt)
Xpair_filter stage1 load_diode outp outn bias vss loop_filter_pair
Xpair_feedback stage1 load_diode middle vctrl bias vss loop_filter_pair
Nload_diode load_diode load_diode vdd vdd pmos_slvt nfin=4 $ 2.5 uA a fin, vsg near 0.25 V leaves both pairs saturated
Nload_mirror stage1 load_diode vdd vdd pmos_slvt nfin=4 $ matched to Nload_diode
Noutput_source vctrl stage1 vdd vdd pmos_slvt nfin=4 $ load's current density, so no systematic offset at 10 uA
Noutput_sink vctrl bias vss vss nmos_lvt nfin=2 $ 10 uA, stays saturated down to vctrl 0.15 V
Ccompensation stage1 vctrl {0.2p*cscale} $ miller, 70 degrees at 25 MHz with the ring's 180 fF and 40 um of route on vctrl at tt, 68 at ff
Cwire_stage1 stage1 vss {0.15f*wire*cscale} $ local wire load
Cwire_load_diode load_diode vss {0.15f*wire*cscale} $ local wire load

* hold decoder
Nhold_invert_p0 hold_bar0 hold0 vdd vdd pmos_lvt nfin=1 $ static control, minimum size
Nhold_invert_n0 hold_bar0 hold0 vss vss nmos_lvt nfin=1 $ static control, minimum size
Nhold_invert_p1 hold_bar1 hold1 vdd vdd pmos_lvt nfin=1 $ static control, minimum size
Nhold_invert_n1 hold_bar1 hold1 vss vss nmos_lvt nfin=1 $ static control, minimum size
Xhold_low hold_bar0 hold1 hold_low hold_low_bar vdd vss loop_filter_nor
Xhold_middle hold0 hold_bar1 hold_middle hold_middle_bar vdd vss loop_filter_nor
Xhold_high hold_bar0 hold_bar1 hold_high hold_high_bar vdd vss loop_filter_nor
Xreleased hold0 hold1 released released_bar vdd vss loop_filter_nor
Cwire_hold_bar0 hold_bar0 vss {0.15f*wire*cscale} $ local wire load
Cwire_hold_bar1 hold_bar1 vss {0.15f*wire*cscale} $ local wire load

* hold ladder, 1.17 kohm, on only while held
* tap offsets from the common mode of 0.545 of vdd are (hold - 0.5) / 0.93 / 2 of vdd a side, for vctrl at 0.38,
* 0.50 and 0.61 of vdd through the buffer's gain of 0.93
Nladder_on_p ladder_top released vdd vdd pmos_slvt nfin=96 $ near 10 ohm at vsg 0.7 V, taken out of the top resistor
Rladder_tap_low_upper ladder_top tap_low_upper {445.6*rscale} $ tap_low_upper at 0.6095 of vdd, outn of the low hold
Rladder_tap_high_upper tap_low_upper tap_high_upper {6.3*rscale} $ tap_high_upper at 0.6041 of vdd, outp of the high hold
Rladder_tap_middle tap_high_upper tap_middle {69.0*rscale} $ tap_middle at 0.5450 of vdd, the middle hold and the common mode
Rladder_tap_high_lower tap_middle tap_high_lower {69.0*rscale} $ tap_high_lower at 0.4859 of vdd, outn of the high hold
Rladder_tap_low_lower tap_high_lower tap_low_lower {6.3*rscale} $ tap_low_lower at 0.4805 of vdd, outp of the low hold
Rladder_bottom tap_low_lower ladder_bottom {550.6*rscale} $ remainder of the ladder less the bottom switch
Nladder_on_n ladder_bottom released_bar vss vss nmos_slvt nfin=48 $ near 10 ohm at vgs 0.7 V, as the top switch
Cwire_ladder_top ladder_top vss {0.15f*wire*cscale} $ local wire load
Cwire_ladder_bottom ladder_bottom vss {0.15f*wire*cscale} $ local wire load
Cwire_tap_low_upper tap_low_upper vss {0.15f*wire*cscale} $ local wire load
Cwire_tap_high_upper tap_high_upper vss {0.15f*wire*cscale} $ local wire load
Cwire_tap_middle tap_middle vss {0.15f*wire*cscale} $ local wire load
Cwire_tap_high_lower tap_high_lower vss {0.15f*wire*cscale} $ local wire load
Cwire_tap_low_lower tap_low_lower vss {0.15f*wire*cscale} $ local wire load

* ladder parked at the common mode while released
* left floating, the ladder sits near vdd and its off pass gates feed the C1 nodes 0.57 uA (ss, 100 C), 39 nA of it
* differential at the window's end, so tap_middle is held at the common mode instead
Rpark_top vdd park {91000*rscale} $ 200 kohm divider, 3.5 uA at 0.7 V
Rpark_bottom park vss {109000*rscale} $ park at 0.545 of vdd, the pump's common-mode reference
Npark_pass_n tap_middle released park vss nmos_lvt nfin=2 $ passes only the ladder's leakage, tens of nA
Npark_pass_p tap_middle released_bar park vdd pmos_lvt nfin=2 $ other half of the pass gate, near 0.38 V
Cwire_park park vss {0.15f*wire*cscale} $ local wire load

* hold switches on the C1 nodes
Xhold_low_p integral_p tap_low_lower hold_low hold_low_bar vdd vss loop_filter_pass
Xhold_middle_p integral_p tap_middle hold_middle hold_middle_bar vdd vss loop_filter_pass
Xhold_high_p integral_p tap_high_upper hold_high hold_high_bar vdd vss loop_filter_pass
Xhold_low_n integral_n tap_low_upper hold_low hold_low_bar vdd vss loop_filter_pass
Xhold_middle_n integral_n tap_middle hold_middle hold_middle_bar vdd vss loop_filter_pass
Xhold_high_n integral_n tap_high_lower hold_high hold_high_bar vdd vss loop_filter_pass
.ends

* one side of the filter
* sized for a KVCO of 1.5 GHz/V, three times the loop's design point of 0.5 GHz/V. R is a third of its value there,
* and C1, C2, the ladder's conductance and the hold switches are three times theirs, so that Icp R KVCO, the zero,
* the third pole and the hold settling do not move
.subckt loop_filter_side out integral vss
Rzero out integral {866.7*rscale} $ zero at 0.68 MHz with C1, f_ugb 4 MHz at 10 uA and 1.5 GHz/V
Cintegral integral vss {270p*cscale} $ C1, 30 times C2 for 70 degrees of phase margin
Cripple out vss {9p*cscale} $ C2, third pole near 21 MHz
Cwire_integral integral vss {0.15f*wire*cscale} $ local wire load
.ends

* buffer input pair, degenerated
.subckt loop_filter_pair drain_plus drain_minus gate_plus gate_minus bias vss
Ntail_plus tail_plus bias vss vss nmos_lvt nfin=1 $ 5 uA, a quarter of Nbias
Ntail_minus tail_minus bias vss vss nmos_lvt nfin=1 $ matched to Ntail_plus
Rdegeneration tail_plus tail_minus {40k*rscale} $ 5 uA across 40 kohm holds the pair linear over +-0.1 V
Nplus drain_plus gate_plus tail_plus vss nmos_slvt nfin=4 $ 1.25 uA a fin (gmid_tt slvt), both pairs alike for a gain of one
Nminus drain_minus gate_minus tail_minus vss nmos_slvt nfin=4 $ matched to Nplus
Cwire_tail_plus tail_plus vss {0.15f*wire*cscale} $ local wire load
Cwire_tail_minus tail_minus vss {0.15f*wire*cscale} $ local wire load
.ends

* hold code decode, nor with its complement
.subckt loop_filter_nor a b y y_bar vdd vss
Np1 mid a vdd vdd pmos_lvt nfin=2 $ series pmos, twice the nmos
Np2 y b mid vdd pmos_lvt nfin=2 $ series pmos, twice the nmos
Nn1 y a vss vss nmos_lvt nfin=1 $ pull-down
Nn2 y b vss vss nmos_lvt nfin=1 $ pull-down
Ninvert_p y_bar y vdd vdd pmos_lvt nfin=2 $ drives the pass gates' other half
Ninvert_n y_bar y vss vss nmos_lvt nfin=2 $ drives the pass gates' other half
Cwire_mid mid vss {0.15f*wire*cscale} $ local wire load
Cwire_y y vss {0.15f*wire*cscale} $ local wire load
Cwire_y_bar y_bar vss {0.15f*wire*cscale} $ local wire load
.ends

* hold switch from a C1 node to its ladder tap
.subckt loop_filter_pass node tap on on_bar vdd vss
Npass_p node on_bar tap vdd pmos_slvt nfin=72 $ near 33 ohm with Npass_n, settles C1 in tens of ns
Npass_n node on tap vss nmos_slvt nfin=36 $ nmos side, completes the gate at the taps near mid-supply
.ends
