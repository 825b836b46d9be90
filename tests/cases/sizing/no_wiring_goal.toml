kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "hyb_delay_tt"
figure = "paper_hyb.delay_max_ps"
max = 220
corners = ["tt"]

[[goal]]
figure = "FA_HYB22_X1.area_um2"
max = 46.369
