[widths]
INV_X1 = 3
TAP = = 2
