# Global routing for rowramp_trim (flow/config.mk: FASTROUTE_TCL). The platform reserves 5% of each layer; with the
# tracks of flow/make_tracks.tcl a 30% reserve keeps the global routes spread enough that the detailed router
# converges quickly. The block is small and sparse, so the reserve costs nothing.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
