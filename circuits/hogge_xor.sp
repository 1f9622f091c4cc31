.subckt hogge_xor ap an bp bn bias yp yn vdd vss

* bias mirror
Nbias bias bias vss vss nmos_lvt nfin=8 $ 2.5 uA a fin at 20 uA, as in the latch
Ntail_a tail_a bias vss vss nmos_lvt nfin=176 $ ratio 22, half of the latch tail
Ntail_b tail_b bias vss vss nmos_lvt nfin=176 $ matched to Ntail_a

* two quads share the loads with a and b swapped between levels, so both inputs see the same delay

* quad with a on the lower level
Nlower_ap upper_ap ap tail_a vss nmos_lvt nfin=64 $ latch clock pair at half current, lvt so the tail keeps its vds at 0.665 V
Nlower_an upper_an an tail_a vss nmos_lvt nfin=64 $ matched to Nlower_ap
Nupper_ap_bp yp bp upper_ap vss nmos_slvt nfin=32 $ latch track pair at half current, 14 uA a fin
Nupper_ap_bn yn bn upper_ap vss nmos_slvt nfin=32 $ matched upper device
Nupper_an_bp yn bp upper_an vss nmos_slvt nfin=32 $ matched upper device
Nupper_an_bn yp bn upper_an vss nmos_slvt nfin=32 $ matched upper device

* quad with b on the lower level
Nlower_bp upper_bp bp tail_b vss nmos_lvt nfin=64 $ mirror of Nlower_ap
Nlower_bn upper_bn bn tail_b vss nmos_lvt nfin=64 $ mirror of Nlower_an
Nupper_bp_ap yp ap upper_bp vss nmos_slvt nfin=32 $ mirror of Nupper_ap_bp
Nupper_bp_an yn an upper_bp vss nmos_slvt nfin=32 $ mirror of Nupper_ap_bn
Nupper_bn_ap yn ap upper_bn vss nmos_slvt nfin=32 $ mirror of Nupper_an_bp
Nupper_bn_an yp an upper_bn vss nmos_slvt nfin=32 $ mirror of Nupper_an_bn

* loads
Rload_p vdd yp {500*rscale} $ 0.78 mA gives 0.39 V, still above 0.3 V at the fast corner
Rload_n vdd yn {500*rscale} $ matched to Rload_p

* wire
Cwire_tail_a tail_a vss {0.15f*wire*cscale} $ local net
Cwire_tail_b tail_b vss {0.15f*wire*cscale} $ local net
Cwire_upper_ap upper_ap vss {0.15f*wire*cscale} $ local net
Cwire_upper_an upper_an vss {0.15f*wire*cscale} $ local net
Cwire_upper_bp upper_bp vss {0.15f*wire*cscale} $ local net
Cwire_upper_bn upper_bn vss {0.15f*wire*cscale} $ local net
.ends
