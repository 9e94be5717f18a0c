# rimdrive

rimdrive sizes switching RF output stages on IHP SG13G2 1.2 V CMOS (sg13_lv_nmos and sg13_lv_pmos). You describe
a stage in one sizing file, and rimdrive writes the schematic netlist and the layout from it and runs the
testbenches that the specification names. The first block is `hbridge`, an H-bridge class-D stage for a digital
pulse-modulated transmitter at 800 MHz. Its design note is doc/design.md.

## Getting started

On a fresh machine, two commands do all the set-up:

```
make          # builds the netlist and the layout, then runs sign-off
make check    # runs everything that CI runs: views, tests and sign-off
```

`make` creates a virtual environment in build/venv with the package and its test tools. The tools below must be on
PATH, and the PDK must be under $PDK_ROOT (ihp-sg13g2). The Makefile sets PDK=ihp-sg13g2 for every ngspice run,
because the machine default is sky130A.

| Tool | Used for |
|---|---|
| ngspice | the testbenches, with the kit's PSP models compiled as OSDI |
| KLayout | the layout generator (`klayout -zz`) and the kit's DRC deck |
| Magic | extraction for LVS and parasitics |
| netgen | LVS |
| OpenVAF | the Verilog-A view (not built yet) |
| signoff | the project's sign-off: DRC, LVS, extraction, every row of the specification over corners and mismatch, the lock, the committed views and the planted faults |

A block is signed off only when the last line of `signoff run signoff/hbridge.toml` reads SIGNOFF PASS. A last line
of SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints. That list holds every
figure not yet met and every part of the design not built yet.

## Flow

| Step | Command | Output |
|---|---|---|
| Schematic | `make netlist` (`rimdrive netlist`) | build/cells/hbridge.spice, equal to the committed cells/hbridge.spice |
| Layout | `make gds` (`klayout -zz -r layout/hbridge.py`) | build/gds/hbridge.gds |
| Periodic bench on the schematic | `make periodic CORNER=tt` (`rimdrive periodic`) | figures on stdout, run folder in build/bench/periodic/ |
| Characterisation | `make characterise` (`rimdrive characterise`) | build/characterisation.toml, run folders in build/characterise/ |
| Model against simulation | `make compare` (`rimdrive model --published`, `rimdrive compare`) | the published comparison and the table on stdout |
| Sign-off | `make signoff` (`signoff run signoff/hbridge.toml`) | build/signoff/hbridge/report.json and spec/table.md there |
| Planted fault patches | `make faults` (or `make update`, which also refreshes cells/) | tests/faults/*.patch, made from design/hbridge.toml |
| Tests | `make test` | pytest |
| Everything CI runs | `make check` | views, tests, sign-off and the comparison |

After you change design/hbridge.toml, run `make update`, which rewrites cells/hbridge.spice and the fault patches,
and commit them with the sizing, because sign-off compares the committed netlist with the one it rebuilds. The sizing file's format and the
rules of the netlist writer are described in doc/design.md.

`make check` runs the comparison after sign-off, so its table has a column for the extracted netlist as well
as for the schematic. The loss model and its command are described in doc/model.md, and the characterisation
in doc/characterisation.md. To evaluate the model at a point of your own:

```
build/venv/bin/rimdrive model --cp 0.72p --tau 0.036pi --ron 1.83 --duty 0.5pi --design design/hbridge.toml
```

Any corner of the specification can be run on the schematic:

```
make periodic CORNER=ss_hot
build/venv/bin/rimdrive periodic --corner tt --seed 3 --design-only-figures
```

## Run time

The periodic bench runs 14.5 carrier periods (18.1 ns): 12 to settle from rest, 2 to measure and half a period
so that the last commanded edges complete. Each run is one ngspice process on one thread. The capacitance-only
extraction has one device per finger (446 devices). The table gives two measurements. The first is the CI run of
commit 9f052a0 on an 8-core machine with no other load (`bash .ci/run`). The second is the CI run of commit d3e826f
on a machine of the same kind with eight runs side by side, where a single extracted run at tt alone, started
after that CI run, took 175 s. The same deck and netlist therefore ran twice as slowly on the second machine, and
the estimates below use its figures.

| Run | Netlist | Commit 9f052a0 | Commit d3e826f |
|---|---|---|---|
| periodic bench at tt | extracted | 89 s | 244 s |
| periodic bench at ss_hot | extracted | 95 s | 245 s |
| periodic bench at ff_cold | extracted | 85 s | 215 s |
| periodic bench at sf | extracted | 93 s | 222 s |
| periodic bench at fs | extracted | 98 s | 221 s |
| periodic bench, 20 mismatch samples at tt | extracted | 84 s to 92 s each | 162 s to 241 s each |
| periodic bench, equal_driver_ratio fault, 5 corners | extracted | 84 s to 94 s each | 144 s to 174 s each |
| periodic bench at tt, alone | extracted | | 175 s |
| periodic bench at one corner | schematic | 7 s | 9 s |

One `signoff run` simulates the extracted netlist 30 times: 5 corners, 20 mismatch samples, and the 5 corners of
the equal_driver_ratio fault's shoot_through row. The printed_eq8 fault runs only the model tests in a copy of
the project, a few seconds. In the CI run of commit d3e826f the spec check took 796 s, the faults check 315 s and
DRC, LVS and extraction together 52 s. `make check` took 1179 s, of which the tests took 33 s and the
characterisation and comparison after sign-off well under a minute (15 small switch decks and 5 schematic periodic
runs).

On a 2-core machine as slow as the second one, the 30 extracted runs take about 30 x 175 s / 2 = 44 minutes, and CI
about 48 minutes in all, within its 60-minute budget but with little room for the stream bench's extracted runs.
On the first machine the same estimate gives 26 minutes. With wire resistance extracted as well
(`parasitics = "rc"`, about 4,460 resistors) one run takes 2.4 times as long (210 s against 88 s, two runs side by
side at ss_hot on the second-cut layout, first machine). Sign-off therefore uses the capacitance-only extraction,
and the resistance is checked in a separate study (design note, section Wire resistance).

## Layout of the repository

| Path | Contents |
|---|---|
| rimdrive/ | the Python package: sizing file reader, netlist writer, bench figures, standalone bench runs, loss model, characterisation, comparison |
| design/ | sizing files |
| cells/ | committed schematic netlists |
| layout/ | the KLayout layout generator |
| benches/ | ngspice decks and their runners |
| signoff/ | sign-off configuration, the copied specification, the pending list |
| tests/ | pytest; cases/ for inputs the project writes, fixtures/ for files from elsewhere, faults/ for planted fault patches |
| doc/ | design note, bench guide, model guide, characterisation report, design review |
