# Layer adjustment 0.3 in place of the platform's 0.05. With the tracks of
# make_tracks.tcl it shortens detailed routing on this kit.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
