# Area calibration sizing cascode_fit_short, one of the cascode sizings the cascode area formula is
# fitted on: cascodes narrower than their switches, with wide driver columns
run = "area calibration, cascode_fit_short"

[leg]
style = "cascode"

[device]
length_um = 0.13
finger_max_um = 10.0

# rail-side switches, driven by the chains
[switch]
wn_um = 1100.0
wp_um = 2600.0

[chains]
stages = 3
first_wn_um = 32.0

# P/N width ratio of every stage, input first; the last entry is beta_pu
[chains.pull_up]
ratios = [6.0, 1.5, 2.0]

# the last entry is beta_pd
[chains.pull_down]
ratios = [0.75, 2.0, 2.0]

# cascodes at the switch nodes, their gate bias and the bias decoupling
[cascode]
wn_um = 800.0
wp_um = 1560.0
vbp = 0.23
vbn = 0.98
decap_wp_um = 750.0
decap_wn_um = 750.0
decap_l_um = 2.0

# Design currents of design/hbridge_cascode.toml that size the layout's metal and vias, in mA, but for the
# bias and decoupling currents at the end
[layout]
# VDDA and VSSA peak at 298 mA and 173 mA, of which the inner nets' charge is the largest part
vdd_switch_ma = 330
vss_switch_ma = 190
# rail-side channel currents peak at 261 mA (PMOS) and 163 mA (NMOS); the cascodes carry the same
pmos_switch_device_ma = 290
nmos_switch_device_ma = 170
# saturation current per um of gate width at ff_cold, Vgs = Vds = 1.32 V (ngspice)
nmos_ma_per_um = 0.78
pmos_ma_per_um = 0.36
# rail-side PMOS n-well on VDDD 17.6 mA, rail-side NMOS substrate 9.6 mA
well_ma = 20
substrate_ma = 12
# PMOS cascode n-well on PSx 28.7 mA, NMOS cascode isolated p-well on NSx 14.0 mA
cascode_well_ma = 32
isolated_well_ma = 16
# bias and decoupling currents moved from the hand cut's, so that the fit sees other bias bus and tap
# strip heights
vbp_ma = 90
vbn_ma = 60
decap_p_ma = 24
decap_n_ma = 45
