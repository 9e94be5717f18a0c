# H-bridge class-D stage

The block `hbridge` is the switching output stage of a digital pulse-modulated transmitter on IHP SG13G2 1.2 V
CMOS. It holds two identical push-pull legs, A and B, mirrored about the centre line. Each leg has a PMOS pull-up
switch, an NMOS pull-down switch and two tapered inverter chains, one for each switch gate. Both chains start at
the leg input and have the same odd stage count, so the switch node follows the input. The 25 ohm differential
load and the series resonator are outside the block and belong to the testbench.

Each chain turns its switch off faster than it turns it on, so both switches of a leg never conduct together
(break before make). In this sizing the skew sits in the first stage of each chain. The first pull-up stage has a
strong PMOS and the first pull-down stage a strong NMOS, so the turn-off edge of each switch starts early and its
turn-on edge late. The last stages favour turn-on instead (beta_pu = 1.5, beta_pd = 2.5), so the switch that takes
over the node turns on hard. This keeps the node edges short and the overshoot at ff_cold below 1.5 V.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INA, INB | input | leg inputs, 0 V or VDDD |
| OUTA, OUTB | output | switch nodes |
| VDDA, VDDB | supply | source of the leg's PMOS switch |
| VDDD | supply | every driver stage, and the n-well of every PMOS including both switches |
| VSSA, VSSB | supply | source of the leg's NMOS switch, with no substrate tap |
| VSS | ground | driver ground and substrate (every ptap) |

VDDA, VDDB, VSSA and VSSB are split per leg so that a testbench can tell switch power from driver power, and are
joined at the package in use. The PMOS switch n-well sits on VDDD. On VDDA its drain-to-well junction would carry
C dV/dt current in the switch supply while the NMOS pulls the node down.

| Level | INA | INB | Conducting switches |
|---|---|---|---|
| +1 | 1 | 0 | PMOS A, NMOS B |
| -1 | 0 | 1 | NMOS A, PMOS B |
| 0 | 0 | 0 | NMOS A, NMOS B |

## Sizing

Every size is in `design/hbridge.toml`. The netlist writer and the layout generator read only that file. The file
holds the switch widths, the longest finger, one odd stage count for both chains, the first-stage NMOS width and
the P/N width ratio of every stage. Each chain's taper follows from them, taper = (switch gate width / first-stage
width)^(1/stages), and stage i has the width first * taper^i, split by its ratio. Every device is cut into the
fewest fingers of at most 10 um, each on the 10 nm grid. The netlist writer refuses a file whose chains list
different stage counts, an even count, a missing or garbled file and a width that is not positive.

| Parameter | Value | Basis |
|---|---|---|
| NMOS switch width | 400 um per leg, 40 fingers of 10 um | R_on 1.55 ohm at tt (characterised) |
| PMOS switch width | 1000 um per leg, 100 fingers of 10 um | R_on 2.10 ohm at tt (characterised) |
| Stage count | 3 for both chains | odd, so the node follows the input |
| First stage NMOS | 10 um | tapers of 2.71, short chain delay |
| Pull-up ratios | 4, 2, 1.5 (beta_pu = 1.5) | strong first-stage PMOS delays the PMOS switch's turn-on |
| Pull-down ratios | 1, 1.5, 2.5 (beta_pd = 2.5) | strong first-stage NMOS delays the NMOS switch's turn-on |
| Gate length | 0.13 um | every device |
| Finger width | at most 10 um | the models' limit |

The stage widths that follow, NMOS and PMOS in um per leg:

| Chain | Taper | Stage 1 | Stage 2 | Stage 3 | Load |
|---|---|---|---|---|---|
| pull-up | 2.71 | 10 / 40 | 45.2 / 90.5 | 147.4 / 221.0 | 1000 um PMOS gate |
| pull-down | 2.71 | 10 / 10 | 21.7 / 32.6 | 42.1 / 105.3 | 400 um NMOS gate |

Fingers of 10 um keep the gate resistance small. Salicided gate poly has about 7 ohm per square (SG13G2 Process
Specification, section 2.13), so a 10 um finger contacted at one end has 7 x (10 / 0.13) / 3 = 180 ohm. With its
14.5 fF of gate capacitance that is a time constant of 2.6 ps, against edges of 20 ps to 60 ps. The extracted
netlist has one device per finger (364 devices in all for the first cut).

### Why the first cut was changed

The first cut followed the plan's description, with the whole skew in the last stages (first stage 2 um, ratios
[2, 2, 4] and [2, 2, 0.5]). On the schematic periodic bench (run: `rimdrive periodic` at the five corners, commit
ac25e26) it read 24.2% shoot-through at tt and 40.6% at ff_cold, and its rises took 104 ps at tt. At ss_hot the
rise never reached 90% of vdd before the fall command. The pull-up chain drives 2.5 times the gate width of the
pull-down chain, so with equal first stages it was slower on both edges. Its PMOS turned off late, which gave the
overlap at the node's fall, and turned on late, which left the node waiting near 0.55 V at the rise. The second
cut scales the first stages so that both chains have the same taper, sets the order of the switches in the first
stage, and lets the last stages favour turn-on. Stronger turn-off in the last stages pushed the node to 1.49 V to
1.52 V at ff_cold through the gate-drain coupling, which is why the last stages favour turn-on.

