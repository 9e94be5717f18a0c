# Sizing studies

`rimdrive size` sizes the H-bridge with an Optuna study. Each trial is a sizing file drawn from the search space
of design/space.toml. The trial's schematic netlist, with the layout capacitance estimated from the last
extraction, runs the periodic bench at the study's corners and the stream bench's four pattern parts at its stream
corners, with the decks that sign-off runs. The sampler is TPE with a fixed seed, and the binding rows of the
specification are its constraints. The objective is the worst-corner total efficiency (eta_total_pct), which is
maximised.

## Starting a study

Set up the machine as the README describes (`make venv`), then run, for example:

```
build/venv/bin/rimdrive size --study hbridge --trials 16 --workers 8 --seed 1
```

| Option | Meaning |
|---|---|
| `--study NAME` | study name; its folder is build/studies/NAME |
| `--trials N` | the study ends when it holds N finished trials, whichever worker finished them |
| `--workers K` | trials asked and run at once, each in its own process and run folder |
| `--seed S` | sampler seed; one seed and one K give the same trials in the same order |
| `--storage URL` | any SQLAlchemy URL (default: build/studies/NAME/study.db, SQLite) |
| `--corner C` | periodic corner, repeated (default: every corner of the specification) |
| `--stream-corner C` | stream corner, repeated (default: the `stream_corners` of the [study] table of the space file, today ss_hot, ff_cold, sf and fs; `none` for none) |
| `--write FILE` | write the best feasible trial's sizing file, with `run = "study NAME, trial N, seed S"` |
| `--no-compare` | leave out the model-against-simulation table at the end |
| `--worker I` | resume the worker of index I (see below) |
| `--sampler tpe` or `random` | TPE with the rows as constraints (default), or Optuna's random sampler, for comparing the two on one space |
| `--no-baseline` | do not queue the hand cut as the first trial |
| `--model-proposal` | queue the loss model's switch widths for the first sizing as a further trial (see below) |
| `--watchdog S` | seconds after which a bench run is taken as hung and its trial failed (default 3600) |
| `--style single` or `cascode` | the leg style to size; without `--design` the study starts from that style's sizing file (design/hbridge.toml, today the sized block, or the cascode hand cut design/hbridge_cascode.toml), and with it the file must be of that style |

The sizing file the study starts from is its first trial unless you give `--no-baseline`, so a study reports it
as its baseline. For the single leg this is design/hbridge.toml, which holds the sized block (trial 87 of the
study tpe100) since the sampler comparison; the studies named in this guide before it started from the hand cut,
now kept in design/hbridge_hand.toml, and `--design design/hbridge_hand.toml` repeats them.

With `--model-proposal` the study first characterises its first sizing at its periodic corners (`rimdrive
characterise`, kept in build/studies/NAME/proposal) and lets the loss model pick the switch widths. Each side's
R_on is scaled by the inverse of its width and its node capacitance by the width, the chains are tapered onto the
new switches, and the model is evaluated at D = pi/2 at every corner. Of the grid points of `switch.wn_um` and
`switch.wp_um`, the one with the highest worst-corner model eta_total whose worst-corner model pout reaches the
pout row's limit with margin is queued after the first sizing, with every other parameter of that sizing. A
proposal that falls outside the space is moved to its nearest grid point with a note, and a study whose model
reaches the floor nowhere stops with a message. Note that the model's driver term reads the total efficiency
several points high (design review, finding R15), so it favours wide switches.
Each trial's folder (build/studies/NAME/trial_NNNN) holds its sizing file, its netlist and one run folder per
bench and corner. The waveform tables are deleted once their figures are read, unless you give `--keep-waves`.

A trial runs one ngspice process at a time, on one thread. With the default corners a trial runs 9 benches on
the schematic, about 5 x 10 s of periodic runs and 4 x 40 s of stream runs on this machine, so 8 workers finish a
batch of 8 trials in about 3.5 minutes.

## Leg styles

A study sizes one leg style, the style of the sizing file it starts from. The `[parameter.*]` tables of
design/space.toml hold the ranges of both styles, and a `[style.cascode.parameter.*]` table replaces a shared
range or adds a parameter for the cascode style alone. The cascode style samples its switch widths over wider
ranges, each cascode as a ratio of its switch's width (`cascode.wn_ratio`, `cascode.wp_ratio`), both bias
voltages (`cascode.vbp`, `cascode.vbn`) and one decoupling width for both bias nets (`cascode.decap_um`). The
loader refuses a cascode space without a range for a cascode parameter, a cascode parameter among the shared
tables, a style it does not know, and a bias range that reaches a rail at some corner of the specification.

A cascode trial's netlist takes the capacitance of every net from the cascode's own tables,
`[capacitance.cascode.*]` of design/parasitics.toml, which `make cascode-parasitics` writes from the extraction of
the cascode layout. A calibration file without them fails every cascode trial with the reason, because the single
leg's values are never used for a cascode sizing. Magic models no junction of the isolated p-well to nBuLay and
none of the PMOS cascode's n-well to the substrate. Each inner net (PSx, NSx) therefore adds a hand junction term
per um of its cascode's width (`junction_ff_per_um`, with its reason in `junction_reason`) to the extracted
wiring. The bias nets take their extracted value. The `[estimate.*]` tables hold the hand estimates that cascode
studies used before the cascode layout existed.

A cascode trial's area row is estimated by the cascode's own formula, the `[area.cascode]` table of
design/parasitics.toml, which is fitted on cascode layouts only. A calibration file without that table fails
every cascode trial with the reason, because the single leg's formula is never used for a cascode sizing.

Each trial's sizing file scales the `[layout]` design currents of its start file to the trial's widths, in two
parts. The load part does not move. On the supply and channel currents of a side it is the load current's RMS
over sqrt(2) and its peak, and elsewhere it is zero. The rest is the charge of gates, wells and inner nets, which
moves with the widths in the table below. The load current, the output plate and the per-um driver entries are
copied as they are.

