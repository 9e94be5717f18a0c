# H-bridge class-D stage

The block `hbridge` is the switching output stage of a digital pulse-modulated transmitter on IHP SG13G2 1.2 V
CMOS. It holds two identical push-pull legs, A and B, mirrored about the centre line. Each leg has a PMOS pull-up
switch, an NMOS pull-down switch and two tapered inverter chains, one for each switch gate. Both chains start at
the leg input and have the same odd stage count, so the switch node follows the input. The 25 ohm differential
load and the series resonator are outside the block and belong to the testbench.

Each chain turns its switch off faster than it turns it on, so the two switches of a leg overlap only briefly
(break before make). In this sizing the skew sits in the first stage of each chain. The first pull-up stage has a
strong PMOS and the first pull-down stage a strong NMOS, so the turn-off edge of each switch starts early and its
turn-on edge late. The last stages favour turn-on instead (beta_pu = 2.5 and beta_pd = 2.5 in the sized block,
1.5 and 2.5 in the hand cut), so the switch that takes over the node turns on hard. This keeps the node edges
short and the overshoot at ff_cold below 1.5 V on the periodic drive. The stream's hard edges pass it, and the
stream stress rows stand as missed in the pending list.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INA, INB | input | leg inputs, 0 V or VDDD |
| OUTA, OUTB | output | switch nodes |
| VDDA, VDDB | supply | source of the leg's PMOS switch |
| VDDD | supply | every driver stage, and the n-well of every PMOS including both switches |
| VSSA, VSSB | supply | source of the leg's NMOS switch, with no substrate tap |
| VSS | ground | driver ground and substrate (every ptap) |

VDDA, VDDB, VSSA and VSSB are split per leg so that a testbench can tell switch power from driver power. The block
holds no supply decoupling, and its figures assume supply pins held by ideal sources. In use, decouple every VDD pin
(VDDA, VDDB, VDDD) to every VSS pin (VSSA, VSSB, VSS) on chip, close to the block. Decoupling each leg's own pair
is not enough, because the load current runs from VDDA to VSSB and from VDDB to VSSA.

The PMOS switch n-well sits on VDDD. On VDDA its drain-to-well junction would carry C dV/dt current in the switch
supply while the NMOS pulls the node down. VDDD must never be below VDDA or VDDB, because it biases the n-well of
the PMOS switches. Bring it up first or together with them, and take it down last.

| Level | INA | INB | Conducting switches |
|---|---|---|---|
| +1 | 1 | 0 | PMOS A, NMOS B |
| -1 | 0 | 1 | NMOS A, PMOS B |
| 0 | 0 | 0 | NMOS A, NMOS B |

## Sizing

The signed-off block is the sized block, the nearest trial of the sizing study tpe100 (trial 87, section Hand cut
against the sized block). The tables of this section, and the sections up to Wire resistance, describe the hand
cut that was signed off before it, which is kept in design/hbridge_hand.toml.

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
VSS only, and every n-well is tied to VDDD by ntaps. Every strap is sized for the RMS and the peak current of
its net in the [layout] table of the sizing file (section Layout drawn for RMS and peak currents).

## Results after extraction

The table gives every periodic row of the specification at the five corners on the capacitance-only extraction,
from `signoff sim signoff/hbridge.toml periodic --samples 0` on the layout of commit 744eaac, whose straps are
judged by each layer's share of their current (section Layout drawn for RMS and peak currents). Every row is met.

| Figure | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| pout_dbm | at least 12 | 15.46 | 13.88 | 16.63 | 15.52 | 15.41 |
| eta_drain_pct | at least 45 | 80.6 | 76.2 | 83.2 | 81.1 | 80.1 |
| eta_total_pct | at least 30 | 64.0 | 59.6 | 66.2 | 64.5 | 63.5 |
| shoot_through_pct | at most 10 | 0.49 | 2.47 | 0.78 | 0.46 | 0.74 |
| t_sw_ps | at most 80 | 24.3 | 42.1 | 16.5 | 23.4 | 25.4 |
| vds_peak_v | at most 1.5 | 1.203 | 1.046 | 1.366 | 1.206 | 1.197 |
| soa_peak_v | at most 1.5 | 1.257 | 1.139 | 1.370 | 1.258 | 1.255 |
| area_um2 | at most 40000 | 29190 | | | | |

The hand calculation predicted 15.5 dBm, 83% drain efficiency and 69% total efficiency at tt. The extracted block
gives 15.46 dBm, 80.6% and 64.0%. The driver power is the second check of the hand calculation: the schematic
takes 9.4 mW from VDDD at tt (`rimdrive periodic --corner tt` at commit 440f15c) against the hand value of 8.8 mW,
and the extraction's wiring capacitance brings it to 11.3 mW.

The worst edge is at ss_hot (42.1 ps against the 80 ps limit), where the PMOS is weakest. The worst stress is at
ff_cold (1.37 V against 1.5 V), where the gate-drain coupling of the fast last stages pushes the node past the
rail. The periodic edges fall near the zero of the load current, so these rows say little about switching against
load current, which the stream bench judges (rows dsm_t_switch, dsm_vds_peak and dsm_soa_peak).

## Extraction that sign-off simulates

