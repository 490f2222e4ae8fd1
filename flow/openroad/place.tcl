# Pins, placement (global, detailed), fill. Fill goes in before routing: the fill cells carry the
# rails, which the router must see.
stage pins
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 1.38

stage global_placement
set_placement_padding -global -left 0 -right 1
global_placement -density 0.6 -skip_io
# pins again, now next to the cells they connect to
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 1.38
stage detailed_placement
detailed_placement
optimize_mirroring
check_placement -verbose
stage fill
filler_placement $FILLERS
# the fill cells carry the rails: their supply pins join the supply nets
global_connect
check_placement -verbose
