# Characterisation of the hand-sized switches

`rimdrive characterise` measures the parameters of the loss model on the devices of `design/hbridge.toml` at every
corner of the specification, and `rimdrive compare` evaluates the model with them beside the simulation of the
same sizing. This page reports the run `rimdrive characterise at commit 597aff1`, made by `make compare` inside
`bash .ci/run` on a clean clone of that commit, and the comparison table of the same CI run, whose extracted column
comes from the `signoff run` just before it.

## Benches

Every bench is one ngspice process on one thread in its own run folder under build/characterise/, with the corner's
model section, temperature and vdd. The switch decks instantiate the sized switches (400 um NMOS in 40 fingers,
1000 um PMOS in 100 fingers) and one 10 um finger of each kind.

| Figure | Bench | Conditions |
|---|---|---|
| R_on | benches/switch_dc.sp | gate at the rail, Vds = 50 mV, operating point |
| R_on by slope | benches/switch_dc.sp | least-squares slope of Vds from -50 mV to 50 mV in 5 mV steps |
| Idsat per um | benches/switch_dc.sp | one 10 um finger, Vgs = Vds = 1.2 V, and again at the corner's vdd |
| C_p | benches/switch_ac.sp | off switch, drain driven, admittance at 800 MHz at 0, 1/4, 1/2, 3/4 and 1 of vdd, averaged by Simpson's rule |
| gate capacitance per um | benches/switch_ac.sp | drain and source on the source rail, gate driven, the same five points |
| edge time, tau | benches/periodic.sp on the schematic | mean 10-90% time of the worst rise and fall of both legs, tau = 2 pi f t / 0.8 |

The average of C(V) over the swing is the charge that the node takes from 0 V to vdd, divided by vdd, which is the
capacitance that sets the capacitance loss. The drain capacitance per um that the driver term uses is C_p of each
switch over its width.

## Results

| Figure | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|
| NMOS R_on, ohm | 1.552 | 2.336 | 1.244 | 1.583 | 1.548 |
| NMOS R_on by slope, ohm | 1.498 | 2.229 | 1.215 | 1.524 | 1.500 |
| PMOS R_on, ohm | 2.104 | 3.085 | 1.399 | 1.890 | 2.273 |
| PMOS R_on by slope, ohm | 2.039 | 2.961 | 1.362 | 1.832 | 2.199 |
| R_on per leg (mean), ohm | 1.828 | 2.711 | 1.321 | 1.736 | 1.910 |
| C_p per leg, pF | 0.718 | 0.743 | 0.700 | 0.717 | 0.719 |
| NMOS gate, fF/um | 1.280 | 1.190 | 1.379 | 1.251 | 1.314 |
| PMOS gate, fF/um | 1.222 | 1.146 | 1.306 | 1.255 | 1.193 |
| NMOS Idsat at 1.2 V, uA/um | 479.2 | 343.6 | 615.4 | 427.5 | 528.2 |
| PMOS Idsat at 1.2 V, uA/um | 203.1 | 151.7 | 275.4 | 230.1 | 181.3 |
| NMOS Idsat at the corner's vdd, uA/um | 479.2 | 264.0 | 779.2 | 427.5 | 528.2 |
| PMOS Idsat at the corner's vdd, uA/um | 203.1 | 113.3 | 354.2 | 230.1 | 181.3 |
| mean edge, ps | 17.97 | 31.44 | 12.23 | 17.38 | 18.61 |
| tau, pi rad | 0.0359 | 0.0629 | 0.0245 | 0.0348 | 0.0372 |

The two R_on methods agree within 3.6% at every corner. The chord at 50 mV is the higher one, because the
channel conductance falls as Vds grows. The NMOS switch has 0.62 ohm mm at tt, less than the 0.73 ohm mm of the
architecture's budget, and the PMOS switch 2.10 ohm mm against 1.98. At tt the saturation currents lie within the
range of the SG13G2 Process Specification, sections 2.1 and 2.2 (IDSN013 380 to 600 uA/um with the target 480,
IDSP013 170 to 270 uA/um with the target 215, both at Vgs = Vds = 1.2 V on W x L = 10 x 0.13 um). The ff_cold values
at 1.32 V match the 0.78 and 0.36 mA/um that the [layout] table of the sizing file takes for its gate buses.

## Checks