Magic extracts every finger of the layout as a device of its own, 488 for the signed-off block and 1,730 for the
cascode leg, and ngspice spends most of a run on them. `rimdrive merge` therefore joins the fingers that share
their four nets, their model, their width and length into one line with `m` set to their count, and sign-off
simulates that netlist (`extracted` in each sign-off configuration, built by `make merged` and `make
cascode-merged` from Magic's extraction of a copy of the configuration without that key). The drain and source
areas and perimeters are averaged over the joined fingers, with a finger whose drain is the others' source counted
the other way round, so the junction capacitance of the whole device is kept. A finger whose source area is 0
(Magic gives the whole shared source diffusion of each bias decoupling device to one of its fingers) keeps the
kit's own formula and is joined only with others of that kind. The capacitors are copied as they are. The
signed-off block merges to the 28 devices of its schematic, and the cascode leg to 36, its schematic's 34 and one
more line for each bias decoupling device, whose fingers are of both kinds.

The fingers must be joined with `m` and not as one device of the summed width with `ng` fingers, because the kit's
PSP model does not treat the two alike. A 100 um PMOS of ten 10 um fingers, its gate driven from 1.2 V to 0 V
through 100 ohm at tt, reaches 50% 5.44 ps after the step as ten devices and as one device with `m=10`, 4.24 ps as
`w=100u ng=10` with the fingers' summed diffusion areas, and 6.74 ps as `w=100u ng=10` with no areas, which is how
the schematic writes its stages. tests/test_merge.py runs a hand-written extraction of seven fingers and its merged
form through ngspice and holds both crossings within 0.01 ps. In that case the schematic's form carried about a
quarter more gate charge than the layout's fingers. NMOS stages and other corners were not measured
(signoff/pending, row rimdrive:model:finger-form).

The merged and the per-finger extraction of the cascode leg (Magic's extraction of the layout of commit bb9aed4)
were run side by side with `rimdrive periodic`. Every figure of the bench agrees within 0.2%, edges and stalls
included, except the shoot-through, which differs by 7% at ss_hot and 0.5% at ff_cold. It is the peak of a narrow
overlap current, which the two runs sample at different time points.

| Figure | ss_hot, per finger | ss_hot, merged | ff_cold, per finger | ff_cold, merged |
|---|---|---|---|---|
| pout_dbm | 13.363 | 13.363 | 16.441 | 16.441 |
| eta_total_pct | 38.593 | 38.593 | 45.297 | 45.297 |
| shoot_through_pct | 3.024 | 2.798 | 0.00090 | 0.00091 |
| t_sw_ps | 365.97 (4 edges stall) | 365.97 (4 edges stall) | 27.745 | 27.745 |
| vds_peak_v | 0.7527 | 0.7527 | 0.9963 | 0.9964 |
| soa_peak_v | 1.1493 | 1.1493 | 1.3772 | 1.3772 |
| ngspice time | 326 s | 4.9 s | 311 s | 4.1 s |

The whole stream bench at tt (`rimdrive stream --corner tt` on both netlists, run side by side) agrees the same
way: t_sw 51.709 ps and 51.710 ps, vds_peak 1.1802 V and 1.1807 V, soa_peak 1.2890 V both, and shoot-through
4.82% and 4.67%. The per-finger run took 1,518 s and the merged one 23.8 s.

For the signed-off block, the sign-off run on the merged extraction (`make signoff` on the code of commit bb9aed4)
gave the figures of its per-finger run (section Hand cut against the sized block) to the digits of that table on
every periodic and stream row at every corner, for example dsm_vds_peak 1.619 V at ff_cold and 1.501 V at ss_hot,
dsm_shoot_through 5.748% at ff_cold and t_switch 45.27 ps at ss_hot. Only the mismatch row moved, to 0.92% from
0.87%, because the kit draws the width and length mismatch of an instance once for all its `m` copies, where the
per-finger netlist draws it for every finger. The merged netlist thus draws mismatch once a stage, as the schematic
does, which spreads the samples wider.

The stream runs that stopped in ngspice with "timestep too small" were traced in part to the bench. Three of the
six failures that were run again (two of CI's short study, three of a 16-trial study at ff_cold with seed 2, and
the single_leg fault's copy at ss_hot) stopped on the stream's stop time, because the last breakpoint of the
input sources fell on it. The inputs now hold their last level one bit past the stop time, and the three runs go
through. The other stops fall on the corner of an input edge, and they move with any change to the run. Seven
such stops were run again with one ngspice option each (the three above and four of a 16-trial study with seed
3). `xmu=0.3`, which damps the trapezoidal rule, mended all seven and `rshunt=1e12` five of them. On the first
three, `method=gear` and `abstol=1e-10` mended two each, and `reltol=1e-4`, `chgtol=1e-16`, `vntol=1e-5` and a
1 ps largest step none. The damping also damps the load's resonator: on the signed-off block's merged extraction (`signoff sim` of both
benches at the five corners, code of commit 36ac13e) `xmu=0.3` lowered pout at ss_hot from 13.74 dBm to 13.58 dBm
and eta_total from 56.6% to 55.2%, and raised dsm_shoot_through at ff_cold from 5.75% to 7.82%, so it is not used.
The shunts of `rshunt=1e12` (1 Tohm from every node to ground) left every figure of the same runs as it was to its
last printed digit. With the shunts in both decks the seed-3 study still lost 4 of its 16 trials, as without
them, but partly other ones. The benches therefore keep ngspice's defaults, and a sizing study runs a deck that
ngspice stops with a timestep too small once more with the shunts (the benches' `--second-run`, which every trial
passes): the seed-3 study then lost 2 trials, after 4 second runs. Sign-off voids a run with any ngspice error, so
its runs get no second run, and the single_leg fault's stream run at ss_hot still stops (signoff/pending, row
rimdrive:study:solver-failures).

## Hand cut against the sized block

The sized block is trial 87 of the study tpe100 (sizing guide, section Sampler comparison): wn 460 um, wp 850
um, 3 stages, first stage 23 um, pull-up ratios 3, 3.5, 2.5 and pull-down ratios 1.25, 4, 2.5. No trial of the
single leg's studies is feasible: the 19 of their 400 trials that read dsm_vds_peak at or under 1.5 V all read
dsm_shoot_through over 10%. Trial 87 is the trial whose rows are least violated in sum. Its design currents were set from its own runs (the comments of
its [layout] table), because the extracted VSSA peak at ff_cold (105.3 mA) was above the hand cut's 95 mA.

Both blocks were laid out, extracted and signed off outside CI with the same code. The hand cut ran as
`make update views && signoff run signoff/hbridge.toml -j 4` on commit 2783610, whose design/hbridge.toml was
the hand cut, and the sized block as `make views && signoff run signoff/hbridge.toml -j 8` on commit
14cf1b0. Each cell gives the hand cut, then the sized block, on the capacitance-only extraction. The
driver power is p_vddd_mw of the periodic bench, and the mismatch row is the worst of its 20 samples at tt.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| pout (dBm) | at least 12 | 15.46, 15.38 | 13.88, 13.74 | 16.63, 16.60 | 15.52, 15.47 | 15.41, 15.31 |
| eta_drain (%) | at least 45 | 80.6, 80.2 | 76.2, 75.2 | 83.2, 83.2 | 81.1, 81.0 | 80.1, 79.5 |
| eta_total (%) | at least 30 | 64.0, 61.5 | 59.7, 56.6 | 66.3, 64.1 | 64.5, 62.2 | 63.6, 60.8 |
| shoot_through (%) | at most 10 | 0.39, 0.54 | 2.10, 0.99 | 0.61, 0.03 | 0.37, 0.84 | 0.65, 0.48 |
| t_switch (ps) | at most 80 | 24.3, 21.0 | 42.3, 45.3 | 16.4, 14.3 | 23.4, 21.3 | 25.4, 21.1 |
| vds_peak (V) | at most 1.5 | 1.203, 1.244 | 1.046, 1.061 | 1.365, 1.395 | 1.207, 1.246 | 1.197, 1.239 |
| soa_peak (V) | at most 1.5 | 1.257, 1.266 | 1.139, 1.149 | 1.370, 1.395 | 1.258, 1.268 | 1.255, 1.264 |
| shoot_through_mc (%) | at most 10 | 0.89, 0.87 | | | | |
| dsm_shoot_through (%) | at most 10 | 6.31, 3.23 | 3.28, 1.43 | **13.72**, 5.75 | 7.99, 2.33 | 5.13, 3.39 |
| dsm_t_switch (ps) | at most 80 | 38.0, 35.3 | 72.6, 66.4 | 18.9, 18.5 | 41.8, 33.1 | 36.9, 37.6 |
| dsm_vds_peak (V) | at most 1.5 | **1.593, 1.576** | **1.545, 1.501** | **1.622, 1.619** | **1.630, 1.569** | **1.564, 1.586** |
| dsm_soa_peak (V) | at most 1.5 | **1.593, 1.576** | **1.545, 1.501** | **1.622, 1.619** | **1.630, 1.569** | **1.564, 1.586** |
| area (um2) | at most 40000 | 29190, 33331 | | | | |
| driver power (mW) | | 11.3, 13.1 | 8.9, 10.4 | 14.1, 16.3 | 11.3, 13.1 | 11.3, 13.1 |

Misses are in bold. The sized block meets dsm_shoot_through, which the hand cut missed at ff_cold (5.75%
against 13.72%), and keeps every row that the hand cut met, so it meets 12 of the 14 rows against 11. It also
shortens the edges at four corners of each bench. Which of its changes (a first stage 2.3 times wider, a
pull-down second stage of ratio 4) lowers the crowbar current was not probed. The price is driver power, 1.8 mW more at tt, which costs 2.2 to 3.1 points of total
efficiency, and 4,141 um2 of area, both well inside their limits. dsm_vds_peak drops at four corners and rises
at fs, and at ss_hot it stands 1 mV past the limit, so the clamp of the switch that turns off still sets it.

The study judged the trial on the schematic with the capacitance estimated from the hand cut's extraction. Its
worst-corner figures against the extraction of the sized block:

| Row | Study estimate | Extracted | Worst corner (estimate, extracted) |
|---|---|---|---|
| pout (dBm) | 13.75 | 13.74 | ss_hot, ss_hot |
| eta_drain (%) | 75.3 | 75.2 | ss_hot, ss_hot |
| eta_total (%) | 56.59 | 56.59 | ss_hot, ss_hot |
| shoot_through (%) | 0.57 | 0.99 | ss_hot, ss_hot |
| t_switch (ps) | 49.0 | 45.3 | ss_hot, ss_hot |
| vds_peak (V) | 1.397 | 1.395 | ff_cold, ff_cold |
| soa_peak (V) | 1.397 | 1.395 | ff_cold, ff_cold |
| dsm_shoot_through (%) | 3.51 | 5.75 | ff_cold, ff_cold |
| dsm_t_switch (ps) | 58.0 | 66.4 | ss_hot, ss_hot |
| dsm_vds_peak (V) | 1.629 | 1.619 | ff_cold, ff_cold |
| area (um2) | 33,080 | 33,331 | formula, drawn |

The power, efficiency and stress rows lie within 1% of the extraction, and the area within 0.8%. The study read
both shoot-through rows low (0.57% against 0.99%, 3.51% against 5.75%) and the stream's worst edge 8 ps short,
so the margins of 2 and 4 points and 10 ps in design/space.toml are what kept the trial's extracted figures inside
their limits. design/parasitics.toml and the area formula were refreshed from this layout (`make parasitics` at
commit 14cf1b0), so later studies start from it.

## Layout drawn for RMS and peak currents

Every strap, contact row and via array of the layout is sized from two currents of its net, which the sizing
file's [layout] table gives as `{rms = ..., peak = ...}` in mA. The RMS current is held to the electromigration
limits of the SG13G2 Process Specification, section 2.15. Those limits hold for the average current over 11
years at 105 C, and the RMS current is never below the magnitude of the average, so the same figure also bounds
the self-heating of the nets whose current reverses. Section 2.15 gives no limit for the peak. The peak sets the
drop along a wire during an edge, which the capacitance-only extraction of sign-off does not see, so each strap
is drawn at the larger of its RMS width and the width that keeps the drop at its peak inside its path's budget.

### Design currents

`rimdrive currents probe` measures the currents. It runs the periodic bench and the stream bench's four pattern
parts at the five corners, on the extraction for the nets that a bench sees at a pin (VDDA and VDDB, VSSA and
VSSB, VDDD, VSS, the load), and on the schematic with 0 V sources in the gate, bulk and drain connections for the
nets inside the block (switch gates, wells and ties, driver drains, and in the cascode leg the cascode gates and
wells and the decoupling gates). A probed figure is carried to the extraction by the ratio of a pin's extracted
to schematic figure, never below 1 (the switch side by VDDA or VSSA, the gates by the larger of VDDD and VSS, the
drivers by VDDD or VSS, the bias nets by their bias source). `rimdrive currents table` takes the largest RMS and
the largest peak of each net over every run, adds 10% and writes the table with the command that made it.
`rimdrive currents check` compares a later run with the table and exits 1 where a measured figure is above its
design figure. The benches print the RMS and the peak of every pin over their window (i_PIN_rms_ma and
i_PIN_peak_ma), so a sign-off run can be checked too.

The design currents of the sized block, from the extraction of its earlier layout (`rimdrive currents probe
--design design/hbridge.toml --extracted` on that layout's merged extraction, code of commit f17fc61):

| Net | RMS, mA | Peak, mA | Sizes |
|---|---|---|---|
| VDDA, VDDB | 36.0 | 155.5 | supply plate, TopVia1 |
| VSSA, VSSB | 36.0 | 147.5 | supply plate, TopVia1 |
| OUTA, OUTB | 47.5 | 66.5 | output plate |
| VDDD | 32.5 | 121.0 | VDDD rails and straps |
| VSS | 36.0 | 136.0 | VSS spine |
| PMOS, NMOS switch channel | 36.0, 36.0 | 155.5, 147.5 | switch stripes, contacts and vias |
| GPx, GNx (switch gates) | 13.5, 8.0 | 66.5, 36.5 | gate bars and buses |
| PMOS, NMOS driver drain, per um | 0.050, 0.115 | 0.350, 0.770 | driver strips, input bars, TopMetal1 pieces |
| PMOS switch well, NMOS switch substrate | 2.0, 1.5 | 18.0, 11.5 | tap strips and their via stacks |

Every largest figure falls at ff_cold. The RMS figures come mostly from the periodic bench and the peaks from the
stream's pattern parts, where the edges meet the load current. Peak over RMS is 3.7 to 4.3 on the supplies, 4.9 on
GPx and 7.7 to 9 on the wells, so a strap sized for the peak against section 2.15 is four to nine times wider than its
RMS current needs. The cascode leg's table was made the same way on its own extraction (VDDA 50.5 mA RMS and
298.5 mA peak, VBP 22.0 mA and 137.5 mA per leg).

The table was taken on the extraction of the layout drawn for peak currents, whose wiring is heavier. Measured
again on the merged extraction of the new layout (`rimdrive currents probe --extracted` and `rimdrive currents
check`, code of commit f17fc61), every figure stays under its design figure, the nearest being VDDA at 32.2 mA RMS
and 135.3 mA peak against 36.0 mA and 155.5 mA, and VSS at 31.8 mA and 125.0 mA against 36.0 mA and 136.0 mA.

### Strap rules

The generator judges a stack of metals by each layer's share of its current, which the layers take by sheet
conductance at the target values of section 2.13 (110 mohm per square for Metal1, 88 mohm for Metal2 to Metal5).
A layer reaches its own limit at a stack current of its limit over its share, and the stack carries the least of
these. A strap that is too narrow for its RMS current is reported OVER and refused.

The drop is taken at the largest sheet resistance of section 2.13 (135 mohm for Metal1, 103 mohm for Metal2 to
Metal5, 21 mohm for TopMetal1), raised by each layer's temperature coefficient from 27 C to 125 C, so 180, 138
and 28.6 mohm per square. Each path starts where it leaves its pin's labelled shape.

| Path | Budget | Drawn as |
|---|---|---|
| supply plate to the farthest finger | 2% of the typical vdd, 24.0 mV | the plate is the pin; the stripe half over each finger, spread along it |
| output plate to the farthest finger | 24.0 mV | the plate from its label to the switch or cascode rows, then the stripe half |
| inner net (cascode) | 24.0 mV | the Metal5 and TopMetal1 plate from the switch's lower half to the cascode's upper half |
| VDDD rails to the farthest PMOS driver | 24.0 mV | each leg's strap from the nearer rail, carrying half the pin's peak at most, then the stage's TopMetal1 piece |
| VSS spine to the farthest NMOS driver | 24.0 mV | the spine is the pin; the stage's TopMetal1 piece |
| gate bus, last stage to the far finger | 2 ps | Elmore RC of the lead and of the bus over the switch, with 1.45 fF per um of gate |
| bias bus (cascode), pin to the far finger | 2 ps | the same, with the cascode's gate |

A strap that carries current to stages beyond it carries their peaks added, but never more than its pin's share.
A driver's TopMetal1 piece runs on over the bar above it where its own height would take more than half the
budget. VDDD now has a rail at the bottom of the block as well as at the top, both labelled, so that each leg's
strap is fed from both ends. The cut arrays are held to section 2.15 by their RMS current, and the table prints
the drop across each at its peak current with the largest cut resistance of section 2.14 (4 ohm a TopVia1, 20
ohm a Via1 to Via4). That drop is not counted in a budget. Every search for a width stops at 200 um or at a fixed
count, and a drawing that can't be made, such as a driver finger too short for its strip's TopVia1, a tap stack too
short for one TopVia1 or a piece that alone takes the whole budget, is refused at once with the strap's name.

The generator prints each strap's RMS current, its limit, its peak, its drop or RC and its budget, and writes no
GDS when a strap is over a limit or a budget. A few rows of the sized block's table:

| Strap | RMS, mA | Limit, mA | Peak, mA | Drop | Budget | Size |
|---|---|---|---|---|---|---|
| VDDX plate (TopMetal1) | 36.0 | 71.4 | 155.5 | 0.83 mV | 24.0 mV | 4.76 um |
| NMOS switch stripe half | 0.78 | 0.79 | 3.21 | 1.46 mV | | 47 stripes, Metal1 and Metal2 |
| GPX gate bus (Metal2 to Metal5) | 13.5 | 13.6 | 66.5 | 0.55 ps | 2.0 ps | 1.70 um, 43.6 um long |
| VDDD strap (TopMetal1) | 32.5 | 42.75 | 121.0 | 23.53 mV | 24.0 mV | 2.85 um, 30.8 um to MP_PU3 |
| VSS spine (TopMetal1) | 36.0 | 42.75 | 136.0 | 1.81 mV | 24.0 mV | 2.85 um |

### Area and wiring

Both leg styles were drawn again from their new tables (`make views cascode-views`, code of commit f17fc61). The
wiring is the sum of the capacitors of each net in Magic's extraction (`signoff extract`), before and after.

| Figure | Sized block, before | Sized block, after | Cascode hand cut, before | Cascode hand cut, after |
|---|---|---|---|---|
| area, um2 | 33,331 | 11,996 | 165,606 | 54,352 |
| switch node (OUTA), fF | 793 | 444 | 2,280 | 729 |
| PMOS inner net (PSA), fF | | | 2,627 | 753 |
| NMOS inner net (NSA), fF | | | 1,352 | 557 |
| PMOS switch gate (GPA), fF | 516 | 370 | 1,575 | 844 |
| NMOS switch gate (GNA), fF | 265 | 203 | 485 | 316 |
| chain nets PUA1, PUA2, fF | 136, 298 | 100, 204 | 289, 890 | 197, 473 |
| chain nets PDA1, PDA2, fF | 79, 159 | 60, 115 | 108, 251 | 72, 165 |

The "before" layouts are those of the code of commit d78809d, whose straps were sized for the peak against
section 2.15. The sized block now meets the area row with 28,000 um2 to spare, and the cascode hand cut comes
within 1.4 times of it. Its wiring fell by about two thirds on the PMOS inner net and the switch node, by 59% on
the NMOS inner net and by 46% on the PMOS switch gate.

### Sign-off of the sized block

`make signoff` on the new layout passed DRC, LVS, extraction, the rebuilt netlist and both faults, and met 12 of
its 14 rows, as before. Each cell gives the layout drawn for peak currents (section Hand cut against the sized
block), then the new one, on the capacitance-only extraction (`signoff run signoff/hbridge.toml --only spec -v`,
code of commit f17fc61).

| Row | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| pout (dBm) | at least 12 | 15.38, 15.39 | 13.74, 13.76 | 16.60, 16.60 | 15.47, 15.47 | 15.31, 15.31 |
| eta_drain (%) | at least 45 | 80.2, 81.4 | 75.2, 76.3 | 83.2, 84.6 | 81.0, 82.2 | 79.5, 80.7 |
| eta_total (%) | at least 30 | 61.5, 63.4 | 56.6, 58.4 | 64.1, 66.1 | 62.2, 64.1 | 60.8, 62.7 |
| shoot_through (%) | at most 10 | 0.54, 0.03 | 0.99, 1.49 | 0.03, 0.10 | 0.84, 0.13 | 0.48, 0.04 |
| t_switch (ps) | at most 80 | 21.0, 18.0 | 45.3, 34.4 | 14.3, 12.5 | 21.3, 17.9 | 21.1, 18.5 |
| vds_peak (V) | at most 1.5 | 1.244, 1.275 | 1.061, 1.064 | 1.395, 1.424 | 1.246, 1.277 | 1.239, 1.271 |
| soa_peak (V) | at most 1.5 | 1.266, 1.275 | 1.149, 1.153 | 1.395, 1.424 | 1.268, 1.277 | 1.264, 1.271 |
| shoot_through_mc (%) | at most 10 | 0.87, 0.13 | | | | |
| dsm_shoot_through (%) | at most 10 | 3.23, 4.62 | 1.43, 2.39 | 5.75, 8.59 | 2.33, 3.80 | 3.39, 4.70 |
| dsm_t_switch (ps) | at most 80 | 35.3, 31.5 | 66.4, 56.6 | 18.5, 16.5 | 33.1, 29.7 | 37.6, 33.6 |
| dsm_vds_peak (V) | at most 1.5 | **1.576, 1.610** | **1.501, 1.526** | **1.619, 1.655** | **1.569, 1.599** | **1.586, 1.621** |
| area (um2) | at most 40000 | 33331, 11996 | | | | |
| driver power (mW) | | 13.1, 12.1 | 10.4, 9.5 | 16.3, 15.1 | 13.1, 12.1 | 13.1, 12.1 |

The lighter wiring shortens every edge and saves 1 mW of driver power, about 2 points of total efficiency. It
also lets the switch node ring harder on the hard edges of the stream: the stream's shoot-through at ff_cold rose
from 5.75% to 8.59%, inside its limit with less margin than the study's 4 points, and dsm_vds_peak rose by 25 to
36 mV at every corner. dsm_soa_peak takes the values of dsm_vds_peak. Both stream stress rows stay missed, as they
were (signoff/pending).

### Sign-off of the cascode leg

`make cascode-signoff` on the new cascode layout passed DRC, LVS, extraction, the rebuilt netlist and the
single_leg fault, and met 12 of its 14 rows. It misses the area row (54,352 um2) and the stream's edge at ss_hot,
where 4 edges still stall (661.8 ps). The periodic edge at ss_hot, which every rise stalled before, is met. The
figures are from `signoff run signoff/hbridge_cascode.toml --only spec -v` on the same code.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| pout (dBm) | at least 12 | 15.20 | 13.41 | 16.45 | 15.27 | 15.12 |
| eta_drain (%) | at least 45 | 69.9 | 64.7 | 72.2 | 70.4 | 69.4 |
| eta_total (%) | at least 30 | 46.8 | 41.9 | 48.9 | 47.3 | 46.4 |
| shoot_through (%) | at most 10 | 0.14 | 1.00 | 0.00 | 0.14 | 0.04 |
| t_switch (ps) | at most 80 | 22.3 | 42.0 | 20.4 | 24.6 | 25.2 |
| vds_peak (V) | at most 1.5 | 0.830 | 0.794 | 1.038 | 0.862 | 0.826 |
| soa_peak (V) | at most 1.5 | 1.270 | 1.154 | 1.379 | 1.271 | 1.268 |
| shoot_through_mc (%) | at most 10 | 0.19 | | | | |
| dsm_shoot_through (%) | at most 10 | 1.95 | 1.76 | 3.35 | 2.26 | 2.33 |
| dsm_t_switch (ps) | at most 80 | 37.0 | **661.8** | 27.4 | 35.9 | 45.8 |
| dsm_vds_peak (V) | at most 1.5 | 1.252 | 1.268 | 1.299 | 1.253 | 1.259 |
| dsm_soa_peak (V) | at most 1.5 | 1.314 | 1.368 | 1.380 | 1.349 | 1.286 |
| area (um2) | at most 40000 | **54352** | | | | |
| driver power (mW) | | 23.3 | 18.4 | 29.1 | 23.4 | 23.3 |

In the faults check the single_leg copy failed dsm_vds_peak by value at every corner (1.511 V to 1.611 V,
clean-clone CI run of commit f66b665), and its stream run at ss_hot, which stopped in ngspice on the layout drawn
for peak currents, ran through. The cascode's floorplan is
still the single leg's with the cascode stacks added below each switch, and its height is set by the chains'
TopMetal1 pieces, the bias buses and the decoupling. Four of the eight cascode sizings of tests/cases/area/ are
refused, each because the piece that feeds its widest last stage across the driver column alone takes 25 to 42 mV
of the budget, so the cascode's area formula in design/parasitics.toml is still the one fitted on layouts drawn
for peak currents (signoff/pending, rows rimdrive:area:cascode-fit and rimdrive:layout:cascode).

### Wire resistance

`make -j 6 wire` ran on the sized block's new layout (5,158 resistors, code of commit f17fc61). The figures in
parentheses are on the capacitance-only extraction of the same layout: the periodic rows from the sign-off run
above, and the stream rows from `rimdrive stream --parts rise_b,rise_a,fall_a,fall_b` on the merged extraction,
so that both columns cover the same four pattern parts.

| Figure | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| pout_dbm | at least 12 | 15.10 (15.39) | 13.48 (13.76) | 16.31 (16.60) | 15.18 (15.47) | 15.03 (15.31) |
| eta_drain_pct | at least 45 | 78.8 (81.4) | 73.8 (76.3) | 81.7 (84.6) | 79.5 (82.2) | 78.1 (80.7) |
| eta_total_pct | at least 30 | 60.9 (63.4) | 56.2 (58.4) | 63.5 (66.1) | 61.6 (64.1) | 60.3 (62.7) |
| shoot_through_pct | at most 10 | 0.31 (0.03) | 1.38 (1.49) | 0.13 (0.10) | 0.58 (0.13) | 0.07 (0.04) |
| t_sw_ps | at most 80 | 19.5 (18.0) | 36.8 (34.4) | 14.0 (12.5) | 19.4 (17.9) | 20.0 (18.5) |
| vds_peak_v | at most 1.5 | 1.263 (1.275) | 1.060 (1.064) | 1.406 (1.424) | 1.265 (1.277) | 1.259 (1.271) |
| soa_peak_v | at most 1.5 | 1.268 (1.275) | 1.153 (1.153) | 1.406 (1.424) | 1.270 (1.277) | 1.267 (1.271) |
| dsm shoot_through_pct | at most 10 | 3.61 (3.50) | 2.23 (2.16) | 6.84 (5.26) | 3.78 (3.80) | 3.82 (3.59) |
| dsm t_sw_ps | at most 80 | 26.9 (25.4) | 56.1 (54.7) | 17.2 (14.4) | 25.8 (23.7) | 29.0 (27.5) |
| dsm vds_peak_v | at most 1.5 | **1.592 (1.610)** | **1.513 (1.526)** | **1.628 (1.655)** | **1.580 (1.599)** | **1.602 (1.621)** |
| dsm soa_peak_v | at most 1.5 | **1.592 (1.610)** | **1.513 (1.526)** | **1.628 (1.655)** | **1.580 (1.599)** | **1.602 (1.621)** |

With wire resistance the new layout meets every row that the capacitance-only sign-off meets, and no edge stalls.
The resistance costs 0.28 to 0.29 dB of output power, 2.5 to 2.9 points of drain and 2.2 to 2.6 points of total
efficiency, up to 0.45 points of periodic shoot-through (sf) and 1.5 to 2.4 ps on the periodic edges, as on the
layout drawn for peak currents (section Wire resistance of the sized block). On the pattern parts it adds 1.6
points of shoot-through at ff_cold (6.84% against 5.26%) and up to 2.8 ps on the worst edge, and it lowers
dsm_vds_peak by 13 to 27 mV, because the straps damp the node's overshoot. The pattern parts settled within 0.17%
at every corner. The modulator segment was not run with resistance. The study's margins for the rows that
resistance moves (design/space.toml) were checked against these costs and kept, each now with this run as its
reason.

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
which extracts the layout with `parasitics = "rc"` by `signoff extract` (4,532 resistors) and runs the periodic
bench and the stream bench's four pattern parts (`--parts rise_b,rise_a,fall_a,fall_b`) on that netlist at the
five corners. The tables below come from that run on the layout of commit d2013dd, whose straps are judged by each
layer's share of their current. The figures in parentheses are the same benches on the capacitance-only
extraction of the same layout (`signoff sim signoff/hbridge.toml periodic --samples 0`, and `rimdrive stream
--parts` with the four pattern parts on signoff's extracted netlist), run the same day.

Periodic bench:

| Figure | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| pout_dbm | at least 12 | 15.16 (15.46) | 13.59 (13.88) | 16.33 (16.63) | 15.22 (15.52) | 15.11 (15.41) |
| eta_drain_pct | at least 45 | 77.8 (80.6) | 73.6 (76.2) | 80.1 (83.2) | 78.3 (81.1) | 77.3 (80.1) |
| eta_total_pct | at least 30 | 61.4 (64.0) | 57.3 (59.6) | 63.5 (66.2) | 61.9 (64.5) | 61.0 (63.5) |
| shoot_through_pct | at most 10 | 0.58 (0.49) | 2.40 (2.47) | 1.13 (0.78) | 0.63 (0.46) | 1.05 (0.74) |
| t_sw_ps | at most 80 | 25.5 (24.3) | 43.5 (42.1) | 17.7 (16.5) | 24.6 (23.4) | 26.6 (25.4) |
| vds_peak_v | at most 1.5 | 1.201 (1.203) | 1.038 (1.046) | 1.362 (1.366) | 1.205 (1.206) | 1.195 (1.197) |
| soa_peak_v | at most 1.5 | 1.257 (1.257) | 1.139 (1.139) | 1.371 (1.370) | 1.259 (1.258) | 1.255 (1.255) |

Stream bench, the four pattern parts:

| Figure | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| shoot_through_pct | at most 10 | 6.34 (5.38) | 3.74 (3.28) | 10.76 (8.76) | 8.18 (7.14) | 5.71 (4.73) |
| t_sw_ps | at most 80 | 34.2 (33.5) | 664.5 (70.3), four edges stall | 21.4 (18.5) | 38.5 (37.8) | 32.9 (32.0) |
| vds_peak_v | at most 1.5 | 1.591 (1.593) | 1.541 (1.545) | 1.627 (1.622) | 1.626 (1.630) | 1.564 (1.564) |
| soa_peak_v | at most 1.5 | 1.591 (1.593) | 1.541 (1.545) | 1.627 (1.622) | 1.626 (1.630) | 1.564 (1.564) |

Every periodic row is still met. The wire resistance costs about 0.3 dB of output power, 2.3 to 3.1 points of
efficiency and about 1 ps on the worst edge. On the pattern parts it adds up to 2 points of shoot-through (10.76%
at ff_cold, past the 10% limit) and, at ss_hot, it stalls four of the hard edges, whose node misses the bit by a
little with resistance. On the capacitance-only extraction the same edges take 70.3 ps, 8 ps more than before the
straps were judged by share, because the wider straps added capacitance (the switch node rose from 749 fF to 828
fF). The resistance leaves dsm_vds_peak where it was, because the stress is set by the third-quadrant clamp of the
switch that turns off. The pattern parts settled within 0.2% at every corner on both netlists. The modulator
segment was not run with resistance. Both misses with resistance stood in signoff/pending
until the sized block replaced the hand cut (section Wire resistance of the sized block).

### Wire resistance of the sized block

`make -j 8 wire` ran on the sized block's layout of commit 14cf1b0 (5,633 resistors, 17 min on 8 cores). The
figures in parentheses are signoff's on the capacitance-only extraction of the same layout (section Hand cut
against the sized block). Note that signoff's stream figures also cover the modulator segment, which the
wire-resistance run leaves out.

| Figure | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| pout_dbm | at least 12 | 15.10 (15.38) | 13.46 (13.74) | 16.31 (16.60) | 15.18 (15.47) | 15.02 (15.31) |
| eta_drain_pct | at least 45 | 77.5 (80.2) | 72.8 (75.2) | 80.3 (83.2) | 78.3 (81.0) | 76.8 (79.5) |
| eta_total_pct | at least 30 | 59.0 (61.5) | 54.4 (56.6) | 61.6 (64.1) | 59.7 (62.2) | 58.4 (60.8) |
| shoot_through_pct | at most 10 | 0.88 (0.54) | 0.89 (0.99) | 0.02 (0.03) | 0.72 (0.84) | 0.75 (0.48) |
| t_sw_ps | at most 80 | 21.8 (21.0) | 45.3 (45.3) | 15.5 (14.3) | 21.9 (21.3) | 22.3 (21.1) |
| vds_peak_v | at most 1.5 | 1.238 (1.244) | 1.059 (1.061) | 1.386 (1.395) | 1.241 (1.246) | 1.233 (1.239) |
| soa_peak_v | at most 1.5 | 1.265 (1.266) | 1.149 (1.149) | 1.386 (1.395) | 1.267 (1.268) | 1.263 (1.264) |
| dsm shoot_through_pct | at most 10 | 2.72 (3.23) | 1.41 (1.43) | 4.73 (5.75) | 2.13 (2.33) | 2.77 (3.39) |
| dsm t_sw_ps | at most 80 | 29.1 (35.3) | 62.0 (66.4) | 18.4 (18.5) | 30.0 (33.1) | 31.2 (37.6) |
| dsm vds_peak_v | at most 1.5 | 1.564 (1.576) | 1.499 (1.501) | 1.603 (1.619) | 1.572 (1.569) | 1.573 (1.586) |

With wire resistance the sized block holds every row that it meets on the capacitance-only extraction. The hand
cut's two misses with resistance are gone: no stream edge stalls at ss_hot (62.0 ps against 664.5 ps for the
hand cut), and the pattern parts' shoot-through at ff_cold is 4.73% against 10.76%. The resistance costs about
0.3 dB of output power and 2.2 to 2.9 points of efficiency, as it did for the hand cut. dsm_vds_peak stays missed
at four corners. The pattern parts settled within 0.17% at every corner.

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
below 1.08 V, the vdd of ss_hot). design/hbridge.toml stays the single leg, because it is the block that is signed
off. The cascode cut is kept in design/hbridge_cascode.toml, which is laid out and judged by its own sign-off
configuration outside CI (section Cascode layout).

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

