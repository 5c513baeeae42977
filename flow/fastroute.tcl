# Global routing capacity of each layer
# met1 carries the rails and the pins' access, so global routing leaves half of it to the
# detailed router: at the kit's 0.2 on every layer, the first routing pass left 13,674
# violations, most of them met1 shorts; at 0.5 it left 7,668 and routing ended in a third
# of the time. met2 is kept 40% free, the upper layers as the kit sets them.
source $::env(PLATFORM_DIR)/fastroute.tcl
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.4
