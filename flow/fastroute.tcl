# ============================================================================
# fastroute.tcl  Global routing layers and capacity
# ============================================================================

# Each layer keeps 30% of its tracks free, against the platform's 5%, so
# that the detailed router finds room on the tracks of make_tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
