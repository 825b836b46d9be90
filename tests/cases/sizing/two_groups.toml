cell = "FA_HYB22_X1"

[start]
nmos = 0.50
pmos = 0.74

[ladder]
first = [22, 19]
sites = 1
placements = 1

[groups]
INA = ["MINAN", "MINAP"]
PASS = ["MP3", "MN3", "MINAP"]

[[candidate]]
name = "start"
