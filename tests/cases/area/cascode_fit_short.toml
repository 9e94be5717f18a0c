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

# design currents of the layout's straps, in mA
[layout]
# This [layout] table is written by rimdrive variants from design/hbridge_cascode.toml
# Largest RMS and peak over tt, ss_hot, ff_cold, sf, fs, the periodic bench and the stream's pattern parts, raised by
# 10% and rounded up to 0.5 mA (0.005 mA/um for the drivers); pin figures from the extraction, the others carried from
# the schematic by the ratio of extracted to schematic pin figures, never below 1: pmos_switch_device_ma, well_ma and
# cascode_well_ma by VDDA/VDDB; nmos_switch_device_ma, substrate_ma and isolated_well_ma by VSSA/VSSB; gate_p_ma and
# gate_n_ma by the larger of VDDD and VSS; pmos_ma_per_um by VDDD; nmos_ma_per_um by VSS; vbp_ma and decap_p_ma by the
# VBP bias source; vbn_ma and decap_n_ma by the VBN bias source
# Design currents of design/hbridge_cascode.toml scaled to this sizing's widths by rimdrive.space. The charge
# part of each follows the widths it charges, and the load part is kept.
run = "rimdrive currents probe --design design/hbridge_cascode.toml --jobs 4 --run-dir build/currents/cascode --extracted build/d78809d/merged_cascode.spice on the code of commit 5aa0591, extracted netlist build/d78809d/merged_cascode.spice; tabled by rimdrive currents table --report build/currents/cascode/currents.toml --margin 0.1"
load_ma = {rms = 46.5, peak = 65.5}                      # load current i(vload), not a strap
vdd_switch_ma = {rms = 52.0, peak = 308.0}               # VDDA, VDDB source pins: supply plates and TopVia1
vss_switch_ma = {rms = 48.5, peak = 207.0}               # VSSA, VSSB source pins
output_ma = {rms = 46.5, peak = 65.5}                    # OUTA, OUTB: output plate
vddd_ma = {rms = 91.5, peak = 328.0}                     # VDDD pin: VDDD straps
vss_ma = {rms = 85.5, peak = 278.5}                      # VSS pin: VSS spine
pmos_switch_device_ma = {rms = 55.5, peak = 353.0}       # one leg's rail-side PMOS switch
nmos_switch_device_ma = {rms = 48.5, peak = 223.5}       # one leg's rail-side NMOS switch
gate_p_ma = {rms = 40.5, peak = 195.0}                   # gates of one leg's PMOS switch (GPx)
gate_n_ma = {rms = 16.5, peak = 68.5}                    # gates of one leg's NMOS switch (GNx)
pmos_ma_per_um = {rms = 0.060, peak = 0.355}             # PMOS driver drain, per um of its width
nmos_ma_per_um = {rms = 0.155, peak = 0.825}             # NMOS driver drain, per um of its width
well_ma = {rms = 4.0, peak = 26.0}                       # PMOS switch n-well tie to VDDD
substrate_ma = {rms = 2.0, peak = 14.0}                  # NMOS switch substrate tie to VSS
cascode_well_ma = {rms = 4.0, peak = 48.5}               # PMOS cascode n-well on PSx
isolated_well_ma = {rms = 2.0, peak = 17.0}              # NMOS cascode isolated p-well on NSx
vbp_ma = {rms = 17.5, peak = 107.5}                      # gate of one leg's PMOS cascode
vbn_ma = {rms = 10.5, peak = 83.0}                       # gate of one leg's NMOS cascode
decap_p_ma = {rms = 9.5, peak = 88.5}                    # gate of the VBP decoupling
decap_n_ma = {rms = 10.0, peak = 79.0}                   # gate of the VBN decoupling