## Hand calculation

The figures below use the budget values of the architecture at tt and 1.2 V (R_on times W of 0.73 ohm mm for the
NMOS and 1.98 ohm mm for the PMOS, 1.45 fF/um of gate capacitance, 0.54 fF/um of off-state node capacitance,
saturation currents of 479 uA/um and 203 uA/um).

**Output power.** Each switch node carries a square wave between 0 and Vdd, so its fundamental has an amplitude of
(2/pi) Vdd, and the differential fundamental across the load is (4/pi) Vdd = 1.528 V. With ideal switches the load
takes 8 Vdd^2 / (pi^2 R) = 46.7 mW (16.7 dBm). The load current flows through the PMOS of one leg and the NMOS of
the other, so the loop resistance is R + R_on,p + R_on,n = 25 + 1.98 + 1.83 = 28.8 ohm. The peak load current is
then 1.528 V / 28.8 ohm = 53 mA and the load power 0.053^2 x 25 / 2 = 35.2 mW (15.5 dBm), which leaves 3.5 dB of
margin on the 12 dBm row for edge losses and the slow corner. At ss_hot (1.08 V, weaker devices) the same sum gives
about 13.8 dBm before edge losses.

**Conduction and capacitance loss.** R / (R + R_on,p + R_on,n) = 87% is the drain efficiency from conduction alone.
The off-state node capacitance is 0.54 fF/um x 1400 um = 0.76 pF per leg. Charged hard at every edge, it costs
C Vdd^2 f = 0.87 mW per leg, so the drain efficiency comes to about 35.2 / (40.6 + 1.7) = 83%.

**Driver loss.** Each leg drives 1400 um of switch gate and 776 um of chain gate, 2176 um x 1.45 fF/um = 3.2 pF,
plus the chain drain capacitance, about 0.6 pF. Both legs take 2 x 3.8 pF x 1.44 V^2 x 800 MHz = 8.8 mW from VDDD,
so the total efficiency is about 35.2 / (42.3 + 8.8) = 69%. The rows ask for 45% and 30%.

The loss model of doc/model.md gives the same figures from the same budget values (`rimdrive model --cp 0.76p
--tau 0.05pi --ron 1.9 --duty 0.5pi --design design/hbridge.toml`: 15.45 dBm, 83.1% drain and 69.9% total
efficiency). Note that the characterised NMOS switch has 1.55 ohm (0.62 ohm mm), less than the budget's
0.73 ohm mm, and the characterised PMOS switch 2.10 ohm. The characterised parameters and the model against the
simulation at every corner are in doc/characterisation.md.

**Chains.** Three stages taper from 50 um (pull-up) and 20 um (pull-down) onto the switch gates by
(1000 / 50)^(1/3) = (400 / 20)^(1/3) = 2.71, so both chains have the same fanout per stage and nearly the same
delay. The skew comes from the first stages. In the pull-up chain a falling input is passed on by the 40 um PMOS
(fast, switch off) and a rising one by the 10 um NMOS (slow, switch on). In the pull-down chain a rising input is
passed on by the 10 um NMOS (fast, switch off) and a falling one by the 10 um PMOS, which is weaker for the same
width (slow, switch on). The last pull-up stage pulls the 1.45 pF PMOS gate down with its 147 um NMOS (about 70 mA
at tt, 25 ps for 1.2 V), and the last pull-down stage pulls the 0.58 pF NMOS gate up with its 105 um PMOS (about
21 mA, 33 ps), so each switch turns on within a few tens of picoseconds once its turn.

**Dead time against stress.** The second cut leaves almost no dead time. On the schematic at tt the 50% points of
the two gates lie 9 ps apart on the rise and 10.5 ps apart on the fall (gate waveforms of the periodic bench, sizing
of commit 440f15c), and the turning-off switch conducts only a fraction of a milliampere backwards while the other
turns on. With a periodic drive the edges fall near the zero of the load current, so the node moves little in any
case. The stream drive switches against up to 0.7 times the peak load current, where a longer dead time would let
the node swing to the substrate diode clamp. That case is judged by the dsm_vds_peak row, which waits for the stream
bench.

## Layout

The generator `layout/hbridge.py` draws the block with the kit's SG13_dev PCells from the same sizing file. Leg A is
placed on the left and leg B is its mirror image. Every port is labelled on metal in the top cell. ptaps sit on
VSS only, and every n-well is tied to VDDD by ntaps. The switch straps are sized for the peak currents in the
[layout] table of the sizing file by the current densities of the SG13G2 Process Specification, section 2.15.

## Results after extraction

The table gives every periodic row of the specification at the five corners on the capacitance-only extraction,
from the signoff run in CI of commit 9f052a0. Every row is met. The 20 mismatch samples at tt read 0.34% to 0.47%
shoot-through against the 10% limit, and the planted equal_driver_ratio fault reads 38% to 94% at the five corners.

