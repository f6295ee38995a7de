# ------------------------------------------------------------------------------
# fastroute.tcl    global routing layers and capacity
# ------------------------------------------------------------------------------

# Global routing holds back 30 % of every layer, against the platform's 5 %,
# so detailed routing starts with fewer conflicts to mend
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
