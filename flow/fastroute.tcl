# Global routing layers. With the phase search in, a reserve of 20 % left 15 overflows on the first route at a core
# utilisation of 38 % and 19 at 32 %, so the reserve is 15 %.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.15

# Leave room on met1 and met2, where every cell pin is reached, so that the global router moves long wires up
set_global_routing_layer_adjustment met1 0.9
set_global_routing_layer_adjustment met2 0.5

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