| Figure | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| pout_dbm | at least 12 | 15.46 | 13.89 | 16.63 | 15.52 | 15.41 |
| eta_drain_pct | at least 45 | 80.9 | 76.4 | 83.5 | 81.4 | 80.4 |
| eta_total_pct | at least 30 | 64.7 | 60.3 | 67.0 | 65.2 | 64.2 |
| shoot_through_pct | at most 10 | 0.36 | 1.71 | 0.21 | 0.37 | 0.34 |
| t_sw_ps | at most 80 | 28.0 | 64.9 | 17.9 | 26.5 | 29.7 |
| vds_peak_v | at most 1.5 | 1.21 | 1.05 | 1.36 | 1.21 | 1.20 |
| area_um2 | at most 40000 | 21695 | | | | |

The hand calculation predicted 15.5 dBm, 83% drain efficiency and 69% total efficiency at tt. The extracted block
gives 15.46 dBm, 80.9% and 64.7%. The driver power is the second check of the hand calculation: the schematic
takes 9.4 mW from VDDD at tt (`rimdrive periodic --corner tt` at commit 440f15c) against the hand value of 8.8 mW,
and the extraction's 3.6 pF of wiring capacitance brings it to 10.9 mW.

The worst edge is the rise at ss_hot (64 ps against the 80 ps limit), where the PMOS is weakest. The worst stress is
at ff_cold (1.36 V against 1.5 V), where the gate-drain coupling of the fast last stages pushes the node past the
rail. The periodic edges fall near the zero of the load current, so these rows say little about switching against
load current, which the stream bench will judge (rows dsm_t_switch and dsm_vds_peak, still open).

## Peak currents and straps

The layout's straps and cuts are sized from the design currents in the [layout] table of the sizing file, by the
maximum current densities of the SG13G2 Process Specification, section 2.15. The generator prints each strap's
current, its limit and its size, and stops without writing a GDS when a strap carries more than its limit. The
design currents are checked against the bench's peak supply currents at ff_cold, the corner with the most current.

| Net | Design current | Bench peak at ff_cold | Source of the bench figure |
|---|---|---|---|
| VDDA, VDDB plates | 115 mA | 106 mA | extracted, signoff run of commit 9f052a0 |
| VSSA, VSSB plates | 95 mA | 90 mA | same |
| PMOS switch stripes | 110 mA | 103 mA | schematic, `rimdrive periodic --corner ff_cold` at commit 440f15c |
| NMOS switch stripes | 85 mA | 80 mA | same |
| VDDD straps | 148 mA (last stages at saturation) | 97 mA | extracted, as above |
| VSS spine | 148 mA (last stages at saturation) | 91 mA | same |
| PMOS switch well tie (VDDD) | 20 mA | 15 mA | schematic at ff_cold, switch bulk on its own 0 V source, commit e312ca9 |
| NMOS switch substrate tie (VSS) | 10 mA | 6.8 mA | same |

A stack of metals joined by vias is judged by each layer's share of its current. The layers share it by sheet
conductance, which is the width over the sheet resistance, at the target values of the SG13G2 Process
Specification, section 2.13 (110 mohm per square for Metal1, 88 mohm for Metal2 to Metal5). A layer reaches its
own limit at a stack current of that limit over its share, and the stack carries the least of these. The table
names the layer that limits each row. In an even stack this is Metal1, so a Metal1 to Metal4 strap carries
4.75 mA per um and not the 7 mA per um of its four limits added. Note that the shares move with the process. A
lot with Metal1 at its lowest sheet resistance and the upper metals at their highest puts 29% of a Metal1 to
Metal4 stack on Metal1, against 21% at the target values.

The switch stripes are fixed by the PCell's finger pitch of 0.51 um, so their Metal1 stays at 0.21 um. Where all
four layers at 0.2 um do not carry a stripe, Metal2 to Metal4 are widened in 10 nm steps, up to the 0.3 um that
the pitch leaves. Their limit is fixed at 0.6 mA up to 0.3 um, but their larger share unloads Metal1. At 0.28 um
every layer reaches its limit together at 2.16 mA, the most a stripe can carry, and the NMOS switch's stripes are
drawn at that width.

The well and substrate ties carry the C dV/dt current of the switches' drain junctions at every node edge. It
averages to zero over a period but peaks at 15 mA in the PMOS switch's n-well, so the tap strips are sized like
the other straps.

The supply pins carry more than the 61 mA peak load current, because the gate charge of the switch that turns on
and the wiring capacitance between the plates and the switch node return through them. The stripes over the
fingers see only the switch's own current, so they are sized from the schematic, which has no wiring capacitance.

## Stream bench

The stream bench (doc/dsm_bench.md) was run at the five corners on the extracted netlist with capacitance only
(`signoff sim signoff/hbridge.toml dsm --corner` for each corner, before commit cd14c55; the CI run of that commit read the same figures). The hand cut meets
dsm_t_switch at every corner and dsm_shoot_through at four, and misses dsm_vds_peak at all five.