| Design current | RMS charge part follows | Peak charge part follows |
|---|---|---|
| `vdd_switch_ma`, `pmos_switch_device_ma` | PMOS switch and PMOS cascode together | the same widths |
| `vss_switch_ma`, `nmos_switch_device_ma` | NMOS switch and NMOS cascode together | the same widths |
| `gate_p_ma`, `well_ma` | square root of PMOS switch times last pull-up stage | last pull-up stage |
| `cascode_well_ma` | square root of PMOS cascode times last pull-up stage | last pull-up stage |
| `gate_n_ma`, `substrate_ma` | square root of NMOS switch times last pull-down stage | last pull-down stage |
| `vddd_ma`, `vss_ma` | square root of both switches times both last stages | both last stages |
| `vbp_ma`, `decap_p_ma` | PMOS cascode | the same width |
| `vbn_ma`, `isolated_well_ma`, `decap_n_ma` | NMOS cascode | the same width |

A gate edge peaks at the drive current of its chain's last stage, whose width (PMOS plus NMOS) is the first
stage's times taper^(n-1) for n stages, with taper = (switch width / first stage width)^(1/n). The last stage
therefore grows more slowly than the switch. An edge's current is a spike whose charge follows the switch and
whose peak follows the last stage, and a train of such spikes has an RMS of the square root of frequency, charge
and peak, so the RMS of these currents follows the square root of the two factors. The decoupling devices carry the charge that the cascodes'
gate-drain capacitance injects into the bias nets, so they follow the cascode widths and not their own. The area
formula reads the cascode's bias and tie currents from the scaled table, so its estimate follows the trial's size.

The scaled currents are estimates, and you must replace them with the sizing's own (`rimdrive currents`) before
its layout is signed off. A test holds the scaling to a probe of one cascode sizing away from the hand cut, with
both switches and cascodes at wn 500 um and wp 1200 um (`rimdrive currents probe --design
tests/cases/currents_sizing_cascode_w1200_500.toml --corners ff_cold`). Every figure lands within 10% except the
NMOS side's peaks, 17% high (signoff/pending, row rimdrive:study:current-scaling). The probe moved only the
switch and cascode widths, so the rules for the stage count and the first stage are not checked by it.

## Fronts

`rimdrive fronts` reads one or more studies from their storage and prints, for each, the trials that no other
trial of that study beats on two quantities at once, with whether each is feasible. A quantity is a row of the
specification (its worst corner in the trial) or a bench figure at one corner, such as `dsm.t_sw_ps@ss_hot`. A max
row is minimised and a min row maximised. Trials without one of the two quantities, or that failed, are left
out and counted in the summary line. With `--png` it draws every usable trial of each study faintly and its front
as a line, with the limits dashed:

```
build/venv/bin/rimdrive fronts --study single96 --study cascode96 --x dsm_shoot_through --y dsm_soa_peak --png doc/fronts_shoot_through.png
```

## What a trial judges

| Row | Source in a study | How |
|---|---|---|
| pout, eta_drain, eta_total, shoot_through, t_switch, vds_peak, soa_peak | judged | periodic bench at every study corner |
| dsm_shoot_through, dsm_t_switch, dsm_vds_peak, dsm_soa_peak | judged | stream bench's pattern parts rise_b, rise_a, fall_a and fall_b at the stream corners |
| area | estimated | formula of the [area] table (single style) or the [area.cascode] table (cascode style) of design/parasitics.toml, from the sizing file |
| shoot_through_mc | left to sign-off | 20 mismatch samples, run on the sized block by sign-off |
| acpr | left to sign-off | stretch row of its own bench |

The modulator segment of the sign-off stream, the mismatch samples and the extraction are left to sign-off. A row
is met in a study when its worst corner lies inside the limit moved inward by the row's margin. The margins and
their reasons are kept with the search space in design/space.toml, and the end-of-study table prints each one.

Layout capacitance is estimated per um of device width on the switch nodes, the switch gates, the supply plates and
the chain nets, from the last capacitance-only extraction of the layout of the trial's leg style
(design/parasitics.toml, written by `rimdrive parasitics`). A cascode trial adds its inner nets and bias nets. A
trial netlist adds one capacitor to ground on each of those nets. The committed cells/hbridge.spice never holds
them.

A run that fails (an ngspice error, a missing or garbled figure, a runner that exits with an error) makes its
trial infeasible. The trial is printed with the failure, the bench, the corner and the run folder, and it never
counts as a pass. A deck that ngspice stops with "timestep too small" is first run once more with 1 Tohm from
every node to ground, which moves ngspice's time points and leaves the figures as they were (design note, section
Extraction that sign-off simulates). The first run's log stays in the run folder as ngspice_first.log, and the
runner's log says that the deck ran twice. Only a second stop fails the run.

A bench run that hangs is stopped by a watchdog. Each runner of a trial starts in a session of its own, and when
it is still going after `--watchdog` seconds (3600 by default) it is killed with its ngspice. The trial then fails
like any other run, with a failure that starts with `watchdog:` and names the bench, the corner and the run
folder, and the study goes on with its next batch. The limit only catches a run that would never end. A periodic
or stream run of a trial takes one to a few minutes on 8 cores, and no figure of a run that ends before the limit
depends on it.

## Progress and report

Each finished trial prints one line with its number, its worker, its value and whether it is feasible, then its
parameters and the worst figure of every judged row with its corner. A figure outside its bound with margin is
marked `!`. At the end the tool prints the table of every row of the specification for the best feasible trial
(or, when no trial is feasible, for the trial whose constraints are least violated in sum), and then the
`rimdrive compare` table of the model against the simulation for that sizing, characterised at the study's
periodic corners.

After the trials, a summary line gives the number of finished trials, after how many of them (in trial order)
the first feasible one came, the best feasible value and the least summed violation after 25, 50 and 100 trials,
the share of feasible trials and the count of failed ones. The summed violation adds each row's miss beyond its
margin over the size of its limit, over the rows of one trial, so it compares studies in which no trial is
feasible. `rimdrive studies NAME [NAME ...]` prints these figures for stored studies side by side as a table. Note that TPE draws its first ten trials at random from its seeded generator, so a TPE study and a random
study with one seed ask the same first ten trials.

