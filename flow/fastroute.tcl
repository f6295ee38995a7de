# ------------------------------------------------------------------------------
# fastroute.tcl    global routing layers and capacity
# ------------------------------------------------------------------------------

# Every pin is on Metal1 and lands on Metal2 through Via1, so detailed routing
# mends its conflicts on Metal2 around the pins. Global routing holds back
# 95 % of Metal2 to keep it for those landings and sends the long vertical
# runs to Metal4. The other layers keep 20 to 40 %, against the platform's 5 %.
set_global_routing_layer_adjustment Metal2 0.95
set_global_routing_layer_adjustment Metal3 0.4
set_global_routing_layer_adjustment Metal4 0.2
set_global_routing_layer_adjustment Metal5 0.2

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
