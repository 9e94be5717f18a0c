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
