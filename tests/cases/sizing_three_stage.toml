# Three-stage sizing with round widths, for the driver term against a hand sum
# Both chains taper by exactly 2: pull-up 3, 6, 12 um onto 24 um, pull-down 2, 4, 8 um onto 16 um.
run = "test case"

[device]
length_um = 0.13
finger_max_um = 10.0

[switch]
wn_um = 16.0
wp_um = 24.0

[chains]
stages = 3
first_wn_um = 1.0

[chains.pull_up]
ratios = [2.0, 1.0, 3.0]

[chains.pull_down]
ratios = [1.0, 1.0, 3.0]