## Resuming and sharing a study

A study lives in its storage, so running the same command again resumes it. Each `rimdrive size` process is a
worker with an index kept in the study's record. A new process takes the next free index, and `--worker I`
resumes index I. A worker seeds its sampler from the study seed plus its index and saves its sampler state in
the study after every ask, so two workers never ask the same trials, and a resumed worker goes on where it
stopped. The record of each worker holds its seed, K, budget, storage URL (without password) and how often it
was resumed.

A second process given the index of a running worker with `--worker` is refused. You can then give no `--worker`
to take the next free index, or wait for the running worker to end and resume its index. Each worker holds a lock
that the operating system or the database drops when the process dies (a flock on `<db>.worker-<N>.lock` beside a
SQLite file, or a PostgreSQL advisory lock), and a killed worker can therefore be resumed at once. A storage other
than a SQLite file or PostgreSQL is refused.

Optuna records trial heartbeats only inside `optimize()`, which a batch runner does not use. Every asked trial
therefore gets a heartbeat on a timer until it is told, and stale trials are failed before each batch is asked.
Only a trial whose heartbeat has expired is failed and queued again, so the running trials of another worker on
the same study are left alone. To share a study between machines, give every worker the same PostgreSQL URL:

```
build/venv/bin/rimdrive size --study hbridge --trials 200 --workers 8 --seed 1 \
    --storage postgresql+psycopg2://USER@HOST/DATABASE
```

With several workers the order in which trials finish depends on timing, so only a study run by one worker is
reproducible trial by trial.

## A 16-trial study

`rimdrive size --study s16 --trials 16 --workers 8 --seed 1`, with every default, took 9 min 4 s on this machine
(8 cores, run on the working tree of the commit that added the sizing layer). No trial was feasible. The hand cut
(trial 0) was the nearest, missing dsm_shoot_through at ff_cold (7.3% against 6% with margin) and dsm_vds_peak at
sf (1.615 V against 1.45 V). Three of the fifteen sampled trials failed to converge ("timestep too small" on a
switch node, trials 8, 9 and 14) and were counted infeasible. Each of the twelve others missed t_switch with its
margin, and seven of them the periodic shoot-through as well. Sixteen trials are far too few for this space.

## A 96-trial study

`rimdrive size --study full --trials 96 --workers 8 --seed 1`, with every default, took 50 min 36 s on this
machine (8 cores, shared for its first 35 minutes with a CI run; the code of commit 51303e9 with the `--sampler`
option and the summary line added). Its summary line:

```
Study summary: 96 finished trials, none feasible, best feasible value after (25: -, 50: -, 100: -), feasible share 0.0%
```

The hand cut (trial 0) stayed the nearest trial. Sixteen trials failed to converge ("timestep too small") and
were counted infeasible. The two stream rows pull against each other. The trials that lie on the front of the two
(no other trial better in both) are listed below. The study's bounds, the limits moved inward by their margins,
are 6% and 1.45 V.

| Trial | wn, wp um | stages | first_wn um | pull-up ratios | pull-down ratios | dsm_shoot_through % | dsm_vds_peak V | shoot_through % | dsm_t_switch ps |
|---|---|---|---|---|---|---|---|---|---|
| 52 | 560, 650 | 3 | 10 | 2.5, 1.5, 1.75 | 2, 3.5, 1.75 | 6.6 | 1.675 | 1.2 | 673 (stall) |
| 0 (hand cut) | 400, 1000 | 3 | 10 | 4, 2, 1.5 | 1, 1.5, 2.5 | 7.3 | 1.615 | 2.2 | 63.6 |
| 21 | 540, 800 | 3 | 9 | 2.5, 1.5, 2.75 | 2, 3, 4 | 23.7 | 1.513 | 8.2 | 646 (stall) |
| 34 | 520, 700 | 3 | 13 | 2, 2, 3 | 1.5, 2, 2.25 | 24.5 | 1.497 | 12.4 | 678 (stall) |
| 42 | 520, 700 | 3 | 11 | 1.5, 1.5, 1.75 | 1.75, 2.5, 2.5 | 65.0 | 1.435 | 44.9 | 45.6 |

Each figure is the worst over the study's corners on the schematic with the estimated layout capacitance, and
the stream figures cover the four pattern parts. Trials further along the front with a wider gap lower the
crowbar current to nearly nothing but stall their hard edges and raise dsm_vds_peak above 1.7 V, and at the other
end trials 12 and 2 reach 1.42 V and 1.39 V at about 130% shoot-through. The front
agrees with the hand mend of the design note (section Stream bench): meeting dsm_vds_peak costs well over 10%
shoot-through with this circuit, so 96 trials found no feasible sizing, and the sized block, the three recorded
attempts and the comparison with a random search are still to come.

## Topology study

Both leg styles were sized with the same rows, corners, margins and budget: the periodic bench at the five
corners and the stream's four pattern parts at ss_hot, ff_cold, sf and fs, on the schematic with the estimated
layout capacitance, TPE with seed 1, K = 8 (the cores of this machine) and 96 trials each, both starting from
their hand cut. They ran one after the other on the code of commit efcd061, the cascode study beside one other
ngspice run and the single study beside twelve scratch runs of the design note.

| Study | Command line | Run time | Finished | Failed | Feasible | Nearest trial |
|---|---|---|---|---|---|---|
| single96 | `rimdrive size --study single96 --style single --trials 96 --workers 8 --seed 1` | 30 min 39 s | 96 | 35 | none | 68 |
| cascode96 | `rimdrive size --study cascode96 --style cascode --trials 96 --workers 8 --seed 1` | 39 min 8 s | 96 | 70 | none | 0, the hand cut |

