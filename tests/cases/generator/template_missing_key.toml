# Omnislice bit-slice template. Lengths in um; kit rule values are never given here.

[kit]
name = "ihp-sg13g2"
# the DRC deck's table first; the PCell table adds M2.c1, which the deck's table lacks
rule_table = ["libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
              "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"]
layer_map = "libs.tech/klayout/tech/sg13g2.lyp"
extraction = "libs.tech/magic/ihp-sg13g2-extract.tech"
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
gate_length = 0.13

[site]
name = "SliceSite"
width = 0.48
height = 4.20
class = "CORE"
symmetry = "Y"

# TRACKS
[tracks.horizontal]            # Metal1, Metal3, Metal5
layers = ["Metal1", "Metal3", "Metal5"]
first = 0.21
count = 10

[tracks.vertical]              # Metal2, Metal4, on site centres
layers = ["Metal2", "Metal4"]
pitch = 0.48
first = 0.24

# SUPPLY RAILS
[rails]
layer = "Metal1"
width = 0.44                   # centred on the bottom (VSS) and top (VDD) edges

# WELLS AND IMPLANTS
[nwell]
bottom = 2.10
top = 4.59
side_overhang = 0.24

[psd]
bottom = 2.10
top = 4.02
side_overhang = 0.07

# DEVICE BANDS
[bands]
nmos = [0.48, 1.79]
pmos = [2.41, 3.72]

# KEEP-OUTS FROM THE LEFT AND RIGHT EDGES
[keepout]
activ = 0.11
gatpoly = 0.09
metal1 = 0.10
metal2 = 0.10
top_bottom_signal_metal = true  # no signal metal reaches the top or bottom edge

# TAP
[tap]
sites = 2
ntap = [4.05, 4.35]
ptap = [-0.15, 0.15]
ptap_psd = [-0.18, 0.18]
ptap_psd_overhang = 0.07
spacing_sites = 40             # along each pair of rows that share a well

# CARRY PINS
[carry]
layer = "Metal2"
ci_site = 1
co_site = 2
width = 0.20
length = 0.80
centre = 2.10
