[INV_X1]
bound = 548
rlimit = 1200
sites = 3
placement = 3
attempt = 1
placement_hash = "0123456789abcdef"
phases = [
  "A along 10 20 30 40",
  "Y sideways 10 20 30 40",
]
