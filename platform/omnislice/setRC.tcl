# Per micron of a minimum-width wire at the nominal corner, from the sheet and via resistances
# of the kit's Magic extraction rules, and area, both fringes and one neighbour on the next track
# for the capacitance. Units are the Liberty's, kohm and pF.

# ROUTING LAYERS
set_layer_rc -layer Metal1 -resistance 6.875E-04 -capacitance 2.263E-04
set_layer_rc -layer Metal2 -resistance 4.400E-04 -capacitance 2.392E-04
set_layer_rc -layer Metal3 -resistance 4.400E-04 -capacitance 2.804E-04
set_layer_rc -layer Metal4 -resistance 4.400E-04 -capacitance 2.343E-04
set_layer_rc -layer Metal5 -resistance 4.400E-04 -capacitance 2.769E-04

# ESTIMATES BEFORE ROUTING
set_wire_rc -signal -layers {Metal2 Metal3}
set_wire_rc -clock -layers {Metal4 Metal5}

# VIAS
set_layer_rc -via Via1 -resistance 9.0E-03
set_layer_rc -via Via2 -resistance 9.0E-03
set_layer_rc -via Via3 -resistance 9.0E-03
set_layer_rc -via Via4 -resistance 9.0E-03
set_layer_rc -via TopVia1 -resistance 2.2E-03
set_layer_rc -via TopVia2 -resistance 1.1E-03
