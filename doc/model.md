# Class-D loss model

`rimdrive.model` gives the first answer for a switching stage before any simulation runs. It codes the
voltage-mode class-D loss equations of Section V of "Design of H-Bridge Class-D Power Amplifiers for Digital Pulse
Modulation Transmitters" and adds the driver power that Section V leaves out. You use it through `rimdrive model`,
and `rimdrive compare` sets it beside the simulation of the current sizing at every corner.

## Waveform and output power

The switch node of one class-D half carries the waveform (1): Vdd while the pull-up conducts, 0 V while the
pull-down conducts, each less the drop I R_on cos(theta) of the load current through the conducting switch. The
on-time runs from -D to D, where D is the duty ratio in radians, and each transition is a linear ramp of tau
radians. The text of (1) lost its ramp limits in conversion. The model takes ramps centred on -D and D, which is
the reading under which (2) is the fundamental of (1) exactly, and the numerical test of the model integrates that
waveform.

The series resonator passes only the fundamental, so the load current amplitude is (4), or (13) with the
resonator loss R_Q:

    I = (4/pi) Vdd / (R + R_on + R_Q) sin(D) sin(tau/2) / tau

and the output power of the whole stage is (12):

    P_out = 2 (1/2) I^2 R 10^(-L_C/10)

The factor sin(tau/2)/tau tends to 1/2 as tau tends to 0, so at D = pi/2 with ideal switches (12) gives
8/pi^2 Vdd^2/R for the stage.

## Loss terms

Each half draws from its supply the power (8), the load current averaged over the on-time. The dc supply current
is (1/2pi) times the integral of I cos(theta) from -D to D, which is I sin(D)/pi. Equation (8) as printed lacks
this 1/pi, and the model uses the corrected form:

    P_out + P_Ron = Vdd I sin(D) / pi

The conduction loss P_Ron is (8) less the power delivered to the load and to R_Q. The overlap loss (9) and the
output-capacitance loss (10) are

    P_overlap = Vdd I_on tau / (3 pi),    I_on = I cos(D)
    P_cap = C_p (Vdd - I_on R_on)^2 f

Equation (9) counts a triangle of overlap in both switches of the half at both transitions of a period. At
D = pi/2 the transitions fall on the zeros of the load current, so I_on and the overlap loss are zero and the
capacitance loss is C_p Vdd^2 f. The drain supply power of the stage is (14), twice the sum of (8), (9) and (10),
and the drain efficiency is P_out over it, as in (11).

## Driver term

Section V has no driver power, so its efficiency is a drain efficiency. The model adds the power that the
inverter chains draw from VDDD:

    P_drv = C_drv Vdd^2 f

C_drv is the capacitance that the chains of both legs charge once a period. Each stage charges its own drains and
the gates it drives, the next stage or the switch. The gates of the first stage are left out, because the leg
input charges them and not VDDD. `rimdrive model --design design/hbridge.toml` sums C_drv from the stage widths of
a sizing with capacitances per um of device width, from the architecture's budget (1.45 fF/um of gate and
0.54 fF/um of drain) or, with `--characterisation build/characterisation.toml`, from the characterised switches at
a corner. The total efficiency is P_out over the drain supply power plus P_drv. The sum leaves out the crowbar
current of the chain stages, so the simulated VDDD power is expected to be somewhat higher.

## The bridge

The paper drives a differential load R from two halves through a combiner, each half into R. The block here drives
the 25 ohm differential load directly, and under complementary drive the loop runs from VDDA through the PMOS of
one leg, the load and the NMOS of the other leg to ground. The loop resistance is R + R_on,p + R_on,n, which is
twice R/2 + R_on with R_on the mean of the PMOS and NMOS on resistance. The bridge is therefore the paper's form
with each leg into R/2 and doubled, and R_Q (the resonator loss of the whole loop) splits into R_Q/2 per leg. C_p
is the off-state capacitance of one switch node, both switches' drains together. Select it with
`--topology bridge`, the default, or `--topology paper` for the published form.