Neither study found a feasible sizing, so both summary lines read "none feasible, best feasible value after (25:
-, 50: -, 100: -), feasible share 0.0%". Every failure of single96 is an ngspice run that stopped on "timestep too
small", mostly on a switch node. Of the 70 failures of cascode96, 69 are stream runs whose pattern part did not
settle to 1% between its last two repeats, at ss_hot or fs, and one is a singular matrix. The unsettled trials have
little bias decoupling (340 um on average, against 1040 um in the trials that ran) and a high VBP (0.375 V against
0.29 V), so the bias nets drift through the stream while the cascodes' gate-drain charge pumps them. A study of
this space needs a larger lower bound on `cascode.decap_um` (now 1000 um, section Cascode area).

The nearest trial of each study, worst corner of every row the study judges (the limits with margin are those of
the report table):

| Row | single96, trial 68 | cascode96, trial 0 |
|---|---|---|
| pout | 13.63 dBm at ss_hot | 13.33 dBm at ss_hot |
| eta_drain | 74.3% at ss_hot | 57.0% at ss_hot |
| eta_total | 55.2% at ss_hot | 37.6% at ss_hot |
| shoot_through | 1.11% at ss_hot | 1.88% at ss_hot |
| t_switch | 51.6 ps at ss_hot | 372.6 ps at ss_hot, missed (stall) |
| vds_peak | 1.412 V at ff_cold | 1.079 V at ff_cold |
| soa_peak | 1.412 V at ff_cold | 1.396 V at ff_cold |
| dsm_shoot_through | 4.89% at fs | 2.93% at ss_hot |
| dsm_t_switch | 66.2 ps at ss_hot | 937.5 ps at ss_hot, missed (stall) |
| dsm_vds_peak | 1.664 V at ff_cold, missed | 1.278 V at ff_cold |
| dsm_soa_peak | 1.664 V at ff_cold, missed | 1.396 V at ff_cold |
| area | 23,770 um2, estimated | not estimated by that study, 165,606 um2 drawn, missed |

Trial 68 has switches of 600 um and 700 um, a first stage of 34 um and ratios 1.5, 1, 3.75 and 2, 3.5, 3. Of the
61 single trials that ran, one met dsm_vds_peak and dsm_soa_peak, and it missed both shoot-through rows and both
edge rows. Of the 26 cascode trials that ran, every one met vds_peak and soa_peak, 23 met dsm_vds_peak and 20
dsm_soa_peak, but none met t_switch or dsm_t_switch.

### Fronts

The fronts were drawn by `rimdrive fronts` from the two studies' storage:

```
build/venv/bin/rimdrive fronts --study single96 --study cascode96 --x dsm_shoot_through --y dsm_soa_peak --png doc/fronts_shoot_through.png
build/venv/bin/rimdrive fronts --study single96 --study cascode96 --x dsm.t_sw_ps@ss_hot --y dsm_soa_peak --png doc/fronts_edge.png
```

![dsm_soa_peak against dsm_shoot_through](fronts_shoot_through.png)

| Study | Trial | dsm_shoot_through % | dsm_soa_peak V |
|---|---|---|---|
| single96 | 39 | 0.004 | 1.913 |
| single96 | 58 | 0.19 | 1.836 |
| single96 | 81 | 3.45 | 1.752 |
| single96 | 68 | 4.89 | 1.664 |
| single96 | 0 (hand cut) | 7.32 | 1.615 |
| single96 | 30 | 8.94 | 1.545 |
| single96 | 87 | 13.8 | 1.517 |
| single96 | 69 | 18.0 | 1.481 |
| single96 | 45 | 38.7 | 1.471 |
| single96 | 2 | 126 | 1.403 |
| cascode96 | 13 | 0.002 | 1.403 |
| cascode96 | 85 | 0.026 | 1.372 |
| cascode96 | 36 | 9.96 | 1.368 |

The single front has 17 trials, of which the table keeps all seven below 1.7 V and three above it.
It crosses 1.5 V only beyond 14% stream shoot-through, as the hand mend and the first 96-trial study found. The
cascode front lies at 1.37 V to 1.40 V, and 20 of the 26 cascode trials that ran lie below 1.45 V, the stress
bound with margin.

![dsm_soa_peak against the stream's worst edge at ss_hot](fronts_edge.png)

| Study | Trial | stream edge at ss_hot, ps | dsm_soa_peak V |
|---|---|---|---|
| single96 | 69 | 46.4 | 1.481 |
| single96 | 45 | 50.4 | 1.471 |
| single96 | 2 | 670 (stall) | 1.403 |
| cascode96 | 14 | 697 (stall) | 1.381 |
| cascode96 | 36 | 1022 (stall) | 1.368 |

The rows pull apart in different places. In the single leg the stress row pulls against shoot-through, and no
gate gap gives both. In the cascode leg the stress rows hold everywhere, and the binding row is the ss_hot edge:
every cascode trial that ran stalls a rise of the stream at ss_hot. With the estimated capacitance of the inner
nets (2.3 pF on PSx and 1.4 pF on NSx for the hand cut, design/parasitics.toml, [estimate.*]) and of the gates,
the hand cut's rising node crosses 50% 277 ps after its input at ss_hot, against 203 ps on the bare schematic, so
one bit after the command it has not reached 80% of vdd. The design note (section Cascode leg) gives the choice of
style that follows from this study.

## Estimates against the cascode extraction

The cascode study sized its trials with layout capacitance that no cascode layout had measured: the switch
nodes, gates, plates and chain nets took the single leg's values per um, and the inner and bias nets hand
estimates. The table compares those with the same sums over the capacitance-only extraction of the cascode
layout (`make cascode-parasitics` at commit 36b1959, the values a cascode trial now uses). The study's values are
those of design/parasitics.toml at commit efcd061, the code the study ran.

| Net kind | Per um of | Cascode study | Cascode extraction | Extraction over study |
|---|---|---|---|---|
| switch_node | wn + wp of the cascodes | 0.535 | 0.814 | 1.52 |
| pmos_inner | wp of switch and cascode | 0.575, of which 0.04 is junction | 0.657 of wiring, and the same junction by hand | 1.21 |
| nmos_inner | wn of switch and cascode | 0.86, of which 0.325 is junction | 0.845 of wiring, and the same junction by hand | 1.36 |
| pmos_gate | wp of the switch | 0.454 | 0.787 | 1.74 |
| nmos_gate | wn of the switch | 0.403 | 0.606 | 1.50 |
| pmos_plate | wp of the switch | 0.523 | 0.821 | 1.57 |
| nmos_plate | wn of the switch | 0.690 | 0.952 | 1.38 |
| chain_net | width on the net | 0.393 | 0.600 | 1.53 |
| pmos_bias | wp of both cascodes | 0.454 | 0.341 | 0.75 |
| nmos_bias | wn of both cascodes | 0.403 | 0.506 | 1.26 |

The values are fF per um, and the inner nets' ratio counts the junction on both sides. The hand junction terms are
kept per um of the cascode's own width in the new tables (0.08 fF for the PMOS cascode, 0.65 fF for the NMOS
cascode), where the study's estimates spread them over the inner net's whole width. Every extracted wiring value
but VBP's lies 23% to 74% above what the study used (the inner nets' wiring part was 0.535 in the study). The
cascode layout has longer plates, wider gate buses and wider straps per um of device, because its switches are
twice the single leg's and its straps are judged by each layer's share of the current.

