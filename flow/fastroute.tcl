# the platform's settings, with M2 and M3 cut to 40 % of their tracks in global routing, which moves wiring up to
# M4 and M5 and leaves the detailed router fewer end-of-line violations on M2 to clear
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25
set_global_routing_layer_adjustment M2-M3 0.6
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