## Cascode leg

In a cascode leg each side is a rail-side switch, driven by its chain, in series with a cascode device at the
switch node. The net between the two devices is an inner net, PSx on the pull-up side and NSx on the pull-down side.
The leg changes two terms of the model.

The on resistance of a side is the switch's and the cascode's in series. `rimdrive.model.series_ron` returns that
sum, and you give it to the model as R_on (`--ron`) in place of the single switch's.

Every period each inner net is charged from its supply through a swing dV and then dumped into the switch node. The
supply delivers the charge C_inner dV at Vdd, and all of that energy is lost in the dump, so one net dissipates
C_inner dV Vdd per period. The form C_inner dV^2 gives only dV/Vdd of that, which the design review (finding T5)
puts 30% low for PSx swinging from 0.35 V to 1.2 V at tt and 45% low for NSx at ss_hot. With both legs the term is

    P_inner = 2 (C_inner,p dV_p + C_inner,n dV_n) Vdd f

C_inner is the whole capacitance of the net, the drains of both devices included. The charge is drawn from the
switch supplies (VDDA and VDDB), so P_inner is part of the drain supply power and lowers both efficiencies. It is
reported as `p_inner_w`. The inner-net values default to 0, and the single leg's figures are then exactly those of
the sections above.

The term is checked against ngspice (`test_inner_net_term_against_a_switched_capacitor`). At tt, a 10 um
sg13_lv_pmos charges 1 pF from 0.35 V to the 1.2 V supply and an ideal switch dumps it back to 0.35 V, at 400 MHz.
The supply energy over five periods, after a first period that is left out, comes to a mean of 0.4151 mW against
the model's 0.4080 mW, and C dV^2 f gives 0.2890 mW. The model must lie within 3% of the simulation and C dV^2 f
must not. The 1.7% that the simulation draws beyond the model is the switch's own drain and channel charge, which
grows with its width (3.5% at 20 um). The rate is 400 MHz rather than 800 MHz because the 10 um switch stops at
1.18 V in the shorter period, and the test refuses a swing that ends more than 2 mV from either level.

## Transition time

The model's tau is the whole linear ramp in radians of the carrier. A simulated 10-90% time t covers 0.8 of the
ramp, so tau = 2 pi f t / 0.8. A 50 ps edge at 800 MHz is tau = 0.1 pi.

## Published parameter set

The paper's Fig. 28 uses Vdd = 2 V, C_p = 4.7 pF, tau = 0.1 pi, R_on = 0.7 ohm, R = 7 ohm and f = 800 MHz with no
R_Q and no combiner loss, in its own topology. The steps below recompute the model at 15 dBm by hand.

| Step | Expression | Value |
|---|---|---|
| sinc factor | sin(0.05 pi) / (0.1 pi) | 0.49795 |
| greatest power | 2 (8/pi^2)(4/7)(7/7.7)^2 (0.49795)^2 | 189.83 mW (22.78 dBm) |
| target | 10^1.5 mW | 31.623 mW |
| duty ratio | asin(sqrt(31.623 / 189.83)) | 0.42043 rad = 0.13383 pi |
| load current | (4/pi)(2 / 7.7) sin(D) 0.49795 | 0.067213 A |
| supply of one half, (8) | 2 x 0.067213 x 0.40815 / pi | 0.017464 W |
| load power of one half | 0.067213^2 x 7 / 2 | 0.015811 W |
| conduction loss of one half | 0.017464 - 0.015811 | 0.0016529 W |
| I_on | 0.067213 x cos(D) = 0.067213 x 0.91292 | 0.061359 A |
| overlap loss of one half, (9) | 2 x 0.061359 x 0.1 pi / (3 pi) | 0.0040906 W |
| capacitance loss of one half, (10) | 4.7 pF x (2 - 0.061359 x 0.7)^2 x 800 MHz | 0.014401 W |
| drain supply, (14) | 2 x (0.017464 + 0.0040906 + 0.014401) | 0.071912 W |
| drain efficiency | 31.623 mW / 71.912 mW | 43.974% |

