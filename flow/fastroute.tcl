# Global routing capacity of each layer
# met1 carries the rails and the pins' access, so global routing leaves half of it to the
# detailed router: at the kit's 0.2 on every layer, the first routing pass left 13,674
# violations, most of them met1 shorts; at 0.5 it left 7,668 and routing ended in a third
# of the time. met2 is kept 40% free, the upper layers as the kit sets them.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
