# Global routing layers and their capacity adjustment of 0.3 (signoff help closing, ihp-sg13g2; the platform's is 0.05).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