Row by row, the study's trial 0, which is the hand cut, stands against the capacitance-only extraction of its
layout (`signoff sim signoff/hbridge_cascode.toml periodic --samples 0` and `signoff sim
signoff/hbridge_cascode.toml dsm` on the layout of commit 744eaac). The study ran the stream's four pattern parts
at four corners, the extraction the whole sign-off stream at five.

| Row | Study, trial 0, estimated capacitance | Extraction |
|---|---|---|
| pout | 13.33 dBm at ss_hot | 13.36 dBm at ss_hot |
| eta_drain | 57.0% at ss_hot | 62.6% at ss_hot |
| eta_total | 37.6% at ss_hot | 38.5% at ss_hot |
| shoot_through | 1.88% at ss_hot | 2.87% at ss_hot |
| t_switch | 372.6 ps at ss_hot, stall | 363.9 ps at ss_hot, stall |
| vds_peak | 1.079 V at ff_cold | 0.996 V at ff_cold |
| soa_peak | 1.396 V at ff_cold | 1.376 V at ff_cold |
| dsm_shoot_through | 2.93% at ss_hot | 5.75% at tt, 4.03% at ss_hot |
| dsm_t_switch | 937.5 ps at ss_hot, stall | 937.5 ps at ss_hot, stall |
| dsm_vds_peak | 1.278 V at ff_cold | 1.221 V at ff_cold |
| dsm_soa_peak | 1.396 V at ff_cold | 1.376 V at ff_cold |
| area | not estimated | 165,606 um2 drawn, 165,391 um2 by the new cascode formula |

The estimate found both stalls and put pout, total efficiency and the stress rows within 0.1 dB, 1 point and
0.08 V of the extraction. Drain efficiency came out 5.6 points lower in the study, because its inner-net estimates
carry the junctions that the extraction leaves out, so on this row the extraction is the optimistic one. The
stream's shoot-through is higher on the extraction (4.03% against 2.93% at ss_hot, the study's worst corner), and
the study did not run tt, where the extraction's worst value lies.

## Cascode area

The cascode layout misses the area row fourfold (165,606 um2 against 40,000 um2, design note, section Cascode
layout). To see whether any cascode sizing of the space can meet it with the layout generator as it is, 19
sizings written by `space.sizing_text` were drawn by layout/hbridge.py on the code of commit f5790a8: the hand
cut, 7 near the space's low corner and 11 random points of the space (Python's random with seed 7, three-stage
chains). Each trial's [layout] design currents are scaled from the hand cut's by the widths that each flows
through: the plate and channel currents of a side by the sum of its switch and cascode widths, the well ties,
bias buses and decoupling ties by their own device's width. Before that commit a trial kept the hand cut's
currents whatever its widths, so a narrow trial was refused for straps it did not need and a wide one was drawn
with straps too narrow for its current.

| Sizing | wn, wp | Cascode ratios | First stage | Chain ratios | Decoupling | Drawn | Formula | Straps over their limit |
|---|---|---|---|---|---|---|---|---|
| hand cut | 800, 2000 um | 1, 1 | 30 um | hand cut's | 1000 um | 165,606 um2 | 165,391 um2 | none |
| low, ratio 1 | 500, 1200 um | 1, 1 | 30 um | hand cut's | 750 um | 103,058 um2 | 103,674 um2 | none |
| low, ratio 0.8 | 500, 1200 um | 0.8, 0.8 | 30 um | hand cut's | 750 um | 100,745 um2 | 101,928 um2 | the NMOS cascode's stripes |
| low, ratio 0.5 | 500, 1200 um | 0.5, 0.5 | 30 um | hand cut's | 750 um | 97,651 um2 | 99,351 um2 | both cascodes' stripes |
| low, first stage 10 um | 500, 1200 um | 1, 1 | 10 um | hand cut's | 750 um | 61,592 um2 | 63,321 um2 | none |
| low, first stage 10 um, small chain | 500, 1200 um | 1, 1 | 10 um | lowest | 250 um | 49,656 um2 | 51,360 um2 | none |
| low corner, ratio 1 | 500, 1200 um | 1, 1 | 2 um | lowest | 250 um | 30,089 um2 | 28,416 um2 | none |
| low corner | 500, 1200 um | 0.5, 0.5 | 2 um | lowest | 250 um | 27,537 um2 | 26,522 um2 | both cascodes' stripes |
| 11 random points | 500 to 1100, 1200 to 3000 um | 0.6 to 2.0 | 6 to 39 um | random | 500 to 2000 um | 84,574 to 270,858 um2 | 2% over to 12% under the drawing | every one |

The hand cut's chain ratios are 5, 2, 1.5 (pull-up) and 1, 1.5, 2.5 (pull-down); the lowest are the ranges' low
ends, 1, 0.5, 0.75 and 0.5, 0.5, 0.75. The bias values are the hand cut's throughout. A decoupling of 250 um lies
below the range's new floor of 500 um.

