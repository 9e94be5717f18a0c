# Small cascode sizing with one-stage chains, for the netlist writer's structure tests and the bias of the
# ideal-gate cascode stand-ins
run = "cascode structure case"

[leg]
style = "cascode"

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

[cascode]
wn_um = 15.0
wp_um = 25.0
vbp = 0.25
vbn = 0.95
decap_wp_um = 20.0
decap_wn_um = 10.0
decap_l_um = 1.0
