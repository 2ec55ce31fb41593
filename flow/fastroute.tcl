# Global routing layers and their capacity. Metal2 keeps most of its tracks for pin access,
# and the upper layers take the long wires, which more than halves detailed routing's work.
set_global_routing_layer_adjustment Metal2 0.9
set_global_routing_layer_adjustment Metal3 0.7
set_global_routing_layer_adjustment Metal4 0.4
set_global_routing_layer_adjustment Metal5 0.4
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