The area row is not part of a schematic run. The cut's layout draws 492.10 x 336.53 um (165,606 um2), about four
times the 40,000 um2 limit, and the cascode's area formula gives 165,391 um2. The acpr row has no bench yet. The
worst pair at ff_cold is not in the legs at all. It is the output of the first pull-up stage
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

The cut meets every row on the schematic only. Its layout (section Cascode layout) misses the area row by a factor
of four and stalls its rises at ss_hot, so the single leg stays the signed-off block. CI runs the cascode's own
sign-off beside it. The single_leg fault that comes with it, the ss_hot edge and the junctions that the extraction
leaves out each stand in signoff/pending.

No other cascode sizing of the study's space does better with the layout generator as it is (sizing guide,
section Cascode area). With the 1000 um of bias decoupling that keeps the bias settled, the smallest cascode it
draws is 51,979 um2, at the space's lowest widths and a 2 um first stage, and that sizing misses the output power,
both shoot-through rows and every edge. A 96-trial study with the cascode's extracted capacitance and area formula
(cascode_area96) found no feasible sizing: every trial that ran stalled an edge, mostly at ss_hot, and none of
them came under 113,600 um2 by the formula. The cascode's area floor is the generator's drawing of the chains and of the
decoupling, not its switches and cascodes, whose 1,120 fingers of 10 um at the 0.51 um pitch cover about
5,700 um2 of the hand cut's 165,606 um2, so a denser floorplan of both is the next step. Whether it can close
the gap is not known: the chains' strips carry their saturation current by the rules of section 2.15 of the
SG13G2 Process Specification, and the chains that the ss_hot edge needs are the large ones (the 16 trials of the
study with first stages of 28 um to 39 um that ran lay between 119,200 um2 and 643,000 um2 by the formula, and
still stalled).

