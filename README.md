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

`make` creates a virtual environment in build/venv with the package, its test tools, the sizing layer's
Optuna and PostgreSQL driver and matplotlib for the plots of `rimdrive fronts` (`make venv` alone does only that). The venv is made by the `python3` found first on
PATH, or by `make PYTHON=...`. The set-up and the whole of `.ci/run` were run on clean clones of commit ad7bac8
with Python 3.11.7 (the machine's usual `python3`, `make check` 2126 s) and with Debian's system Python 3.13.5
first on PATH and an empty HOME (`env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) PDK_ROOT=$PDK_ROOT
bash .ci/run`, `make check` 2107 s), side by side on 8 cores. Both exited 0 with SIGNOFF OPEN. The same pair of runs on commit 8f2493d took
2031 s and 2011 s for `make check` and exited 0 with SIGNOFF OPEN as well. The tools below must be on
PATH, and the PDK must be under $PDK_ROOT (ihp-sg13g2). The Makefile sets PDK=ihp-sg13g2 for every ngspice run,
because the machine default is sky130A.

| Tool | Used for |
|---|---|
| ngspice | the testbenches, with the kit's PSP models compiled as OSDI |
| KLayout | the layout generator (`klayout -zz`) and the kit's DRC deck |
| Magic | extraction for LVS and parasitics |
| netgen | LVS |
| PostgreSQL 15 (initdb, pg_ctl, and runuser when run as root) | the sizing layer's two-worker test, which starts its own server on a local socket; it finds the programs on PATH or where Debian installs them (/usr/lib/postgresql/VERSION/bin, /usr/sbin), and `.ci/run` installs Debian's postgresql package when they are missing |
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
| Stream bench on the schematic | `make dsm CORNER=tt` (`rimdrive stream`) | figures on stdout, run folder in build/bench/dsm/ |
| Sign-off stream | `make stream` (`rimdrive dsm`, the command line recorded in the file) | tests/cases/dsm_signoff.stream |
| Wire resistance, outside CI | `make -j wire` (`signoff extract` with `parasitics = "rc"`, then `rimdrive periodic` and `rimdrive stream --parts rise_b,rise_a,fall_a,fall_b` at the five corners) | build/wire/periodic_CORNER.txt and dsm_CORNER.txt, run folders beside them |
| Both benches of a sizing file at every corner, outside sign-off | `rimdrive corners --design FILE --jobs N` (with `--samples 20` for the mismatch row) | the rows of the specification with the worst corner and its margin on stdout, run folders in build/corners/ |
| Characterisation | `make characterise` (`rimdrive characterise`) | build/characterisation.toml, run folders in build/characterise/ |
| Model against simulation | `make compare` (`rimdrive model --published`, `rimdrive compare`) | the published comparison and the table on stdout |
| Sizing study | `build/venv/bin/rimdrive size --trials 16 --workers 8` (doc/sizing.md) | progress lines, the table of every row and the model table on stdout, the study in build/studies/ |
| Short sizing study, as CI runs it | `make size-short` | the same, for 4 trials at ff_cold |
| Stored studies side by side | `build/venv/bin/rimdrive studies NAME [NAME ...]` (with `--audit` for lost or twice-run trials) | one table row a study on stdout, and each study's audit; exit 1 when a trial was lost, run twice or left open |
| Fronts of two rows over studies | `build/venv/bin/rimdrive fronts --study NAME --x ROW --y ROW --png FILE` | the non-dominated trials of each study as a table on stdout, and a plot |
| Design currents of a sizing file, measured | `build/venv/bin/rimdrive currents probe --design FILE --extracted NETLIST --run-dir DIR --jobs 4`, then `rimdrive currents table --report DIR/currents.toml` | DIR/currents.toml with the RMS and peak of every net at every corner on both benches, and the [layout] table for FILE on stdout |
| Design currents against a run | `build/venv/bin/rimdrive currents check --design FILE --run-dir DIR` | each net's measured RMS and peak beside FILE's design figures; exit 1 where a measured figure is above its design figure |
| Design currents of the area fit's sizings | `build/venv/bin/rimdrive variants`, after a design file's [layout] table changes | the [layout] tables of tests/cases/area/*.toml, scaled from the design files as a study trial scales them |
| Parasitic and area estimates for studies | `make parasitics` (`rimdrive parasitics --area --area-styles single`) | design/parasitics.toml |
| Capacitance estimates of the cascode leg, outside CI | `make cascode-parasitics` (Magic's extraction from `make cascode-merged`, then `rimdrive parasitics --design design/hbridge_cascode.toml`) | the `[capacitance.cascode.*]` tables of design/parasitics.toml |
| Merged extraction | `make merged` (`signoff extract` on a copy of signoff/hbridge.toml without its `extracted` key, then `rimdrive merge`) | build/magic/extracted/hbridge.spice (Magic's) and build/merged/hbridge.spice, which sign-off simulates |
| Sign-off | `make signoff` (`signoff run signoff/hbridge.toml`) | build/signoff/hbridge/report.json and spec/table.md there |
| Cascode leg's views and sign-off, which CI runs too | `make cascode-signoff` (`rimdrive netlist` and `layout/hbridge.py` on design/hbridge_cascode.toml, `make cascode-merged`, then `signoff run signoff/hbridge_cascode.toml`) | build/cascode/, build/signoff/hbridge_cascode/ |
| Cascode leg's wire resistance, outside CI | `make -j wire WIRE=build/wire_cascode WIRE_BLOCK=cascode` | build/wire_cascode/ |
| Planted fault patches | `make faults` (or `make update`, which also refreshes cells/) | tests/faults/*.patch, made from design/hbridge.toml |
| Tests | `make test` | pytest |
| Everything CI runs | `make check` | views, tests, sign-off and the comparison |

After you change design/hbridge.toml, run `make update`, which rewrites cells/hbridge.spice and the fault patches,
and commit them with the sizing, because sign-off compares the committed netlist with the one it rebuilds. The sizing file's format and the
rules of the netlist writer are described in doc/design.md.

The single_leg patch is made from the cascode sizing, design/hbridge_cascode.toml, and planted by the cascode's
own sign-off configuration (design note, section Cascode layout).

`make check` runs the comparison after sign-off, so its table has a column for the extracted netlist as well
as for the schematic. The loss model and its command are described in doc/model.md, and the characterisation
in doc/characterisation.md. To evaluate the model at a point of your own:

```
build/venv/bin/rimdrive model --cp 0.72p --tau 0.036pi --ron 1.83 --duty 0.5pi --design design/hbridge.toml
```

`rimdrive stream --parts` runs some parts of a stream file only, for example the four pattern parts without the
modulator segment; the run folder's stream.txt then holds only those parts and says which were kept.

Any corner of the specification can be run on the schematic:

```
make periodic CORNER=ss_hot
build/venv/bin/rimdrive periodic --corner tt --seed 3 --design-only-figures
```

A sizing file with `[leg] style = "cascode"` gives a block with the bias pins VBP and VBN. The benches drive them
from ideal sources through 1 kohm at the file's bias values, so give the file to the bench as well:

```
build/venv/bin/rimdrive netlist --design design/hbridge_cascode.toml --out build/cells/hbridge_cascode.spice
build/venv/bin/rimdrive periodic --corner ff_cold --netlist build/cells/hbridge_cascode.spice --design design/hbridge_cascode.toml
build/venv/bin/rimdrive corners --design design/hbridge_cascode.toml --jobs 8 --samples 20
```

## Run time

The periodic bench runs 14.5 carrier periods (18.1 ns) and the stream bench the 272 bits of
tests/cases/dsm_signoff.stream (85.3 ns): four pattern parts of 48, 48, 56 and 56 bits, each settling for at least
11 carrier periods, and a modulator segment of 64 bits. Both decks use a largest step of 2 ps, which halves the
run time of 1 ps and moved no spec figure by more than 3% of its value on the extracted netlist at tt. Each run is
one ngspice process on one thread.

Sign-off simulates the merged extraction, in which each device's equal fingers are one line with `m` (design note,
section Extraction that sign-off simulates): 28 devices for the signed-off block and 36 for the cascode leg,
against 488 and 1,730 fingers in Magic's extraction. The times below were taken on the code of commit bb9aed4 on 8
cores, with one other ngspice run going; the `signoff sim` times include the extraction that it makes first.

| Run | Time | How it was measured |
|---|---|---|
| signed-off block, periodic bench at tt | 9.2 s | `signoff sim signoff/hbridge.toml periodic --corner tt --samples 0 -j 1` |
| signed-off block, stream bench at tt | 26.1 s | `signoff sim signoff/hbridge.toml dsm --corner tt -j 1` |
| signed-off block, whole sign-off | 72 s | `make signoff JOBS=8` with the views built (spec 44 s, faults 26 s, DRC 33 s) |
| cascode leg, periodic bench at tt | 36.8 s | `signoff sim signoff/hbridge_cascode.toml periodic --corner tt --samples 0 -j 1` |
| cascode leg, stream bench at tt | 53.1 s | `signoff sim signoff/hbridge_cascode.toml dsm --corner tt -j 1` |
| cascode leg, whole sign-off | 253 s | `make cascode-signoff JOBS=8`, drawing and extraction included (spec 88 s, faults 74 s, DRC 141 s) |
| cascode leg, periodic bench at ss_hot, ngspice alone | 4.9 s merged, 326 s per finger | `rimdrive periodic --netlist`, four runs side by side |

Before the merge, the per-finger extraction took 56 s a periodic and 319 s a stream run for the signed-off block
(layout of commit 14cf1b0, alone) and 276 s to 316 s a periodic and about 1,700 s a stream run for the cascode
(layout of commit 744eaac, beside eight to fourteen other runs), so one cascode sign-off took about 45 minutes of
simulation on 8 cores.

On a 2-core machine as fast as this one, the spec and faults checks take at most four times their 8-core time,
and the other checks about the same time, because DRC, LVS and extraction run on one core. The two sign-off runs
then come to about 5 and 15 minutes. With the tests (about 3.7 minutes on 8 cores, mostly one process), the
short study (about 1 minute), the characterisation and comparison and the set-up, CI comes to about 30 minutes.
The clean-clone CI runs of commit a96ff1c, two side by side on 8 cores, took 753 s and 742 s for `make check`, and those of commit f66b665, with both leg styles drawn for their RMS and peak currents (design note, section Layout drawn for RMS and peak currents), 524 s and 523 s, one of them under the system Python 3.13 with an empty HOME.

With wire resistance extracted as well (`parasitics = "rc"`, 4,474 resistors) a run takes about twice as long:
the stream bench's four pattern parts took 993 s to 1171 s against 550 s to 580 s on the capacitance-only
extraction, each set run five corners side by side with about eight other runs on 8 cores (`make -j wire` and
`rimdrive stream --parts`, with the code of commit 78bebc0). The resistance extraction splits the fingers' nets,
so it is not merged, and it is checked outside CI (design note, section Wire resistance). The cascode leg's
resistance extraction holds 16,620 resistors, and with its ten runs side by side on 8 cores its periodic bench took
1,427 s to 1,824 s and its stream pattern parts 4,220 s to 5,751 s (`make -j wire WIRE=build/wire_cascode
WIRE_BLOCK=cascode` on the layout of commit a96ff1c). signoff/hbridge_cascode.toml sets `patience = 3`, which triples signoff's time-outs.

## Layout of the repository

| Path | Contents |
|---|---|
| rimdrive/ | the Python package: sizing file reader, netlist writer, bench figures and runner parts, standalone bench runs, loss model, characterisation, comparison, stream generator and stream files, and the sizing layer (search space, parasitic and area estimates, trial evaluation, study engine) |
| design/ | sizing files, the search space of sizing studies (space.toml) and their parasitic and area estimates (parasitics.toml) |
| cells/ | committed schematic netlists |
| layout/ | the KLayout layout generator, its strap current limits and the cascode well test cell |
| benches/ | ngspice decks and their runners |
| signoff/ | sign-off configuration, the copied specification, the pending list |
| tests/ | pytest; cases/ for inputs the project writes, fixtures/ for files from elsewhere, faults/ for planted fault patches |
| doc/ | design note, bench guides, model guide, characterisation report, sizing guide, design review |
