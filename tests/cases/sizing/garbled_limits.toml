kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "hyb_delay_tt"
figure = "paper_hyb.delay_max_ps"
max = 220 ps
