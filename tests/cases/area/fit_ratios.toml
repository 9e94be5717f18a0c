# Area calibration sizing fit_ratios, one of the sizings the area formula is fitted on
# Written by rimdrive.space.Space.sizing_text with the other tables of design/hbridge.toml.
run = "area calibration, fit_ratios"

[device]
length_um = 0.13
finger_max_um = 10.0

[switch]
wn_um = 560.0
wp_um = 700.0

[chains]
stages = 3
first_wn_um = 7.0

# P/N width ratio of every stage, input first; the last entry is beta_pu
[chains.pull_up]
ratios = [6.0, 0.5, 3.0]

# the last entry is beta_pd
[chains.pull_down]
ratios = [2.0, 4.0, 1.0]

# design currents of the layout's straps, in mA
[layout]
# This [layout] table is written by rimdrive variants from design/hbridge.toml
# Largest RMS and peak over tt, ss_hot, ff_cold, sf, fs, the periodic bench and the stream's pattern parts, raised by
# 10% and rounded up to 0.5 mA (0.005 mA/um for the drivers); pin figures from the extraction, the others carried from
# the schematic by the ratio of extracted to schematic pin figures, never below 1: pmos_switch_device_ma and well_ma
# by VDDA/VDDB; nmos_switch_device_ma and substrate_ma by VSSA/VSSB; gate_p_ma and gate_n_ma by the larger of VDDD and
# VSS; pmos_ma_per_um by VDDD; nmos_ma_per_um by VSS
# Design currents of design/hbridge.toml scaled to this sizing's widths by rimdrive.space. The charge
# part of each follows the widths it charges, and the load part is kept.
run = "rimdrive currents probe --design design/hbridge.toml --jobs 4 --run-dir build/currents/single --extracted build/d78809d/merged_single.spice on the code of commit 5aa0591, extracted netlist build/d78809d/merged_single.spice; tabled by rimdrive currents table --report build/currents/single/currents.toml --margin 0.1"
load_ma = {rms = 47.5, peak = 66.5}                      # load current i(vload), not a strap
vdd_switch_ma = {rms = 35.5, peak = 140.0}               # VDDA, VDDB source pins: supply plates and TopVia1
vss_switch_ma = {rms = 37.5, peak = 165.5}               # VSSA, VSSB source pins
output_ma = {rms = 47.5, peak = 66.5}                    # OUTA, OUTB: output plate
vddd_ma = {rms = 28.0, peak = 92.0}                      # VDDD pin: VDDD straps
vss_ma = {rms = 31.0, peak = 103.5}                      # VSS pin: VSS spine
pmos_switch_device_ma = {rms = 35.5, peak = 140.0}       # one leg's rail-side PMOS switch
nmos_switch_device_ma = {rms = 37.5, peak = 165.5}       # one leg's rail-side NMOS switch
gate_p_ma = {rms = 10.5, peak = 47.5}                    # gates of one leg's PMOS switch (GPx)
gate_n_ma = {rms = 8.5, peak = 31.0}                     # gates of one leg's NMOS switch (GNx)
pmos_ma_per_um = {rms = 0.050, peak = 0.350}             # PMOS driver drain, per um of its width
nmos_ma_per_um = {rms = 0.115, peak = 0.770}             # NMOS driver drain, per um of its width
well_ma = {rms = 2.0, peak = 13.0}                       # PMOS switch n-well tie to VDDD
substrate_ma = {rms = 2.0, peak = 10.0}                  # NMOS switch substrate tie to VSS
