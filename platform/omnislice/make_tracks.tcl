source $::env(PLATFORM_DIR)/slice.tcl

# Tracks are laid from the die origin, so each offset is taken from the core origin instead,
# which keeps the horizontal tracks symmetric in every row and the vertical ones on site centres.
proc slice_track_offset { die_min core_min first pitch } {
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  set pitch_dbu [expr { round($pitch * $dbu) }]
  set offset [expr { ($core_min - $die_min + round($first * $dbu)) % $pitch_dbu }]
  return [expr { double($offset) / $dbu }]
}

set slice_die [[ord::get_db_block] getDieArea]
set slice_core [[ord::get_db_block] getCoreArea]
set slice_x_offset [slice_track_offset [$slice_die xMin] [$slice_core xMin] \
  $slice_vertical_first $slice_vertical_pitch]
set slice_y_offset [slice_track_offset [$slice_die yMin] [$slice_core yMin] \
  $slice_horizontal_first $slice_horizontal_pitch]

# TEMPLATE LAYERS
foreach layer [concat $slice_horizontal_layers $slice_vertical_layers] {
  make_tracks $layer \
    -x_offset $slice_x_offset -x_pitch $slice_vertical_pitch \
    -y_offset $slice_y_offset -y_pitch $slice_horizontal_pitch
}

# TOP METALS, KIT PITCH
make_tracks TopMetal1
make_tracks TopMetal2