| Check | Result at tt | Test |
|---|---|---|
| R_on by the two methods within 5% | 3.5% (NMOS), 3.1% (PMOS) | `tests/test_characterise.py` |
| Idsat within the process specification's range and 10% of its target | 479.2 against 480, 203.1 against 215 | `tests/test_characterise.py` |
| C_p and gate capacitance within 5% of a 1 mA constant-current charge across the swing (tests/cases/switch_charge.sp) | 0.1% (nodes), 1.5% (gates) | `tests/test_characterise.py` |

## Model against simulation

`rimdrive compare` evaluates the model for the bridge at D = pi/2 with these parameters and with the driver term
from the stage widths of the sizing file. The schematic column is the periodic run of the characterisation, and the
extracted column is signoff's run on the capacitance-only extraction. The simulated conduction loss is the switch
channel dissipation while a switch has at most 20% of vdd across it (p_switch_on_mw of the periodic bench), and the
simulated edge loss is the rest of the channel dissipation (p_switch_edge_mw), which holds both the overlap and the
capacitance loss. The table below gives tt and ss_hot of the CI run of commit 597aff1, and CI prints all five
corners.

| Corner | Figure | Model | Schematic | Extracted |
|---|---|---|---|---|
| tt | pout_dbm | 15.50 | 15.47 | 15.47 |
| tt | eta_drain_pct | 83.8 | 83.6 | 80.9 |
| tt | eta_total_pct | 72.0 | 68.3 | 64.7 (flagged) |
| tt | conduction loss, mW | 5.21 | 5.43 | 5.44 |
| tt | edge loss, mW | 1.65 | 2.27 | 3.69 |
| tt | driver power, mW | 6.94 | 9.41 | 10.89 |
| ss_hot | pout_dbm | 14.06 | 13.94 | 13.89 |
| ss_hot | eta_drain_pct | 78.5 | 78.5 | 76.4 |
| ss_hot | eta_total_pct | 67.4 | 64.0 | 60.3 (flagged) |
| ss_hot | conduction loss, mW | 5.57 | 5.85 | 5.85 |
| ss_hot | edge loss, mW | 1.39 | 1.47 | 2.24 |
| ss_hot | driver power, mW | 5.33 | 7.14 | 8.54 |

The output power agrees within 0.12 dB of the schematic and 0.17 dB of the extraction, the drain efficiency within
0.7 points of the schematic and the conduction loss within 5% of it, at every corner. The drain supply loss
(p_drain_loss_mw, the VDDA and VDDB power less the load power) agrees with the model within 0.4 mW on the
schematic. The channel's edge dissipation is higher than the model's capacitance loss at every corner (1.37 times at
tt, 1.06 times at ss_hot, 1.55 times at ff_cold). The gate edges of the switches couple charge into the node
through their gate-drain capacitance, which the node overshoot past the rail shows (67 mV at tt on the schematic),
and that charge comes from VDDD but is dissipated in the switch channels. The extraction adds 3.6 pF of wiring
capacitance (the hbridge.wiring_fF figure of the same signoff run), so its edge loss and driver power rise further
and its drain efficiency falls 2.1 to 3.6 points below the model.

The total efficiency is flagged at every corner of the extraction, 7.1 to 7.6 points above it, and lies 3.4 to 4.1
points above the schematic. The driver term counts every gate and drain once at its charge-equivalent capacitance,
and at tt the simulated VDDD power is 1.36 times that on the schematic and 1.57 times on the extraction. A hand
estimate puts most of the schematic's excess in the Miller charge. The gate-drain capacitance of every driven stage
and switch sees twice the swing, and the 0.36 fF/um of the SG13G2 Process Specification (CMILLERN, section 2.1)
over the 4,212 um of driven gate of both legs adds about 1.5 pF to the 6.0 pF of the sum, against the 8.2 pF that
the simulated VDDD power implies. The rest, about 0.6 pF, is left to the crowbar current of the chain stages, which
this run did not measure apart. The extracted wiring capacitance is not in the model at all. The flag stays printed
until the driver term takes the Miller charge and the estimated wiring capacitance (design review R15).

## Cascode leg

In a cascode sizing (`[leg] style = "cascode"`) each side of a leg is a rail-side switch in series with a
cascode, and the two meet on an inner net, PSx on the pull-up side and NSx on the pull-down side (design note,
section Cascode leg). `rimdrive characterise` runs the switch benches above on the rail-side switches, gives the
periodic bench the sizing file so that the block gets its bias, and measures the figures below as well. The loss
model takes the series R_on of each side and a term of its own for the inner nets (model guide, section Cascode
leg).