| Corner | shoot_through_pct | t_sw_ps | vds_peak_v | vds_peak of rise_b | vds_peak of fall_a | vds_peak of modulator |
|---|---|---|---|---|---|---|
| tt | 4.68 | 33.7 | 1.563 | 1.563 | 1.540 | 1.487 |
| ss_hot | 2.37 | 66.7 | 1.520 | 1.520 | 1.494 | 1.439 |
| ff_cold | 12.51 | 18.1 | 1.596 | 1.596 | 1.577 | 1.529 |
| sf | 6.34 | 37.3 | 1.600 | 1.601 | 1.577 | 1.517 |
| fs | 4.53 | 37.0 | 1.536 | 1.536 | 1.516 | 1.464 |

The worst stress is on the hard rises of rise_b and rise_a. At tt the load current out of the node is 24 mA
halfway through the edge. The hard falls push the node about 0.34 V above the rail in the same way on the NMOS
side. Both legs read the same within 1 mV, so the cause is the timing of the chains and not one leg's layout.

The gates of leg B were saved on the last measured hard rise of rise_b (the part run alone on the extracted hand
cut, `v(xdut.gpb)` and `v(xdut.gnb)` added to the deck's saves, with the code of commit 78bebc0). Times are from the 50%
point of INB:

| Corner | GNB at 50% | GNB below 0.35 V | GPB at 50% | GPB below vdd - 0.35 V | load current at the command | OUTB lowest |
|---|---|---|---|---|---|---|
| tt | 117.2 ps | 128.9 ps | 133.4 ps | 123.4 ps | 20.1 mA out of OUTB | -0.363 V at 136.0 ps |
| ff_cold | 81.1 ps | 91.3 ps | 92.1 ps | 84.0 ps | 31.7 mA out of OUTB | -0.276 V at 92.0 ps |

So there is no dead time by the threshold measure: the PMOS gate passes its threshold 5.6 ps (7.3 ps at ff_cold)
before the NMOS gate falls below 0.35 V. But the PMOS gate reaches its 50% point 16.2 ps (11.0 ps) after the
NMOS gate, and a PMOS with its gate half way can't carry the load current yet. The NMOS channel closes, the load
current pulls the node down until the NMOS conducts in its third quadrant, and the node is lowest just when GPB
passes 50%. The PMOS then sees vdd plus that dip.

The shoot-through miss at ff_cold (12.5%) lies in the modulator segment, at 6.4 mA of crowbar on leg A, against
1.6 mA to 3.2 mA in the pattern parts. It sits on a soft rise, where the load current flows into the node. The
fast PMOS turns on while the NMOS still carries part of the load current.

The change to the swing-based edge time moved the periodic figures as follows, on the extracted netlist at tt
(1 ps step, the same run folder measured again): t_sw_ps 28.04 ps before and 23.47 ps after, t_rise_ps 23.77 ps
and 19.63 ps, t_fall_ps 28.04 ps and 23.47 ps.

### The hand mend that was tried

Moving the PMOS turn-on towards the NMOS turn-off cuts the dip on the hard rises, but the same chains switch the
soft rises, where the overlap is crowbar current. The chain ratios of the hand cut were changed by hand in three
kinds of step: the first stages' skew smaller (m1 to m3) or larger (p1); the last stages set to favour the
turn-off as well (t1 to t3); and the last stages set more strongly for the turn-on, with a larger first-stage
skew to keep the order (u1, u2, w1 to w4). Each cut was laid out by layout/hbridge.py, extracted with capacitance
only by `signoff extract` and run by `rimdrive stream --netlist` on a stream of the sign-off stream's parts
rise_b, fall_a and modulator, 2 ps step (runs with the code of commit 78bebc0; the sizing files were scratch files
and are not committed). Both legs of the hand cut read the same within 1 mV, so one hard rise and one hard fall stand for
both legs.

| Cut | pull_up ratios | pull_down ratios | ff_cold ST % | ff_cold vds V | sf ST % | sf vds V | tt ST % | tt vds V | ss_hot ST % | ss_hot vds V | ss_hot t_sw ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hand cut | 4, 2, 1.5 | 1, 1.5, 2.5 | 12.5 | 1.596 | 6.32 | 1.600 | 4.68 | 1.563 | 2.37 | 1.520 | 66.8 |
| m1 | 3, 2, 1.5 | 1.3, 1.5, 2.5 | 63.1 | 1.531 | 47.0 | 1.515 | 43.2 | 1.494 | 29.3 | 1.454 | 58.9 |
| m2 | 2.2, 2, 1.5 | 1.8, 1.5, 2.5 | 179 | 1.450 | 129 | 1.387 | 118 | 1.384 | 84.9 | 1.336 | 49.6 |
| m3 | 1.5, 2, 1.5 | 2.5, 1.5, 2.5 | 356 | 1.421 | 258 | 1.327 | 253 | 1.335 | 175 | 1.270 | 75.6 |
| p1 | 6, 2, 1.5 | 0.7, 1.5, 2.5 | 0.50 | 1.792 | 0.07 | 1.768 | 0.22 | 1.730 | 0.16 | 1.644 | 2520 (stall) |
| t1 | 3, 2, 2.5 | 1.3, 1.5, 1.5 | 23.5 | 1.745 | 18.6 | 1.731 | 16.1 | 1.702 | 9.39 | 1.623 | 78.1 |
| t2 | 2.2, 2, 2.5 | 1.8, 1.5, 1.5 | 90.1 | 1.624 | 68.5 | 1.608 | 62.6 | 1.596 | 45.6 | 1.535 | 63.3 |
| t3 | 2.6, 2, 2 | 1.5, 1.5, 2 | 73.4 | 1.581 | 55.2 | 1.569 | 50.7 | 1.551 | 36.4 | 1.502 | 61.6 |
| u2 | 5, 2, 1 | 0.8, 1.5, 3.5 | 16.7 | 1.576 | 7.18 | 1.525 | 9.69 | 1.543 | 5.90 | 1.465 | 72.7 |
| w1 | 5, 2, 1 | 1, 1.5, 3.5 | 20.2 | 1.531 | 12.2 | 1.528 | not run | | not run | | |
| u1 | 4, 2, 1 | 1, 1.5, 3.5 | layout refused (GPX gate bus) | | | | | | | | |
| w2 | 5.5, 2, 1 | 1, 1.5, 3.5 | layout refused (MN_PU3 supply) | | | | | | | | |
| w3 | 5, 2, 1.2 | 0.8, 1.5, 3.5 | layout refused (VDDD and VSS straps) | | | | | | | | |
| w4 | 6, 2, 1 | 0.8, 1.5, 3.5 | layout refused (MN_PU3 supply) | | | | | | | | |

ST is dsm shoot_through_pct and vds is dsm vds_peak_v, both over the three parts run. w1 was run at ff_cold and
sf only.

No cut reaches dsm_vds_peak at ff_cold and sf without shoot-through far above 10%. Along the first-stage skew
(p1, the hand cut, m1, m2, m3), the first step towards the turn-on (m1) takes 0.065 V off the ff_cold stress and
multiplies the crowbar current by five, and 1.5 V at ff_cold lies between m1 and m2, at 63% to 179%
shoot-through. Favouring the turn-off in the last stages (t1 to t3) is worse on both rows. The best trades found set the last stages for a fast turn-on (ratios 1.0 and
3.5) and give the first stages a larger skew to keep the order. u2 (first stages 5.0 and 0.8) meets dsm_vds_peak
at ss_hot and lowers it by 0.02 V to 0.075 V at the other three corners run, and its worst stress moves from the
hard rise to the hard fall. But it raises shoot-through at ff_cold from 12.5% to 16.7%, comes within 0.4% of the
limit at tt, and takes the ss_hot edge to 72.7 ps, which leaves less than the 7 ps that wire resistance once added
to that edge (section Wire resistance). w1 (first stages 5.0 and 1.0) comes closest to 1.5 V at ff_cold and sf
(1.531 V and 1.528 V) at 20.2% and 12.2% shoot-through, so on this front 1.5 V at ff_cold lies beyond 20%
shoot-through. Neither cut was run on the periodic bench or over the mismatch samples. Larger steps in
the same direction (u1, w2 to w4) stopped in the layout generator, because the last stages' supply straps or gate
bus then carry more than section 2.15 of the SG13G2 Process Specification allows at the present cell outline.

So the hand cut stays as it is: no hand step meets a missed dsm row while keeping the other rows, and a step
that trades one missed row for the other is not a mend. Both rows stay pending with the hand cut's figures. The
trade between the turn-on speed of the last stages, the first-stage skew and the strap widths is the sizing
layer's to resolve, together with the switch widths, which were not changed here.

## Wire resistance

Sign-off simulates the capacitance-only extraction, because a run with wire resistance takes about twice as long
(README, section Run time). The resistance of the straps and stripes is checked outside CI with `make -j wire`,
which extracts the layout with `parasitics = "rc"` by `signoff extract` (4,474 resistors) and runs the periodic
bench and the stream bench's four pattern parts (`--parts rise_b,rise_a,fall_a,fall_b`) on that netlist at the
five corners. The tables below come from that run on the layout of commit 78bebc0, unchanged since commit
9f052a0. The figures in parentheses are the same benches on the capacitance-only extraction of the same layout
(`signoff sim signoff/hbridge.toml periodic --samples 0`, and `rimdrive stream --parts` with the four pattern
parts on signoff's extracted netlist), run the same day.

Periodic bench:

| Figure | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| pout_dbm | at least 12 | 15.18 (15.47) | 13.62 (13.89) | 16.35 (16.63) | 15.24 (15.52) | 15.13 (15.41) |
| eta_drain_pct | at least 45 | 78.2 (80.9) | 74.0 (76.4) | 80.6 (83.5) | 78.7 (81.4) | 77.7 (80.4) |
| eta_total_pct | at least 30 | 62.2 (64.7) | 58.1 (60.3) | 64.3 (67.0) | 62.6 (65.2) | 61.8 (64.2) |
| shoot_through_pct | at most 10 | 0.64 (0.40) | 1.86 (1.52) | 0.51 (0.19) | 0.38 (0.28) | 0.68 (0.40) |
| t_sw_ps | at most 80 | 24.6 (23.6) | 42.4 (41.3) | 17.0 (15.9) | 23.7 (22.6) | 25.8 (24.6) |
| vds_peak_v | at most 1.5 | 1.206 (1.209) | 1.040 (1.045) | 1.362 (1.363) | 1.211 (1.213) | 1.200 (1.204) |

Stream bench, the four pattern parts:

| Figure | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| shoot_through_pct | at most 10 | 5.55 (4.68) | 2.63 (2.30) | 9.11 (6.38) | 6.45 (5.43) | 4.10 (3.63) |
| t_sw_ps | at most 80 | 29.6 (28.9) | 63.4 (62.5) | 20.6 (17.8) | 33.4 (32.7) | 32.7 (32.2) |
| vds_peak_v | at most 1.5 | 1.562 (1.563) | 1.516 (1.520) | 1.597 (1.596) | 1.596 (1.600) | 1.535 (1.536) |
| vds_peak of rise_b | | 1.562 (1.563) | 1.516 (1.520) | 1.597 (1.596) | 1.596 (1.600) | 1.535 (1.536) |
| vds_peak of fall_a | | 1.538 (1.540) | 1.490 (1.494) | 1.579 (1.577) | 1.573 (1.577) | 1.512 (1.516) |
| load current at the hard rise of leg B, mA | | 35.5 (36.8) | 28.5 (29.5) | 40.9 (42.5) | 35.5 (36.7) | 35.5 (36.7) |
| load current at the hard fall of leg A, mA | | 31.3 (32.4) | 24.7 (25.7) | 36.3 (37.7) | 31.3 (32.4) | 31.3 (32.4) |

Every periodic row is still met. The wire resistance costs about 0.3 dB of output power, 2.2 to 2.9 points
of efficiency and about 1 ps on the worst edge. On the pattern parts it adds shoot-through (9.1% against 6.4% at
ff_cold, close to the 10% limit) and up to 2.8 ps of edge time, and it leaves dsm_vds_peak where it was, because
the stress is set by the third-quadrant clamp of the switch that turns off. The pattern parts settled within 0.2%
at every corner on both netlists. The modulator segment was not run with resistance, and its shoot-through
(12.5% at ff_cold on the capacitance-only netlist) will rise in the same way, so a sizing that brings
dsm_shoot_through under 10% must be checked with resistance again.

## Cascode leg

The single leg can't hold dsm_vds_peak and dsm_shoot_through together (section Stream bench), and the new rows
soa_peak and dsm_soa_peak hold every terminal pair of every device to 1.5 V. The cascode leg style puts a cascode
between each switch and the switch node. Each side of a leg is then a rail-side switch, driven by its chain as
before, and a cascode whose gate sits on a bias pin inside the rails. The node's excursion past a rail during a
gate gap lands on the cascode's gate-drain pair, which sees the bias plus the excursion, and no longer on a drain
held at the far rail.

| Device | Drain | Gate | Source | Bulk |
|---|---|---|---|---|
| MPx_SW, rail-side PMOS switch | PSx | GPx | VDDx | VDDD |
| MPx_CS, PMOS cascode, in its own n-well | OUTx | VBP | PSx | PSx |
| MNx_CS, NMOS cascode, in an isolated p-well over nBuLay | OUTx | VBN | NSx | NSx |
| MNx_SW, rail-side NMOS switch | NSx | GNx | VSSx | VSS |
| MP_DCP, decoupling of VBP | VDDD | VBP | VDDD | VDDD |
| MN_DCN, decoupling of VBN | VSS | VBN | VSS | VSS |

The block gains the pins VBP and VBN after VSS. The bias is a pair of voltages that stays the same at every
corner, as a regulated bias would. The benches drive each bias pin from an ideal source through 1 kohm, so the
decoupling inside the block must hold the bias while the cascodes' gate-drain capacitance injects the node's
edges into it. VBP lies near ground, so its decoupling is a PMOS whose channel sits on VDDD and is inverted by
about 1 V. VBN lies near the supply, so its decoupling is an NMOS on VSS.

### Sizing file

A cascode sizing has `[leg] style = "cascode"` and a `[cascode]` table. A file without `[leg]` is a single leg.

| Key | Meaning |
|---|---|
| `[cascode] wn_um`, `wp_um` | NMOS and PMOS cascode widths per leg |
| `vbp`, `vbn` | PMOS and NMOS cascode gate bias, in volts |
| `decap_wp_um`, `decap_wn_um`, `decap_l_um` | width of the PMOS decoupling of VBP and the NMOS decoupling of VBN, and their gate length |

The chains still taper onto the rail-side switches. The netlist writer refuses a style it does not know, a
cascode sizing without its `[cascode]` table or without either bias value, a `[cascode]` table in a single
sizing, and a bias that does not lie strictly between 0 V and the vdd of every corner of the limits file (so
below 1.08 V, the vdd of ss_hot). design/hbridge.toml stays the single leg, because it is the block that is laid
out and signed off. The cascode cut is kept in design/hbridge_cascode.toml until its layout exists.

### Hand cut

The cut doubles the hand cut's switch widths, gives each switch a cascode of its own width, and triples the first
stage for the twice larger gate load. The bias values are those that a probe of the design review found.

| Parameter | Value |
|---|---|
| Switches, wn / wp | 800 um / 2000 um per leg |
| Cascodes, wn / wp | 800 um / 2000 um per leg |
| Stage count, first stage NMOS | 3, 30 um |
| Pull-up ratios | 5, 2, 1.5 |
| Pull-down ratios | 1, 1.5, 2.5 |
| vbp, vbn | 0.23 V, 0.98 V |
| Decoupling | 1000 um of 2 um gate length on each bias net, 24.5 pF (VBP) and 24.8 pF (VBN) at tt and 800 MHz by an ac run of the two devices alone |

The first-stage skew was found by running the schematic at the corners that limit each row (`rimdrive corners`
on scratch sizing files that differ from the cut only in the ratios shown, before commit 8f2493d). ST is the
stream's shoot_through_pct.

| Cut | pull_up ratios | pull_down ratios | first stage | Corners run | Result |
|---|---|---|---|---|---|
| first cut | 3, 2, 1.5 | 1.5, 1.5, 2.5 | 30 um | five | ST 24% to 38% at every corner, periodic shoot-through 15.2% at ff_cold and 10.5% at sf; every other row met |
| a1, b1 | 4, 2, 1.5 | 1, 1.5, 2.5 | 30 um | five | ST 10.8% at fs and 9.2% at tt; every other row met |
| a2 | 6, 2, 1.5 | 0.6, 1.5, 2.5 | 30 um | ff_cold, ss_hot | an ss_hot edge stalls (692 ps) |
| a3 | 8, 2, 1.5 | 0.5, 1.5, 2.5 | 20 um | ff_cold, ss_hot | ss_hot edge stalls (661 ps), soa 1.502 V at ff_cold |
| c1, the hand cut | 5, 2, 1.5 | 1, 1.5, 2.5 | 30 um | five | every row met |
| c2 | 4, 2, 1.5 | 0.8, 1.5, 2.5 | 30 um | fs, tt, ss_hot, ff_cold | ST 12.5% at fs |
| c3 | 5, 2, 1.5 | 0.8, 1.5, 2.5 | 30 um | fs, tt, ss_hot, ff_cold | an ss_hot edge stalls (698 ps) |
| c4 | 4.5, 2, 1.5 | 0.9, 1.5, 2.5 | 30 um | fs, tt, ss_hot, ff_cold | ST 7.7% at fs and ff_cold; the periodic run at ss_hot stopped on a singular matrix |

The stream's shoot-through was largest at fs, where the PMOS is slow and the NMOS fast, which points at a late
turn-off of the rail-side PMOS. A stronger first pull-up PMOS moved it forward (b1 to c1, 10.8% to 5.0% at fs). A
stronger first pull-down NMOS as well (ratio below 1) stalled an edge at ss_hot, where the edges are slowest (a2,
c3).

Every row of the specification at the five corners on the schematic, with the 20 mismatch samples at tt, from
`rimdrive corners --design design/hbridge_cascode.toml --jobs 8 --samples 20` on the working tree before
commit 8f2493d:

| Row | Limit | tt | ss_hot | ff_cold | sf | fs | Margin |
|---|---|---|---|---|---|---|---|
| pout | at least 12 dBm | 15.21 | 13.45 | 16.45 | 15.28 | 15.13 | 1.45 dB |
| eta_drain | at least 45% | 69.6 | 64.5 | 71.8 | 70.1 | 69.2 | 19.5 points |
| eta_total | at least 30% | 49.0 | 44.5 | 50.5 | 49.3 | 48.6 | 14.5 points |
| shoot_through | at most 10% | 0.00 | 0.73 | 0.00 | 0.00 | 0.00 | 9.3 points |
| t_switch | at most 80 ps | 19.6 | 32.3 | 18.9 | 22.1 | 21.0 | 47.7 ps |
| vds_peak | at most 1.5 V | 0.919 | 0.846 | 1.116 | 0.949 | 0.890 | 0.384 V |
| soa_peak | at most 1.5 V | 1.309 | 1.196 | 1.412 | 1.312 | 1.305 | 0.088 V |
| shoot_through_mc | at most 10%, 20 samples at tt | at most 0.001 | | | | | 10.0 points |
| dsm_shoot_through | at most 10% | 2.23 | 3.42 | 4.85 | 1.60 | 5.05 | 4.95 points |
| dsm_t_switch | at most 80 ps | 32.0 | 60.4 | 25.7 | 33.3 | 39.4 | 19.6 ps |
| dsm_vds_peak | at most 1.5 V | 1.317 | 1.317 | 1.319 | 1.322 | 1.318 | 0.178 V |
| dsm_soa_peak | at most 1.5 V | 1.357 | 1.405 | 1.412 | 1.398 | 1.323 | 0.088 V |

The area row is not judged here, because the area formula was calibrated on single-leg layouts, and the acpr row
has no bench yet. The worst pair at ff_cold is not in the legs at all. It is the output of the first pull-up stage
(PUA1, the drain of its 30 um NMOS and its 150 um PMOS), which the rising 20 ps input edge couples 0.09 V above
the 1.32 V supply through the stage's gate-drain capacitance, 3 ps after the input's 50% point and before the
stage pulls the net down.
At the other corners the stream's worst pair is the gate-drain pair of the NMOS cascode on a hard fall (VBN to
OUTB), 1.405 V at ss_hot. The periodic bench reads the same first-stage overshoot at ff_cold in the single leg
(1.405 V, `rimdrive periodic --corner ff_cold` on cells/hbridge.spice before the same commit), where the stream's
worst pair is the PMOS switch's drain-source pair on the hard rise of leg B (1.577 V, `rimdrive stream --corner
ff_cold`).

The cost is efficiency. Against the single hand cut on the schematic at ff_cold (86.4% drain and 70.4% total),
the cascode cut gives 71.8% and 50.5%. The cascode adds its on resistance to each side, so the switches were
doubled to keep the output power, and the chains that drive twice the gate width draw 25.9 mW from VDDD against
12.1 mW.

### Bias decoupling

The bias nets must move by less than 100 mV from their source values during every edge of both benches. The
benches print the largest move over the window as vbp_move_mv and vbn_move_mv. In the run above VBP moves at most
89.7 mV (stream, ff_cold) and VBN at most 40.6 mV (stream, ss_hot). The periodic edges move them by at most
18.6 mV. With half the decoupling (500 um on each net) VBP moved 189 mV at ff_cold and 157 mV at fs, and every
row still held at those two corners (scratch run d1, the same way as the table of cuts), so the decoupling is
not what limits the stress rows of this cut.

### Choice of style

The block will be laid out in the cascode style. The topology study (sizing guide, section Topology study) sized
both styles with the same rows, corners, margins and 96 trials each, and neither met every row. Its results are
the third recorded attempt at the stream's stress rows of the single leg, after the hand mend (section Stream
bench) and the first 96-trial study. In all three, no single-leg sizing held dsm_vds_peak and dsm_soa_peak
together with dsm_shoot_through: the nearest single trial of the topology study reads 1.664 V at 4.9% shoot-through,
and the single front crosses 1.5 V only beyond 14%. The stress sits on the third-quadrant clamp of the switch
that turns off, so no gate gap removes it. In the cascode style every trial that ran held the periodic stress
rows, and 20 of 26 held the stream's with margin, as the hand cut does on the bare schematic at every corner.

The cascode's open row is the ss_hot edge. With the study's estimated layout capacitance every cascode trial
stalls a rise at ss_hot, because the rise starts too late to reach 80% of vdd one bit after its command. Three
scratch cuts of the hand cut were run at ss_hot and ff_cold on the trial netlist with that capacitance (written
by rimdrive.parasitics as a study writes it), both benches, with the code of commit efcd061:

| Cut | Change to the hand cut | Periodic edge at ss_hot | Stream edge at ss_hot | Stream soa at ff_cold |
|---|---|---|---|---|
| hand cut | none | 372.6 ps (stall) | 937.5 ps (stall) | 1.396 V |
| p1 | first stage 40 um | 58.6 ps | 681 ps (stall) | 1.399 V |
| p2 | vbp 0.15 V | 49.3 ps | 664 ps (stall) | 1.397 V |
| p3 | first stage 40 um, vbp 0.15 V, vbn 1.05 V | 55.0 ps | 651 ps (stall) | 1.399 V |

A faster chain or a stronger PMOS cascode brings the periodic edge back, but the stream's hard rises still start
more than a bit late: one bit after the command of its stalled rise in each pattern part, the node of p3 stands
at 0.25 V to 0.29 V. This points at the first pull-up stage's skew, which holds the stream's shoot-through at fs on
the bare schematic, as too long at ss_hot. This row depends on the inner nets' capacitance, which is an estimate until a cascode layout is
extracted (design review, finding T4), so the extraction of the cascode layout decides the gate gap at ss_hot.
The single leg's stress rows depend on the clamp, which no layout changes. design/hbridge_cascode.toml keeps the
hand cut, because it is the nearest trial of the cascode study (trial 0), and its modulator segment and mismatch
at tt were run above.

The rows of the single style stay unmet at the end of three attempts, but they are not out of reach for the block,
because the cascode style meets them on the bare schematic. No out_of_reach record is written for them, and they
stay pending until the cascode layout is signed off.

### What stands open

The cut meets every row on the schematic only. Its margins are thin where the probe's were (0.088 V of stress at
ff_cold, 4.95 points of stream shoot-through at fs and 19.6 ps of stream edge at ss_hot), and the layout will
add the wiring capacitance, the cascode wells' junctions and the resistance that cost the single leg 0.3 dB and
up to 2.8 ps (section Wire resistance), and with the study's estimated capacitance the ss_hot rises stall (section
Choice of style). The cascode layout, its sign-off and its resistance run, the single_leg fault that comes with
it, and the ss_hot edge each stand in signoff/pending.