## Cascode layout

layout/hbridge.py draws the cascode style from design/hbridge_cascode.toml with the same floorplan as the single
leg, and adds each side's cascode stack between its switch and the centre line. From the switch toward the centre
line each half holds the switch's own tap strip, the cascode's inner-net tap, the cascode, its gate bar, the bias
bus, the decoupling's gate bar, half of the bias decoupling and its tap strip. The pull-up half holds the PMOS
cascode and the VBP decoupling, the pull-down half the NMOS cascode and the VBN decoupling. Leg B is the mirror of
leg A, so each leg carries half of each decoupling device, and the two legs' bias buses meet over the VSS spine,
where VBP and VBN are labelled on Metal2.

The switch and its cascode sit in different wells and share no diffusion. The switch's lower stripes and the
cascode's upper stripes land on one Metal5 plane with a TopMetal1 plate over it, which is the inner net (PSA,
PSB, NSA and NSB are labelled on it), and the cascode's lower stripes land on the output plate, which runs over
the bias buses and the decoupling to the other half. The inner-net tap ties the cascode's well to that plane
through a via stack. The wells follow the SG13G2 layout rules as the kit's DRC deck states them:

| Structure | Drawn | Rule |
|---|---|---|
| PMOS cascode n-well (PSx) to the switch's n-well (VDDD) | 3.06 um of p-well | NW.b1 (section 5.1), 1.8 um, but the nBuLay that each ntap1 draws 0.24 um past its Activ must keep NBL.c (section 5.3), 3.2 um |
| isolation ring of the NMOS cascode | n-well 1.62 um wide on VDDD, with an ntap1 1 um wide on its left side | NBL.a (section 5.3), NW.e (section 5.1) |
| nBuLay | one box to the ring's outer edge, so it lies under the whole ring | nmosi.d, 0.62 um of ring over nBuLay |
| isolated p-well Activ and gate bar to the ring | 1.0 um | nmosi.c, 0.39 um; nmosi.b, nBuLay 1.24 um past the p-well Activ |
| ring and nBuLay to the switch's substrate tap and to the decoupling's Activ | at least 1.0 um | NBL.e, 1.0 um to N+ Activ, and NBL.f, 0.5 um to P+ Activ (section 5.3) |
| every finger to its tie | under 18 um | LU.a and LU.b (section 7.2), 20 um |