| Figure | Bench | Conditions |
|---|---|---|
| cascode R_on | benches/cascode_dc.sp | gate at its bias (vbp or vbn), source and bulk on the rail, Vds = 50 mV, operating point |
| stack R_on, in one deck | benches/cascode_dc.sp | switch gate at the rail, cascode gate at its bias, 50 mV across the two in series |
| inner-net swing dV | benches/periodic.sp on the schematic | highest less lowest voltage of PSA and NSA over the measuring window of the run's nodes.txt, each end cut at the rails |
| C_inner | benches/cascode_ac.sp | inner net driven at five points across its swing, rail-side switch off, cascode gate at its bias and cascode drain driven alongside the net, admittance at 800 MHz |
| C_p | benches/cascode_ac.sp | cascode drain driven from 0 V to vdd, inner net driven alongside it where it follows the node and held where it rests, admittance at 800 MHz |

An inner net follows the switch node while its cascode conducts and stops where the cascode is cut off. NSx rises
with OUTx from 0 V to the top of its swing and rests there, and PSx falls with OUTx from vdd to the bottom of its
swing and rests there. The capacitance bench follows that path, and each part of the node's range (following
and resting) is averaged by Simpson's rule on its own five points and weighted by its length. Only the current of
the driven node is counted, so the inner net's charge is in C_inner and not in C_p as well. Because the model
charges the inner nets in a term of its own, counting it in C_p too would take it twice.

The characterisation file of a cascode sizing carries `style = "cascode"` and these keys at every corner.

| Key | Meaning |
|---|---|
| ron_cascode_n_ohm, ron_cascode_p_ohm | cascode alone |
| ron_stack_n_ohm, ron_stack_p_ohm | switch and cascode in series, the sum by `rimdrive.model.series_ron` |
| ron_stack_direct_n_ohm, ron_stack_direct_p_ohm | the stack measured in one deck, a check of the sum |
| ron_leg_ohm | mean of ron_stack_n_ohm and ron_stack_p_ohm, the model's R_on |
| cp_n_f, cp_p_f, cp_f | switch node, the cascodes' drains (cp_mid_f is left out) |
| c_inner_n_f, c_inner_p_f | NSx and PSx, charge-equivalent over the swing |
| dv_inner_n_v, dv_inner_p_v | swing of NSA and PSA between the rails |
| v_inner_n_low_v, v_inner_n_high_v, v_inner_p_low_v, v_inner_p_high_v | ends of the swing |

The switch keys keep their meaning for the rail-side switches, and the driver term still takes its drain
capacitance per um from them. A cascode file that lacks one of the keys from ron_cascode_n_ohm to dv_inner_p_v
at a corner, or holds one at or below 0, is refused with a message that names the keys. So is a file whose style
differs from that of the sizing file given with it.

