# H-bridge class-D stage sizing, cascode leg, away from the hand cut
# The cascode hand cut of design/hbridge_cascode.toml with both switches and both cascodes at wn 500 um and
# wp 1200 um, every other value equal. Its strap currents are measured at ff_cold as the second point of the
# sizing layer's scaling test (tests/cases/currents_cascode_w1200_500_ff_cold.toml), so it has no [layout] table.
run = "hand sizing, cascode first cut, switches and cascodes at wn 500 um and wp 1200 um"

[leg]
style = "cascode"

[device]
length_um = 0.13
finger_max_um = 10.0

# rail-side switches, driven by the chains
[switch]
wn_um = 500.0
wp_um = 1200.0

[chains]
stages = 3
first_wn_um = 30.0

# P/N width ratio of every stage, input first; the last entry is beta_pu
[chains.pull_up]
ratios = [5.0, 2.0, 1.5]

# the last entry is beta_pd
[chains.pull_down]
ratios = [1.0, 1.5, 2.5]

# cascodes at the switch nodes, their gate bias and the bias decoupling
[cascode]
wn_um = 500.0
wp_um = 1200.0
vbp = 0.23
vbn = 0.98
decap_wp_um = 1000.0
decap_wn_um = 1000.0
decap_l_um = 2.0