The nmosi rules come from the kit's extra rule deck, which gives no section number. The cascode well test cell
(layout/well_cell.py) holds the four wells of the leg on one small cell. Its extraction gives the isolated NMOS
the bulk NS and the own-well PMOS the bulk PS, and tests/test_well_cell.py checks that in every test run. Magic's
extraction models no junction of the isolated p-well to nBuLay and none of the cascode's n-well to the substrate,
so the extracted netlist leaves out those junction capacitances. The sizing layer's estimates of the inner nets
include them (design/parasitics.toml, tables estimate.pmos_inner and estimate.nmos_inner).

### Design currents

The cascode's [layout] table is measured as the single leg's (section Layout drawn for RMS and peak currents), on
its own extraction, with the cascode gates, wells and decoupling gates probed on the schematic and carried by
the bias sources' ratios. Its largest figures, all at ff_cold, are 50.5 mA RMS and 298.5 mA peak on VDDA, 54.0 mA
and 341.5 mA in the PMOS switch channel, 22.0 mA and 137.5 mA in each leg's VBP gates and 12.0 mA and 113.0 mA in
the VBP decoupling. The VDDA peak is almost five times the load current's, because the rail-side PMOS charges PSx
at every turn-on. The cascode gate currents are large because the node's edges couple through the cascodes'
gate-drain capacitance. Leg A's injection is mostly returned by leg B's cascode, which switches the other way,
so the bias bus between the legs carries it and the decoupling sees less. Its first table, of peaks only on the
schematic at ff_cold (commit 95abc5d), sized the straps against section 2.15 for the peak and gave the layout of
165,606 um2 that the following sections describe.

