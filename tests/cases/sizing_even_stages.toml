# Sizing with an even stage count, which the netlist writer must refuse
[device]
length_um = 0.13
finger_max_um = 10.0

[switch]
wn_um = 400.0
wp_um = 1000.0

[chains]
stages = 4
first_wn_um = 2.0

[chains.pull_up]
ratios = [2.0, 2.0, 2.0, 4.0]

[chains.pull_down]
ratios = [2.0, 2.0, 2.0, 0.5]
