# width given as a fraction of a site
[widths]
INV_X1 = 2.5