Three things follow. First, the chains set the cascode's area. At the space's lowest widths a first stage of
30 um instead of 10 um adds 41,466 um2 (103,058 um2 against 61,592 um2, same ratios and decoupling), and one of
10 um instead of 2 um adds 19,567 um2 (49,656 um2 against 30,089 um2), because the generator draws each driver
finger in its own PCell with strips for its saturation current, and the leg's width follows the widest driver
column. The hand cut's 30 um first stage was chosen for the ss_hot edge, so the area row and the
ss_hot edge pull against each other through the first stage. Second, area-feasible cascode sizings exist in the
space only with small chains, which is where the edge rows are hardest; whether one meets both is the question
of the cascode area study below. Third, a switch and its cascode carry the same current, so the narrower of the
two sets the stripes that carry it: with the hand cut's NMOS stripes at 2.12 mA of a 2.16 mA limit, every NMOS
cascode ratio other than 1 put an NMOS stripe over its limit, while the PMOS stripes, at 1.45 mA of 1.65 mA,
went over at ratios of 0.5 and 2.0 but not at 0.8 or 1.9. The random points also went over on the output plate
with a wide PMOS side and on the isolation ring's link to VDDD, which the generator draws 8 um wide whatever its
current. Such a trial is valid for the benches, but the generator refuses it until it is redrawn.

The cascode formula stays within 6% of the drawings that the generator accepts (the rows with no strap over). On the
refused random points it reads from 2% over to 12% under the drawing, and most under where the output plate is
over its limit, a case outside the sizings it was fitted on.

### The cascode study with the extracted capacitance

The cascode's area row and its ss_hot edge were then searched together, with the cascode's extracted capacitance
tables and area formula and the scaled design currents: `rimdrive size --study cascode_area96 --style cascode
--trials 96 --workers 8 --seed 1` on the code of commit f5790a8, in which the decoupling's floor was 500 um. It
ran alone on 8 cores in 19 min 42 s, because most trials failed early.

| Outcome | Trials |
|---|---|
| finished | 96, none feasible, so its summary reads best feasible value after (25: -, 50: -, 100: -), feasible share 0.0% |
| failed: a stream part did not settle to 1% between its last two repeats, at ss_hot | 58 |
| failed: singular matrix, or a time step too small | 6, 4 |
| ran | 28, all infeasible |
| met t_switch, or dsm_t_switch | 0, 0: every trial that ran stalls an edge (its worst periodic edge lasts 331 ps or more), the worst periodic edge at ss_hot in 22 and the worst stream edge at ss_hot in 25 |
| met pout, eta_total, dsm_shoot_through | 15, 3, 17 |
| met soa_peak, dsm_soa_peak | 28, 24 |
| least estimated area of a trial that ran | 113,600 um2 (trial 11, first stage 17 um) |

The unsettled trials had little decoupling and a high VBP, as in the topology study: 36 of the 39 trials at
500 um and 21 of the 39 at 750 um failed that way, against 1 of the 7 at 1000 um, and their VBP averaged 0.37 V
against 0.28 V in the trials that ran. The floor of `cascode.decap_um` is therefore now 1000 um. TPE kept half its
trials at the first stage's upper end (median 35 um), where every trial still stalled at ss_hot, and it never
sampled the small chains that the area row needs. The nearest trial is again the hand cut (trial 0).

Two sizings at the space's low end, each with 1000 um of decoupling, were drawn and run as one-trial studies
(`rimdrive size --study NAME --design FILE --trials 1 --workers 1 --seed 1 --no-compare`, same code):

| Sizing | Drawn | Result of the trial |
|---|---|---|
| lowA: the low corner (wn 500 um, wp 1200 um, cascode ratios 1, first stage 2 um, chain ratios 1, 0.5, 1 and 0.5, 0.5, 1) | 51,979 um2, no strap over | pout 10.92 dBm at ss_hot, shoot-through 21.7% at sf, every edge stalls (625 ps at tt), stream shoot-through 34.4% at ff_cold, dsm_soa_peak 1.483 V at sf |
| lowB: the same widths with the hand cut's chain (first stage 10 um, ratios 5, 2, 1.5 and 1, 1.5, 2.5) | 63,826 um2, no strap over | failed: singular matrix at ff_cold |

(The third chain ratios of lowA are 1, not the ranges' 0.75, because a three-stage start point repeats its last
ratio into the fourth and fifth, whose step of 0.5 does not hold 0.75.)

So with the layout generator as it is, no cascode sizing of the space that keeps its bias settled draws under
about 52,000 um2, and the sizing that comes nearest misses the output power, both shoot-through rows and every
edge. No sizing of this space alone meets the cascode's area row: its floor is the generator's drawing of the
chains, one PCell per finger with strips for their saturation current, and of the 1000 um of bias decoupling,
which adds about 22,000 um2 for 3,000 um2 of gate (30,089 um2 with 250 um and 52,509 um2 with 1000 um at the low
corner with third chain ratios of 0.75). Every one of the 28 trials that ran stalls an edge, mostly at ss_hot,
with first stages from 3 um to 39 um. Together with the topology study, in which none of the 26 cascode trials
that ran met an edge row on the estimated capacitance, and the ten cuts on the cascode's own extraction (design
note, section Cascode layout), this is the third recorded attempt at the cascode's ss_hot edge, and none met it. No out_of_reach record follows, because the stall depends on the capacitance
of this floorplan's wiring (the schematic hand cut met the edge at ss_hot with 32.3 ps), so a denser floorplan
is the next step for both rows.

## Sampler comparison

