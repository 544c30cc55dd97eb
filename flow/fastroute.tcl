# Global routing layers
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2

# Leave room on met1 and met2, where every cell pin is reached, so that the global router moves long wires up
set_global_routing_layer_adjustment met1 0.9
set_global_routing_layer_adjustment met2 0.5

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
