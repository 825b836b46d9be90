[widths]
INV_X1 = 3
FA_HYB22_X1 = { sites = 20, placement = 21 }
