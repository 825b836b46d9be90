[INV_X1]
rlimit = 1200
sites = 3
placement = 3
attempt = 1
placement_hash = "0123456789abcdef"
phases = []
