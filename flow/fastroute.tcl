# ---------------------------------------------------------------------------
# fastroute.tcl  global-route layers and capacity for sar_ctrl
# ---------------------------------------------------------------------------
# A third of each layer's capacity is held back (the platform holds 5 %), so the detailed router
# finds room at the first pass on a small, pin-dense die.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
