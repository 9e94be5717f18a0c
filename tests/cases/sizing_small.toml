# Small sizing with one-stage chains, for the netlist writer's structure tests
[device]
length_um = 0.13
finger_max_um = 5.0

[switch]
wn_um = 12.0
wp_um = 24.0

[chains]
stages = 1
first_wn_um = 1.0

[chains.pull_up]
ratios = [4.0]

[chains.pull_down]
ratios = [0.5]