Four studies of the single leg ran on the same space (design/space.toml), margins, corners and K, each with
seed 1 and 100 trials: `rimdrive size --style single --trials 100 --workers 8 --seed 1 --no-compare` with
`--study tpe100`, with `--study random100 --sampler random`, with `--study tpe100_nobase --no-baseline` and with
`--study tpe100_model --model-proposal`. The first three ran on the code of commit fd373b9 and the fourth on that
of commit abbe74e, which adds the watchdog and the model proposal and leaves the trial's benches and judgement as
they were. They took 19 min 41 s, 29 min 0 s, 18 min 46 s and 20 min 59 s on 8 cores, shared with test and
sign-off runs. The table was printed by `rimdrive studies tpe100 random100 tpe100_nobase tpe100_model` on their
storage.

| Study | Sampler | Queued | Run failures | First feasible | Best eta_total after 25 / 50 / 100 | Least summed violation after 25 / 50 / 100 | Feasible share | Nearest trial |
|---|---|---|---|---|---|---|---|---|
| tpe100 | TPE | hand cut | 32 | none | - / - / - | 0.980 / 0.632 / 0.239 | 0% | 87 (0.239) |
| random100 | random | hand cut | 32 | none | - / - / - | 0.890 / 0.890 / 0.586 | 0% | 58 (0.586) |
| tpe100_nobase | TPE | none | 33 | none | - / - / - | 1.018 / 0.379 / 0.274 | 0% | 87 (0.274) |
| tpe100_model | TPE | hand cut, model proposal | 28 | none | - / - / - | 0.980 / 0.761 / 0.496 | 0% | 77 (0.496) |

No study found a feasible sizing, so the trials to the first feasible one and the best feasible value stay empty
in every row. Of the 400 trials, 19 read dsm_vds_peak at or under 1.5 V (15 of them in random100), and
every one of those read dsm_shoot_through over 10%, as the three earlier attempts found (section Topology study).
The counts come from the worst figures stored with each trial. The least summed violation therefore compares the
samplers. It adds each judged row's miss beyond its margin, over the size of its limit, for the best trial found
so far. TPE did better than random search from 50 trials on, with 0.632 against 0.890 after 50 trials and 0.239
against 0.586 after 100, which is 2.4 times less. Random search was ahead after 25 trials (0.890 against 0.980),
because TPE draws its first ten trials at random and needs some history before it leads. Without the hand cut,
TPE reached 0.274 after 100 trials, close to the 0.239 with it. Note that each row is one draw of one seed, so
these differences are not a measured average, and a second seed could order the studies otherwise.

The model proposal did not help in this draw. The loss model proposed wn = 600 um and wp = 1150 um, the widest
NMOS of the space, with a worst-corner model total efficiency of 68.2% against 67.5% for the hand cut. The
trial (trial 1 of tpe100_model) raised the simulated worst-corner eta_total from 59.15% to 59.36% and lowered
dsm_vds_peak from 1.626 V to 1.563 V, but took dsm_shoot_through to 14.6% at fs, so its summed violation rose from
7.70 to 8.23. The study that queued it ended at 0.496, twice the 0.239 of tpe100, because the second queued
trial changes the history from which TPE draws. The model's driver term reads the total efficiency several
points high (design review, R15), so the model favours wide switches, and it knows nothing of the stream's
crowbar current.

Between 28 and 33 trials of each study failed, 125 of the 400, every one with ngspice's "timestep too small" on
a switch node or a supply branch, mostly in the stream bench at ff_cold and sf (counted in each study's printed
progress). A failed trial counts as infeasible, so each study had only 67 to 72 trials that ran, and the
samplers learn nothing from the rest (signoff/pending, row rimdrive:study:solver-failures). These studies ran
before the stream inputs were made to hold past the stop time and before a trial ran a stopped deck a second time
with 1 Tohm shunts (design note, section Extraction that sign-off simulates). A 16-trial study at seed 3 lost 4
trials without the second run and 2 with it, and how many of the 125 both changes would mend was not measured. The nearest trial of tpe100 (trial 87: wn 460 um, wp 850 um, 3 stages, first stage 23 um, pull-up
ratios 3, 3.5, 2.5, pull-down ratios 1.25, 4, 2.5) meets every judged row with its margin except dsm_vds_peak and
dsm_soa_peak (1.629 V at ff_cold), and it is compared with the hand cut on its own extraction in the design note
(section Hand cut against the sized block).

## A study shared by two workers

One study was shared by two `rimdrive size` processes on a PostgreSQL server started on this machine, listening
on a local socket only (`initdb` and `pg_ctl` with `listen_addresses=''`), with the code of commit abbe74e. Both
processes ran `rimdrive size --study shared40 --style single --trials 40 --workers 4 --seed 1 --no-compare
--storage postgresql+psycopg2://postgres@/postgres?host=/tmp/rimdrive-pg-shared`. The second started 30 s after
the first and took worker index 1. When the study held 16 complete trials, worker 0 was killed with SIGKILL
while trials 16 to 23 were running (16 to 19 its own), and it was started again at once with `--worker 0`. The
study ended after 11 min 27 s. `rimdrive studies shared40 --storage ... --audit` then read from the storage:

```
shared40: 40 complete trials (worker 0: 20, worker 1: 20)
  failed trials: 16 17 18 19; first tries queued again and completed: 16 as 28, 17 as 29, 18 as 30, 19 as 31
  lost: none; run twice: none; still open: none
  same parameters drawn by the sampler: none
  worker records:
  worker 0: {"budget": 40, "host": "vm", "resumed": true, "resumes": 1, "sampler": "tpe", "sampler_seed": 1, "seed": 1, "storage": "postgresql+psycopg2://postgres@/postgres?host=%2Ftmp%2Frimdrive-pg-shared", "worker": 0, "workers": 4}
  worker 1: {"budget": 40, "host": "vm", "resumed": false, "resumes": 0, "sampler": "tpe", "sampler_seed": 2, "seed": 1, "storage": "postgresql+psycopg2://postgres@/postgres?host=%2Ftmp%2Frimdrive-pg-shared", "worker": 1, "workers": 4}
```

The four trials of the killed worker were failed by the resumed worker and queued again, and each ended in
exactly one complete trial, so no trial was lost or run twice, and worker 1's trials 20 to 23 ran on
untouched. The resumed worker kept its sampler seed and state, and the record counts its resume. Ten of the 40
trials failed in ngspice ("timestep too small") and count as infeasible, as in the sampler comparison. Both
processes ran on one machine, so this run shows the sharing through the server, not a network between two
hosts.