### Results after extraction

signoff/hbridge_cascode.toml judges the cascode's layout as signoff/hbridge.toml judges the single leg's, with the
benches given design/hbridge_cascode.toml for the bias. Its run on the layout of commit 744eaac (`make
cascode-signoff`, outside CI) passed DRC, LVS, extraction and the rebuilt netlist, and failed the area row and the
periodic edge at ss_hot. It judged 8 of its 14 rows met. The table gives the periodic rows on the capacitance-only
extraction from `signoff sim signoff/hbridge_cascode.toml periodic --samples 0` on the same layout, which repeated
the sign-off run's figures.

| Figure | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| pout_dbm | at least 12 | 15.18 | 13.36 | 16.44 | 15.25 | 15.10 |
| eta_drain_pct | at least 45 | 67.4 | 62.6 | 69.4 | 67.9 | 67.0 |
| eta_total_pct | at least 30 | 43.3 | 38.5 | 45.3 | 43.7 | 42.9 |
| shoot_through_pct | at most 10 | 0.14 | 2.87 | 0.001 | 0.08 | 0.21 |
| t_sw_ps | at most 80 | 31.8 | 363.9 (stall) | 27.8 | 33.3 | 36.0 |
| vds_peak_v | at most 1.5 | 0.794 | 0.752 | 0.996 | 0.829 | 0.786 |
| soa_peak_v | at most 1.5 | 1.265 | 1.148 | 1.376 | 1.266 | 1.263 |
| vbp_move_mv, vbn_move_mv | | 7.7, 14.6 | 15.2, 15.7 | 7.8, 17.6 | 18.0, 18.5 | 7.8, 11.3 |
| area_um2 | at most 40000 | 165606 | | | | |

The stream rows come from `signoff sim signoff/hbridge_cascode.toml dsm` on the same layout, because in the
sign-off run three of the five stream runs went past signoff's 30 minutes and gave no value. The configuration now
sets `patience = 3` for that reason.

| Figure | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| shoot_through_pct | at most 10 | 5.75 | 4.03 | 2.36 | 5.74 | 4.44 |
| t_sw_ps | at most 80 | 51.6 | 937.5 (28 edges stall) | 37.8 | 49.9 | 63.6 |
| vds_peak_v | at most 1.5 | 1.183 | 1.199 | 1.221 | 1.183 | 1.191 |
| soa_peak_v | at most 1.5 | 1.293 | 1.341 | 1.376 | 1.322 | 1.270 |
| vbp_move_mv, vbn_move_mv | | 64.3, 40.3 | 57.9, 40.6 | 71.7, 39.9 | 65.8, 40.6 | 62.6, 40.2 |

The single_leg fault turns this block into a single leg of the rail-side widths. In a copy of the project with
its patch applied, `signoff sim signoff/hbridge_cascode.toml dsm` read dsm_vds_peak 1.509 V to 1.610 V on the
per-finger extraction, missed at all five corners, against 1.183 V to 1.221 V above, so the fault fails the row by
value.

