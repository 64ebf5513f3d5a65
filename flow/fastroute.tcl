# Global routing layers for the logic
# M2 and M3 carry the pin access of every cell, and the asynchronous-reset
# flops (DFFASRHQNx1, 40 % of the area) block most M2 tracks over themselves
# and hold RESETN and SETN on M2. The global router is kept mostly off M2 and
# M3 so that the detailed router is not left to untangle M2 around the pins.
set_global_routing_layer_adjustment M2 0.7
set_global_routing_layer_adjustment M3 0.5
set_global_routing_layer_adjustment M4-$::env(MAX_ROUTING_LAYER) 0.25
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
