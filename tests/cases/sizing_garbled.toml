# Sizing file cut off mid-table, which the netlist writer must refuse
[device]
length_um = 0.13
finger_max_um = 10.0

[switch
wn_um = 400.0