The results below come from `rimdrive characterise --design design/hbridge_cascode.toml --jobs 3 --out
/tmp/casc_char_all.toml`, run on the working tree of commit ad7bac8 before the cascode characterisation was
committed (the file's run reads "rimdrive characterise at commit ad7bac8 with uncommitted changes"). The run of
`--corner tt` alone gave the same tt values.

| Figure | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|
| NMOS switch R_on, ohm | 0.776 | 1.168 | 0.622 | 0.792 | 0.774 |
| NMOS cascode R_on, ohm | 1.087 | 1.395 | 0.943 | 1.140 | 1.048 |
| NMOS stack, sum / in one deck, ohm | 1.863 / 1.856 | 2.564 / 2.541 | 1.565 / 1.565 | 1.931 / 1.921 | 1.821 / 1.816 |
| PMOS switch R_on, ohm | 1.052 | 1.542 | 0.699 | 0.945 | 1.137 |
| PMOS cascode R_on, ohm | 1.440 | 2.374 | 0.888 | 1.277 | 1.594 |
| PMOS stack, sum / in one deck, ohm | 2.492 / 2.490 | 3.916 / 3.915 | 1.587 / 1.585 | 2.222 / 2.220 | 2.730 / 2.730 |
| R_on per leg (mean), ohm | 2.177 | 3.240 | 1.576 | 2.077 | 2.276 |
| C_p per leg, pF | 1.650 | 1.577 | 1.746 | 1.664 | 1.637 |
| C_inner of NSx, pF | 0.983 | 0.958 | 1.016 | 0.974 | 0.994 |
| NSA swing, V | -0.025 to 0.854 | 0.012 to 0.846 | -0.058 to 0.869 | -0.026 to 0.832 | -0.024 to 0.870 |
| C_inner of PSx, pF | 2.354 | 2.287 | 2.438 | 2.378 | 2.327 |
| PSA swing, V | 0.378 to 1.271 | 0.381 to 1.095 | 0.365 to 1.423 | 0.351 to 1.274 | 0.403 to 1.268 |
| mean edge, ps | 19.19 | 27.36 | 15.85 | 19.50 | 19.40 |

The series sum lies within 0.9% of the stack in one deck at every corner, and above it, because in the stack
each device has only about half of the 50 mV across it. The cascodes have more R_on than the switches of the same
width, because their gates sit at the bias and not at the rail.

Note that the top of the PSA swing lies above the supply at every corner, by 71 mV at tt and 103 mV at ff_cold.
It is reached as the pull-up switch turns off and the load current carries OUTA and PSA past the rail. The supply
does not deliver the charge above its own voltage, so dV counts only the part of each swing between 0 V and vdd.
Taken from the highest to the lowest voltage instead, dV_p would be 8.6% larger at tt and 10.8% at ff_cold.

### Model against simulation

For a cascode sizing `rimdrive compare` gives the model the series R_on, C_p of the cascodes' drains, and C_inner
and dV of both inner nets, and prints them under the parameters of each corner. The table gains the row
p_inner_mw before p_drv_mw. Its simulated side stays empty, because the bench probes only the rail-side
channels, whose current carries both the inner net's charge and the load current. For the same reason the
simulated edge loss holds the inner nets' charging as well and can't be set against p_edge_mw alone. The drain
supply loss (p_drain_loss_mw) holds every loss of both sides and is the row to read. The extracted column is left
out for a cascode sizing, because signoff extracts the single leg of cells/hbridge.spice.

The single leg's table has no p_inner_mw row, rather than a row of zeros. A single leg has no inner nets, so the
row could only read 0 against an empty simulated side, and leaving it out keeps the single leg's table exactly
as it was.

With the run above, the model's drain supply loss lies between 0.06 mW below and 1.12 mW above the schematic's,
and its drain efficiency within 0.5 points of it, at every corner. The inner-net term is 5.33 mW at tt (4.14 mW
at ss_hot, 6.78 mW at ff_cold), and without it the model's drain supply loss at tt would be 9.72 mW against the
simulated 14.46 mW. The total efficiency is 3.6 to 4.1 points high, the driver term's known shortfall (design
review, R15), and is not flagged.

| Figure at tt | Model | Schematic |
|---|---|---|
| pout_dbm | 15.292 | 15.208 |
| eta_drain_pct | 69.218 | 69.638 |
| eta_total_pct | 52.585 | 48.947 |
| p_drain_loss_mw | 15.042 | 14.463 |
| p_ron_mw | 5.916 | 6.409 |
| p_cap_mw | 3.801 | |
| p_inner_mw | 5.325 | |
| p_drv_mw | 15.455 | 20.137 |

### Checks of the cascode figures

The results are those of `build/venv/bin/python -m pytest -q -s tests/test_characterise.py tests/test_compare.py`
on the same working tree, with the tt swing of the run above rounded to the millivolt.

| Check | Result at tt | Test |
|---|---|---|
| series sum of switch and cascode R_on within 2% of the stack in one deck | 0.39% (NMOS), 0.06% (PMOS) | `tests/test_characterise.py` |
| C_inner within 3% of a 1 mA constant-current charge across the swing, cascode drain following the net (tests/cases/characterise_inner_charge.sp) | 0.62% (NSx), 0.39% (PSx) | `tests/test_characterise.py` |
| swing reader: extremes on the window's first and last samples, window ends between samples, a missing column, a garbled or non-finite number and a window outside the data | extremes found, bad tables refused | `tests/test_characterise.py` |
| a single leg's corner keys in their former order, no style key | unchanged | `tests/test_characterise.py` |
| a cascode file lacking a key, or of the other style, refused | refused, keys named | `tests/test_characterise.py`, `tests/test_compare.py` |
| p_inner_mw equal to 2 (C_inner,p dV_p + C_inner,n dV_n) Vdd f, single leg's rows unchanged | equal, unchanged | `tests/test_compare.py` |

The single leg's values were checked once outside the tests. The characterise module of commit ad7bac8 and the
changed one each characterised design/hbridge.toml at tt on the same working tree, and the two files were
identical.