Since the merged extraction (section Extraction that sign-off simulates), the cascode's whole sign-off takes about
4 minutes on 8 cores, and CI runs it in `make check` beside the signed-off block's. Its run on the code of commit
bb9aed4 (`make cascode-signoff`, 253 s with the drawing and the extraction) passed DRC, LVS, extraction, the
rebuilt netlist and the lock, met 11 of its 14 rows and missed the area row and both edge rows at ss_hot (366.0 ps
periodic and 937.5 ps on the stream), each of which stands in signoff/pending. Its stream rows agree with the
per-finger run above within 0.005 V and 0.2 ps, except dsm_shoot_through, which read 4.67% at tt against 5.75% (2.19% to 5.98% over the
corners). A per-finger stream run at tt on the same code read 4.82% (section Extraction that sign-off simulates),
so most of that difference comes from the code since commit 744eaac, not from the merge. The faults check planted single_leg: the copy read dsm_vds_peak 1.565 V at tt, 1.610 V at ff_cold,
1.598 V at sf and 1.541 V at fs, but its stream run at ss_hot stopped in ngspice with "timestep too small", so the
check counts no catch (signoff/pending, row hbridge_cascode:faults:single_leg).

The cascode holds every terminal pair inside 1.5 V on both benches, 0.12 V inside at ff_cold, which the single
leg can't (1.630 V on the stream at sf). The bias nets move by at most 71.7 mV on the stream, inside the 100 mV of
the design note's bias figure (section Bias decoupling). But it misses two rows. At ss_hot every rise
stalls: OUTA stays near 0.09 V for about 250 ps after INA rises, because the pull-up chain's skewed first stage
(P/N 5) and the extracted wiring of the chain and of the 2000 um switch's gate bus delay the PMOS switch's turn-on
past the bit. The study's estimated capacitance gave the same stall (sizing guide, section Topology study). And
the drawing is four times the area row, because the chains that the cascode's wider switches need, drawn one
finger per PCell with strips for their saturation current, make the leg 234 um wide, and the bias buses and the
decoupling add 62 um to each half.

### Cuts tried against the ss_hot edge

Ten cuts of the hand cut were run on the same extraction with its parallel fingers joined into one device each,
a form that ran about ten times faster and matched the per-finger netlist within 0.2% on the periodic rows of the
last cut (44.34 ps against 44.31 ps at ss_hot). The merging was a scratch tool of that exploration and is not part
of rimdrive. The periodic bench ran at ss_hot, ff_cold and tt, the stream's pattern parts at ss_hot, ff_cold, sf
and fs.

| Cut | Change | Periodic t_sw at ss_hot, ps | Stream t_sw at ss_hot, ps | Worst stream shoot-through | Area, um2 |
|---|---|---|---|---|---|
| 0 | none | 363.9 (stall) | 937.5 (stall) | 4.34% | 165,606 |
| 2 | pull-up first ratio 3 | 56.9 | 659 (stall) | 12.5% at ss_hot | 139,708 |
| 4 | first stage 40 um | 50.8 | 937.5 (stall) | 6.56% | 194,159 |
| 6 | first stage 40 um, vbp 0.13 V | 46.7 | 671 (stall) | 6.59% | 194,159 |
| 8 | first stage 40 um, vbp 0.05 V, vbn 1.03 V | 45.4 | 673 (stall) | 6.68% | 194,159 |
| 10 | vbp 0.05 V | 44.3 | 654 (stall) | 4.44% | 165,606 |

The other four cuts did no better. A pull-up first ratio of 4 was refused by the layout generator, whose TopMetal1
rounding then put the VDDD strap 0.02 mA under its current; the generator now rounds that strap up from the exact
width, and the cut was not run again. A first
stage of 36 um and a vbp of 0.18 V still stalled. A vbp of 0 V was refused, because a bias must lie inside the
rails. All levers together gave 53% periodic and 81% stream shoot-through. A lower VBP or a faster first stage
brings the periodic rise back, but the stream's edges that leave level 0 against the load current still reach their
threshold 343 ps to 366 ps after their command, against the 312.5 ps of a bit. The node first dips to about -0.4 V
in the gap after the NMOS turns off. The remedy must come from the chains' timing at ss_hot, which the next cascode
sizing study has to search with the extracted capacitance of design/parasitics.toml.

That study (cascode_area96, sizing guide, section Cascode area) found no trial that holds the edge. Where the time
goes shows on its trial 0, the hand cut with the capacitance per um of the cascode's extraction, run with its
chain nets saved (`rimdrive periodic --corner ss_hot --netlist` on the trial's netlist, with the saves added in a
copy of its run folder, code of commit f5790a8). Times are from INA's 50% crossing on a rise at ss_hot:

| Net | Crosses half supply | Stage delay |
|---|---|---|
| PUA1, first pull-up stage (30 um NMOS into 402 um of gate and 349 fF) | 80 ps, falling | 80 ps |
| PUA2, second pull-up stage | 174 ps, rising | 94 ps |
| GPA, PMOS switch gate | 238 ps, falling | 64 ps |
| GNA, NMOS switch gate, through the pull-down chain | 194 ps, falling | |
| OUTA | 314 ps at half supply, 352 ps at 80% | |

One bit after the command OUTA stands at 0.54 V, more than 20% of vdd from the rail, so the edge counts as stalled,
although the node then goes from half supply to 80% in 38 ps. The gate gap is 44 ps; most of the loss is the
chains' latency, about 200 ps or more in both chains at ss_hot, of which the skewed first pull-up stage, whose
30 um NMOS drives the second stage's gates and the net's wiring, takes the largest share. Cut 2 above, with less
skew in that stage, brought the periodic rise back but raised the stream's shoot-through to 12.5%.

Fifteen more cuts of the hand cut were run the same way as the study's trials, each as a one-trial study
(`rimdrive size --study NAME --design FILE --trials 1 --workers 1 --seed 1 --no-compare`, code of commit f5790a8):
the cascode's extracted capacitance per um, the periodic bench at the five corners and the stream's pattern parts
at ss_hot, ff_cold, sf and fs. First stages above 40 um and a VBP under 0.1 V lie outside design/space.toml, so
those cuts ran with a copy of it whose first-stage range reaches 120 um and whose VBP range starts at 0.01 V. A
figure marked missed misses the row with the study's margin; ST is shoot-through, worst corner ss_hot but where
named.

| Cut | Change to the hand cut | Periodic t_sw at ss_hot, ps | Stream t_sw at ss_hot, ps | Periodic ST, stream ST | eta_total at ss_hot | Area by the formula, um2 |
|---|---|---|---|---|---|---|
| v1 | pull-down ratios 1, 2.5, 1.5 | 423.8 (stall) | 1290 (stall) | 0.13%, 0.23% | 35.6% | 168,100 |
| v2 | pull-up ratios 3, 2, 2.5 | 379.4 (stall) | 937.5 (stall) | 9.22%, 18.5% (missed) | 35.4% | 126,100 |
| v4 | v1 and v2, first stage 40 um | 425.4 (stall) | 1290 (stall) | 0.83%, 1.40% at fs | 35.3% | 146,500 |
| v5 | pull-up 2.5, 2, 2.5, pull-down 1, 2.5, 1.5, first stage 40 um | 424.1 (stall) | 1288 (stall) | 2.48%, 4.72% | 35.4% | 137,300 |
| v6 | pull-up 3, 2, 2.5, pull-down 0.75, 2.5, 1.5, first stage 40 um | 430.4 (stall) | 1287 (stall) | 0.05%, 0.08% | 35.5% | 144,900 |
| v7 | pull-up 2.5, 2, 2.5, pull-down 0.75, 2.5, 1.5, first stage 40 um | 429.4 (stall) | 1278 (stall) | 0.20%, 0.31% | 35.6% | 135,800 |
| v8 | pull-up 2, 2, 2.5, pull-down 1, 2.5, 1.5, first stage 40 um | 423.4 (stall) | 1286 (stall) | 6.37%, 12.6% (missed) | 35.4% | 129,400 |
| v9 | v8 with a first stage of 80 um | 96.8 | 665.2 (stall) | 4.55%, 10.4% (missed) | 33.1% (missed) | 184,100 |
| v10 | v5 with a first stage of 80 um | 97.4 | 662.7 (stall) | 1.85%, 3.42% | 32.9% (missed) | 196,000 |
| v11 | v4 with a first stage of 120 um | 92.7 | 678.7 (stall) | 0.47%, 0.93% | 30.8% (missed) | 261,600 |
| v12 | first stage 80 um | 65.4 | 690.1 (stall) | 2.49%, 3.93% | 31.0% (missed) | 281,600 |
| v13 | v12 with vbp 0.10 V | 57.0 | 688.3 (stall) | 2.30%, 3.12% | 32.4% (missed) | 281,600 |
| v14 | v12 with vbp 0.02 V | 58.9 | 687.8 (stall) | 2.10%, 3.48% | 32.6% (missed) | 281,600 |
| v15 | v12 with both PMOS widths 3000 um | 67.7 at sf | 688.7 (stall) | 4.74%, 9.92% (missed) | 29.4% (missed) | 401,000 |
| v16 | v12 with vbp 0.02 V and vbn 1.07 V | 56.4 | 692.3 (stall) | 2.19%, 3.67% | 32.8% (missed) | 281,600 |