## A short study

CI runs `make size-short`, a study of four trials in two batches of two, with both benches at ff_cold on the
schematic. The output below is that command's, run on the working tree of the commit that added the sizing layer
(1 min 60 s on 8 cores shared with other runs). The hand cut (trial 0) misses dsm_shoot_through and dsm_vds_peak
with their margins, as sign-off finds on the extracted netlist, and none of the three TPE trials meets every row.
The model table's schematic column is the characterisation's periodic run of that sizing, without the estimated
layout capacitance, so it reads higher efficiency than the trial.

```
trial 0 (worker 0) 1/4: 65.6284 infeasible, none feasible
  wn=400 wp=1000 stages=3 first_wn=10 up=[4, 2, 1.5] down=[1, 1.5, 2.5]
  pout 16.63@ff_cold, eta_drain 83.33@ff_cold, eta_total 65.63@ff_cold, shoot_through 0.8178@ff_cold, t_switch 15.47@ff_cold, vds_peak 1.363@ff_cold, dsm_shoot_through 7.318!@ff_cold, dsm_t_switch 17.56@ff_cold, dsm_vds_peak 1.598!@ff_cold, area 2.167e+04@estimate
trial 1 (worker 0) 2/4: 64.5169 infeasible, none feasible
  wn=480 wp=1050 stages=5 first_wn=3 up=[1.5, 1, 1.75, 2, 2.5] down=[1, 3, 1.25, 4, 0.75]
  pout 16.62@ff_cold, eta_drain 85.8@ff_cold, eta_total 64.52@ff_cold, shoot_through 0.0002055@ff_cold, t_switch 49.11@ff_cold, vds_peak 1.385@ff_cold, dsm_shoot_through 0.000443@ff_cold, dsm_t_switch 52.68@ff_cold, dsm_vds_peak 1.945!@ff_cold, area 2.783e+04@estimate
trial 2 (worker 0) 3/4: 61.6022 infeasible, none feasible
  wn=540 wp=850 stages=3 first_wn=4 up=[5, 4, 1.75] down=[2, 0.5, 0.75]
  pout 16.63@ff_cold, eta_drain 74.82@ff_cold, eta_total 61.6@ff_cold, shoot_through 96.84!@ff_cold, t_switch 23.89@ff_cold, vds_peak 1.326@ff_cold, dsm_shoot_through 132.2!@ff_cold, dsm_t_switch 28.28@ff_cold, dsm_vds_peak 1.39@ff_cold, area 1.636e+04@estimate
trial 3 (worker 0) 4/4: 65.7668 infeasible, none feasible
  wn=420 wp=850 stages=3 first_wn=10 up=[2.5, 3, 3.5] down=[2, 3, 1.5]
  pout 16.57@ff_cold, eta_drain 81.83@ff_cold, eta_total 65.77@ff_cold, shoot_through 39.93!@ff_cold, t_switch 20.07@ff_cold, vds_peak 1.376@ff_cold, dsm_shoot_through 61.87!@ff_cold, dsm_t_switch 27.37@ff_cold, dsm_vds_peak 1.829!@ff_cold, area 1.617e+04@estimate

No feasible trial in study short. Rows of the specification, nearest trial 0 (least summed violation):
row                limit         margin  source                                                                     worst      corner    with margin
pout               >= 12 dBm     0.5     judged (ff_cold)                                                           16.63      ff_cold   met
eta_drain          >= 45 %       4       judged (ff_cold)                                                           83.33      ff_cold   met
eta_total          >= 30 %       4       judged (ff_cold)                                                           65.63      ff_cold   met
shoot_through      <= 10 %       2       judged (ff_cold)                                                           0.8178     ff_cold   met
t_switch           <= 80 ps      10      judged (ff_cold)                                                           15.47      ff_cold   met
vds_peak           <= 1.5 V      0.05    judged (ff_cold)                                                           1.363      ff_cold   met
shoot_through_mc   <= 10 %       2       left to sign-off: 20 mismatch samples, run on the best sizing by sign-off
dsm_shoot_through  <= 10 %       4       judged (ff_cold)                                                           7.318      ff_cold   missed
dsm_t_switch       <= 80 ps      10      judged (ff_cold)                                                           17.56      ff_cold   met
dsm_vds_peak       <= 1.5 V      0.05    judged (ff_cold)                                                           1.598      ff_cold   missed
acpr               <= -42 dBc            left to sign-off: stretch row of its own bench
area               <= 40000 um2  2000    estimated                                                                  2.167e+04  estimate  met
nearest trial 0: worst-corner eta_total 65.628 %, wn=400 wp=1000 stages=3 first_wn=10 up=[4, 2, 1.5] down=[1, 1.5, 2.5]

Model against simulation, trial 0:
  model: Section V with the driver term, bridge at D = pi/2, parameters from build/studies/short/compare/characterisation.toml (rimdrive characterise at commit a4c4c0d with uncommitted changes)
  schematic: rimdrive's periodic bench on the schematic, the same run (rimdrive characterise at commit a4c4c0d with uncommitted changes)
  extracted: not shown, because this sizing has not been laid out and extracted
corner   figure           unit  model   schematic  diff    flag
ff_cold  pout_dbm         dBm   16.646  16.636     +0.010
ff_cold  eta_drain_pct    %     87.093  86.429     +0.664
ff_cold  eta_total_pct    %     74.587  70.429     +4.158
ff_cold  p_drain_loss_mw  mW    6.845   7.236      -0.391
ff_cold  p_ron_mw         mW    4.892   5.107      -0.215
ff_cold  p_overlap_mw     mW    0.000   -          -
ff_cold  p_cap_mw         mW    1.953   -          -
ff_cold  p_edge_mw        mW    1.953   3.031      -1.078
ff_cold  p_drv_mw         mW    8.893   12.114     -3.221
```
