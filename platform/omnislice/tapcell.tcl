source $::env(PLATFORM_DIR)/slice.tcl

# TAP is also the endcap, so every row starts and ends on a tap and no pMOS sits near an
# open row end. The checkerboard alternates between neighbouring rows, which puts a tap
# every spacing_sites along each pair of rows that share a well.
cut_rows
tapcell \
  -tapcell_master TAP \
  -endcap_master TAP \
  -distance [expr { $slice_tap_spacing_sites * $slice_site_width }] \
  -tap_prefix TAP_ \
  -endcap_prefix ENDCAP_