The third cut of the series (v1 with v2) stopped on a failed ngspice run of the periodic bench at ff_cold. Every
cut held pout, the stress rows and, but for v2, v8, v9 and v15, both shoot-through rows. A first stage of 80 um
or more takes the periodic edge at ss_hot out of its stall (56 ps to 97 ps), under the limit only with the hand
cut's ratios (v12 to v16), at a cost in total efficiency that the margin does not allow, but no cut holds the
stream's edges at ss_hot. On the hard rises of the pattern parts, the node still misses 80%
of vdd one bit after the command. In v16 (vbp 0.02 V, vbn 1.07 V), on the rise of rise_a at 22.5 ns, the NMOS
gate crosses half supply 151.8 ps after the command and the PMOS gate 189.8 ps after it; in the gap the load
current pulls the node to -0.30 V, and the node then crosses half supply at 306.1 ps and 80% at 345.0 ps, against
the 312.5 ps of a bit. With these chains about 190 ps of the bit go to the chains' latency at ss_hot, and the
stack needs about 150 ps more to lift the node and the NMOS cascode's inner net from the dip against the load
current. A stronger stack (v13 to v16) or faster chains (v9 to v12) each take off too little.

The single leg stands near the same bound. Its hand cut, run the same way with the single leg's capacitance per
um (study cut_single), also stalls the stream's pattern parts at ss_hot (654.1 ps) while its periodic edge there
is 41.6 ps; its capacitance-only extraction meets dsm_t_switch at ss_hot in sign-off (72.6 ps, CI run of commit ee6d8b1), and its extraction
with wire resistance stalls four of those edges (section Wire resistance). The trial netlist, which lumps each
net's wiring to ground, reads these edges slower than the capacitance-only extraction does, but the cascode's own
extraction stalls them as well (937.5 ps, section Results after extraction).

### Wiring capacitance against the ss_hot edge

The merged extraction runs the stream's pattern parts in under a minute, so the share of the extracted wiring in
the ss_hot stall was measured on it directly. Each run took the merged extraction of the layout of commit bb9aed4,
set the capacitors that touch one group of nets to 0 (or scaled them), and ran `rimdrive stream --corner ss_hot
--parts rise_b,rise_a,fall_a,fall_b` and `rimdrive periodic --corner ss_hot` on it. The wiring on those nets is
1.57 pF on each PMOS switch gate, 0.48 pF on each NMOS switch gate, 0.89 pF on PUA2, 2.63 pF on each PMOS inner
net, 1.35 pF on each NMOS inner net and 2.28 pF on each switch node.

| Capacitors set to 0 | Periodic t_sw at ss_hot, ps | Stream t_sw at ss_hot, ps | Stream shoot-through |
|---|---|---|---|
| none | 366.0 (stall) | 937.5 (stall) | 4.11% |
| PMOS inner nets | 42.3 | 937.5 (stall) | 4.16% |
| NMOS inner nets | 47.7 | 937.5 (stall) | 4.77% |
| switch nodes | 41.6 | 937.5 (stall) | 4.21% |
| PMOS switch gates | 53.4 | 651.7 (stall) | 1.51% |
| pull-up chain nets | 58.6 | 715.3 (stall) | 35.8% |
| NMOS switch gates | 371.6 (stall) | 937.5 (stall) | 9.92% |
| pull-down chain nets | 428.9 (stall) | 937.5 (stall) | 40.1% |
| every chain net and switch gate | | 711.2 (stall) | 1.44% |
| inner nets and switch nodes | 38.7 | 634.3 (stall) | 4.66% |
| every chain net, switch gate and inner net | 34.8 | 71.7 | 1.75% |
| every capacitor, halved | 45.5 | 667.9 (stall) | 2.69% |

The periodic rise at ss_hot stalls by a small margin, and taking the wiring off any one of five groups brings it
back. Taking it off one chain only shifts the gate gap and raises the stream's shoot-through. The stream's hard rises need both the drive nets' and the inner nets' wiring gone, and half of all the
wiring still stalls them. Stronger chains on the same wiring do not help: with every chain stage's finger count
multiplied by 1.5 or 2 the stream still stalled at ss_hot (641.4 ps and 672.3 ps), and with the doubled chains
the rises of the rise_a part crossed half supply 300 ps to 320 ps after their command, about 120 ps after the
PMOS switch gate. The ss_hot edge therefore needs far less wiring on the gate, chain and inner nets, which the
wide bars and plates of this floorplan carry for their design currents, so it asks for the same denser floorplan
as the area row (signoff/pending, rows rimdrive:layout:cascode and rimdrive:design:cascode-ss-hot-edge).

### Wire resistance

`make -j wire WIRE=build/wire_cascode WIRE_BLOCK=cascode` extracted the cascode layout of commit a96ff1c with
resistance (16,620 resistors, not merged, because the resistors split the fingers' nets) and ran the periodic
bench and the stream's pattern parts at the five corners, ten runs side by side on 8 cores (1,427 s to 1,824 s a
periodic run, 4,220 s to 5,751 s a stream run). The figures in parentheses are the capacitance-only ones of the
sign-off run of commit bb9aed4 (section Results after extraction).

| Figure | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| pout_dbm | at least 12 | 14.80 (15.18) | 12.98 (13.36) | 16.06 (16.44) | 14.87 (15.25) | 14.72 (15.10) |
| eta_drain_pct | at least 45 | 64.1 (67.4) | 59.5 (62.6) | 65.8 (69.3) | 64.5 (67.8) | 63.7 (67.0) |
| eta_total_pct | at least 30 | 40.8 (43.3) | 36.2 (38.6) | 42.6 (45.3) | 41.1 (43.7) | 40.4 (42.9) |
| shoot_through_pct | at most 10 | 0.84 (0.15) | 6.23 (2.80) | 0.27 (0.00) | 0.32 (0.09) | 1.86 (0.23) |
| t_sw_ps | at most 80 | 35.8 (31.8) | **355.5, stall** (366.0) | 34.2 (27.7) | 38.6 (33.3) | 39.9 (36.0) |
| vds_peak_v | at most 1.5 | 0.778 (0.795) | 0.758 (0.753) | 0.963 (0.996) | 0.812 (0.830) | 0.789 (0.786) |
| soa_peak_v | at most 1.5 | 1.260 (1.266) | 1.143 (1.149) | 1.371 (1.377) | 1.261 (1.268) | 1.259 (1.264) |
| stream pattern parts, shoot_through_pct | at most 10 | **11.08** | **10.08** | 5.11 | **11.01** | **11.67** |
| stream pattern parts, t_sw_ps | at most 80 | 57.7 | **937.5, 14 edges stall** | 51.2 | 62.6 | 65.8 |
| stream pattern parts, vds_peak_v | at most 1.5 | 1.225 | 1.209 | 1.190 | 1.223 | 1.232 |
| stream pattern parts, soa_peak_v | at most 1.5 | 1.350 | 1.368 | 1.374 | 1.377 | 1.327 |

Resistance costs the cascode about 0.4 dB and 2.4 to 3.5 points of efficiency, and it adds shoot-through, on the
stream's pattern parts past the 10% limit at every corner but ff_cold (10.08% to 11.67%). The stress rows keep their
margin, and the ss_hot edges stall as on the capacitance-only extraction (signoff/pending, row
rimdrive:wire:cascode).