The model holds every one of these values within 0.1% (`tests/test_model.py`). The paper reads 42% from its
Fig. 28, which `rimdrive model --published` prints beside the result for comparison only. With (8) as printed the
supply of one half would be pi times larger, 0.054866 W, and the drain efficiency would drop to 21.6%.

## Command

`rimdrive model` takes every parameter as an option and prints one `name = value` line per figure. Values take
SPICE suffixes (4.7p, 800meg), and angles take radians or a multiple of pi (0.1pi).

| Option | Default | Meaning |
|---|---|---|
| --vdd | 1.2 | supply voltage in V |
| --cp | | off-state switch-node capacitance of one leg or half |
| --tau | | whole transition time |
| --ron | | on resistance of one leg or half |
| --r | 25 | differential load in ohm |
| --f | 800meg | carrier frequency |
| --rq | 0 | resonator loss resistance |
| --lc-db | 0 | combiner loss in dB |
| --duty or --pout-dbm | | the duty ratio D in (0, pi/2], or the output power for which the model solves D |
| --c-inner-p, --dv-inner-p | 0 | capacitance and swing of a cascode leg's pull-up inner net (PSx), given together |
| --c-inner-n, --dv-inner-n | 0 | the same for the pull-down inner net (NSx) |
| --topology | bridge | bridge or paper |
| --design | | sizing file for the driver term |
| --characterisation, --corner | | capacitances per um for the driver term |
| --published | | the published set at 15 dBm |

```
rimdrive model --cp 0.72p --tau 0.036pi --ron 1.83 --duty 0.5pi --design design/hbridge.toml
```

| Figure | Unit | Meaning |
|---|---|---|
| duty_rad | rad | D |
| i_load_a | A | I of (13) |
| pout_w, pout_dbm | W, dBm | output power (12) |
| p_dc_w | W | drain supply power (14) |
| p_ron_w, p_rq_w, p_combiner_w | W | conduction, resonator and combiner loss |
| p_overlap_w, p_cap_w | W | (9) and (10), both halves |
| p_inner_w | W | inner nets of both cascode legs |
| p_drv_w | W | driver term |
| eta_drain_pct, eta_total_pct | % | output power over the drain supply, and over the drain supply and driver |

A negative resistance or capacitance, tau outside [0, pi), a duty outside (0, pi/2], a duty shorter than half the
transition, a target power above the most the model gives, an inner-net swing above the supply, an inner-net
capacitance without its swing (or the reverse), an unreadable number and a garbled sizing file each end the command
with a message and exit status 2. So does `--published` given with --cp, --tau, --ron, --duty, --pout-dbm,
--design or an inner-net option.

## Checks

| Check | Test |
|---|---|
| hand values of the published set within 0.1% | `tests/test_model.py` |
| (8) and (13) against numerical integrals of waveform (1), several D and tau, both topologies | `tests/test_model.py` |
| (9) against a numerical integral of the triangle overlap | `tests/test_model.py` |
| driver term against a hand sum for a three-stage sizing with unequal capacitances | `tests/test_model.py` |
| inner-net term against ngspice, one capacitor charged through a PMOS switch to a partial swing (section Cascode leg) | `tests/test_model.py` |
| single-leg figures unchanged when the inner nets are 0 | `tests/test_model.py` |
| second simulation: the periodic bench on ideal 2 ohm switches with linear conductance edges and 0.8 pF nodes, within 3% in power and 2 points in drain efficiency | `tests/test_characterise.py` |

The planted fault printed_eq8 drops the 1/pi of (8) in a copy of the project, and the model tests must fail on it.
