# Global routing for sar_ctrl: signal routing on Metal2..Metal5 (the platform's layers), with 30 %
# of each layer's capacity held back (the platform uses 5 %), so the detailed router finds
# room at the first pass on a small, pin-dense die.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
