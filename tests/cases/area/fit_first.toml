# Area calibration sizing fit_first, one of the sizings the area formula is fitted on
# Written by rimdrive.space.Space.sizing_text with the other tables of design/hbridge.toml.
run = "area calibration, fit_first"

[device]
length_um = 0.13
finger_max_um = 10.0

[switch]
wn_um = 440.0
wp_um = 900.0

[chains]
stages = 3
first_wn_um = 14.0

# P/N width ratio of every stage, input first; the last entry is beta_pu
[chains.pull_up]
ratios = [2.0, 3.0, 1.0]

# the last entry is beta_pd
[chains.pull_down]
ratios = [1.5, 1.0, 3.0]

# Peak currents that size the layout's metal and vias, in mA
[layout]
# Peak VDDA and VSSA currents at ff_cold are 106 mA and 90 mA in the extracted periodic bench (signoff
# run of commit 9f052a0), above the 61 mA load current, because the turning-on switch's gate charge and the
# wiring capacitance between the plates return through the source pins. They size the plates and TopVia1.
vdd_switch_ma = 115
vss_switch_ma = 95
# The switches' own source currents peak at 103 mA (PMOS) and 80 mA (NMOS) on the schematic bench at
# ff_cold (commit 440f15c), with no wiring capacitance. They size the finger stripes and their cuts.
pmos_switch_device_ma = 110
nmos_switch_device_ma = 85
# saturation current per um of gate width at ff_cold, Vgs = Vds = 1.32 V (ngspice); the gate buses and the
# VDDD and VSS straps carry the last driver stages at saturation
nmos_ma_per_um = 0.78
pmos_ma_per_um = 0.36
# PMOS switch n-well tie, 15 mA peak on the schematic periodic bench at ff_cold, switch bulk on its own source
well_ma = 20
# NMOS switch substrate tie, 6.8 mA peak on the schematic periodic bench at ff_cold, switch bulk on its own source
substrate_ma = 10
