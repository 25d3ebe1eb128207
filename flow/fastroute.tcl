# lo_ctrl on ihp-sg13g2: global routing with a layer adjustment of 0.3 on Metal2 to Metal5 (signoff's closing
# notes: with it and flow/make_tracks.tcl, routing took a third of the time).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
