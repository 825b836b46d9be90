# Held nets stop the repair steps from buffering or unbuffering the netlist. Instances are left
# free, because global_connect skips the supply pins of a held instance.
set_dont_touch [get_nets *]
