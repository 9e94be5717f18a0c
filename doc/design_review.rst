Design review
=============

Each row is a failing case found against the plan, its severity, the fix or the reason for none, and the test or
run that covers it. Rows R1 to R8 come from the first design review of the plan, rows C1 to C5 from the second,
rows S1 to S5 from the review of the architecture changes (stream bench and study storage), rows F1 to F4
from a run of ``.ci/run`` on a fresh machine's system Python, rows T1 to T5 from the review of the cascode leg,
rows L1 to L4 from drawing and extracting the cascode layout, rows L5 to L7 from drawing sizings of the
cascode space, rows M1 to M5 from measuring the sizer against random search, rows E1 to E4 from merging
the extraction that sign-off simulates, rows U1 and U3 from the review of the layout rules (U2 comes with the
cascode's column floorplan), and row P1 from a report on the block's supply pins in use.
A fix that belongs to a part not built yet names that part, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With the PMOS switch n-well on VDDA, ideal gates with a 60 ps dead time and no overlap read 19.6% shoot-through
       at tt, because the drain-to-well junction current flows in VDDA.
     - high
     - Every PMOS n-well, the switches' included, is tied to VDDD. The shoot-through figure now uses the switch
       channel currents (see C1), which carry no junction current at all.
     - ``tests/test_netlist.py`` (wells on VDDD), ``tests/test_periodic_bench.py`` (ideal gates, no overlap, below 1%)
   * - R2
     - A sizing trial ran only the periodic deck, so four binding rows had no figure and every trial was infeasible.
     - high
     - A trial runs the periodic bench at every study corner and the stream bench's four pattern parts at the
       stream corners (ss_hot, ff_cold, sf and fs by default), and estimates the area from a formula calibrated on
       layouts drawn by the generator. The end-of-study table names every row as judged, estimated or left to
       sign-off.
     - ``tests/test_trial.py`` (one constraint for every judged row), ``tests/test_size.py`` (the table names every
       row with its source), ``tests/test_area.py``, the short study in CI (``make size-short``)
   * - R3
     - Stream edges that leave level 0 against 11 to 24 mA of load current swing the node to the substrate diode
       clamp, and the PMOS sees up to 1.89 V.
     - high
     - The stream bench judges dsm_vds_peak at the five corners on the extracted netlist. The hand cut misses it:
       1.563 V at tt, on the hard rises of both legs (design note, section Stream bench). A hand mend of the chain
       ratios found no cut that meets it without shoot-through far above 10%, so it is left to the sizing layer.
       Still open.
     - ``signoff run``, spec row dsm_vds_peak; hand-mend runs in the design note, section Stream bench; pending
       ``hbridge:spec:dsm_vds_peak``
   * - R4
     - The CI budget rested on schematic run times, and one device per finger took 240 s per 25 ns window.
     - high
     - Fingers of 10 um, a window counted in carrier periods, and the measured table in the README, with a 2-core
       estimate.
     - README, section Run time
   * - R5
     - A stream short enough for CI gives no meaningful ACPR.
     - medium
     - Not built yet. The acpr bench fits the Verilog-A view to the extracted netlist and runs the long stream on it.
     - pending: ``hbridge:spec:acpr``, acpr bench, Verilog-A view
   * - R6
     - Stage counts derived from two tapers can differ, which stretched the worst edge from 68 ps to 103 ps.
     - medium
     - One odd stage count for both chains. The writer refuses unequal or even counts, and each taper is derived.
     - ``tests/test_netlist.py::test_writer_refuses``
   * - R7
     - A resumed study loses the trials of the interrupted batch and repeats its start-up points.
     - medium
     - Trials whose heartbeat has expired are failed and queued again before each batch, and each worker saves its
       sampler state after every ask and restores it on resume. The worker's record says how often it was resumed.
     - ``tests/test_study.py`` (a worker killed mid-batch and resumed loses no trial and runs none twice; one seed
       and K give the same trials twice)
   * - R8
     - The model had no driver term but was compared on total efficiency.
     - medium
     - The model adds the chains' capacitance times Vdd^2 f and reports drain and total efficiency apart.
     - ``tests/test_model.py::test_driver_term_is_the_hand_sum_of_a_small_sizing``, ``rimdrive compare`` in CI
   * - R9
     - An ngspice ``meas ... fall=1`` took the first 90% crossing after a rise, so a 255 ps sag read as a 620 ps edge.
     - high
     - Edges are picked in Python by the last crossing of the start level and the first of the end level, for
       commanded edges only.
     - ``tests/test_measure.py`` (sag that returns, no edge)
   * - R10
     - The first cut put the whole break-before-make skew in the last stages, with equal first stages for both
       chains. The pull-up chain was slower on both edges, which read 24.2% shoot-through and 104 ps rises at tt and
       stalled rises at ss_hot (schematic, commit ac25e26).
     - high
     - The second cut gives both chains the same taper, sets the order of the switches in the first stages and
       lets the last stages favour turn-on (design note, section Why the first cut was changed).
     - ``signoff run signoff/hbridge.toml``, spec rows shoot_through, t_switch and shoot_through_mc
   * - C1
     - Gate charge of the turning-off switch flows out of its source pin and cancels crowbar current in the
       source-pin figure. Shown on the first cut at tt (schematic, commit ac25e26): 24.2% by channel against 11.5%
       by pin. The pin figure also errs the other way: 14.9% by pin against 1.6% by channel for the second cut at
       ss_hot (extracted, capacitance only).
     - high
     - The figure takes the switch channel currents (PSP ``ids`` times ``sdint``) and keeps the source-pin figure
       only as a supporting line.
     - ``tests/test_periodic_bench.py`` (known overlap with full-size gates at real speed)
   * - C2
     - A switch-node edge that never completes is no edge under the plan's rule, so the row passes.
     - high
     - Every edge is paired with its input change. One that misses its end level before the next input change
       is counted in full, up to that change.
     - ``tests/test_measure.py`` (stalled edge)
   * - C3
     - The sign-off stream need not contain the worst-phase edges at full-envelope current.
     - high
     - The sign-off stream holds four settled pattern parts with a hard rise and a hard fall on each leg at the
       worst phase, at every corner, and the bench exits non-zero when a part's last two repeats differ by more
       than 1% in peak load current.
     - ``tests/test_dsm_bench.py`` (hand currents at the hard edges, settling check just past 1%)
   * - C4
     - The crossing study omits high supply with a slow PMOS, the worst case for switch stress. The periodic bench
       alone, on the second-cut schematic at 1.32 V, read vds_peak 1.42 V (fs, -40 C) and 1.44 V (ss, -40 C), and
       7.2% shoot-through at fs and 125 C (runs of benches/periodic.py on the schematic of commit b812ad4), so those points are close to the limits even without the stream.
     - high
     - Not built yet. The crossing study must add fs and ss at 1.32 V at both temperature extremes, with the
       worst-phase stream segment as well as the periodic bench.
     - pending: crossing study
   * - C5
     - Resuming a shared study fails the trials that other machines are still running.
     - medium
     - Each trial holds the index of the worker that asked it and a heartbeat on a timer. Only trials whose
       heartbeat has expired are failed and queued again, so a resuming worker leaves the live trials of another
       worker alone.
     - ``tests/test_study.py`` (two live workers, one killed and resumed, on SQLite and on PostgreSQL)
   * - R11
     - The switch straps were sized for the 62 mA peak load current, but the extracted bench (signoff run of commit b812ad4) draws 108 mA peaks
       from VDDA at ff_cold, because the turning-on switch's gate charge and the wiring capacitance between the
       plates return through the source pins.
     - medium
     - The straps are sized from the bench's peak supply currents, and the layout generator stops without a GDS
       when a strap or cut carries more than section 2.15 of the SG13G2 Process Specification allows.
     - ``tests/test_layout.py`` (a current just past the stripe limit fails), design note, section Peak currents
       and straps
   * - R12
     - Sign-off simulates the capacitance-only extraction, which leaves out the strap and stripe resistance.
     - medium
     - No change to sign-off, because resistance would make each run 2.4 times as long. A run with resistance at
       the five corners met every row and cost 7 ps on the worst edge at ss_hot (71 ps against 80 ps).
     - design note, section Wire resistance
   * - R13
     - The switches' tap strips carry the drain junctions' C dV/dt current, 15 mA peak in the PMOS switch's n-well
       at ff_cold (schematic, switch bulk on its own source, commit e312ca9), through about 1 um of Metal1 sized
       for no current.
     - medium
     - The tap strips and their ties to VDDD and VSS are sized for 20 mA and 10 mA and are in the generator's
       current table, which stops the build on an overload.
     - design note, section Layout drawn for RMS and peak currents; ``tests/test_layout.py``
   * - R14
     - The generator's current table gives a stack of metals the sum of each layer's own limit, but the current
       divides by sheet conductance. Metal1 takes about 21% of a Metal1 to Metal4 stack of equal widths, which
       puts it near 1.5 mA/um at the strap end of the PMOS tap strip at its 20 mA design current, against 1 mA/um.
     - low
     - Every stack is now judged by each layer's share of its current, at the target sheet resistances, and the
       current table names the limiting layer. The driver strips, input bars and tap strips came out wider, and
       the block grew from 21,695 um2 to 29,190 um2. Over the NMOS switch stripes, which the PCell's finger pitch
       fixes, Metal2 to Metal4 are widened from 0.2 um to 0.28 um, where all four layers reach their limits together.
       The switch node's extracted capacitance rose from 749 fF to 828 fF. Sign-off of commit f0a5973 still meets
       every periodic row, and the open stream rows read 13.7% shoot-through at ff_cold and 1.630 V at sf.
     - ``tests/test_straps.py`` (a stack just under and just past Metal1's share, Metal1 or Metal2 limiting),
       ``tests/test_layout.py`` (NMOS stripes just under and just past 86.4 mA), design note, section Peak
       currents and straps
   * - R15
     - The model's driver term counts each chain gate and drain once at its charge-equivalent capacitance, so its
       total efficiency lies 3.4 to 4.1 points above the schematic and 7.1 to 7.6 points above the extraction, which
       the comparison flags at every corner (CI run of commit 597aff1). At tt the simulated VDDD power is 1.36 times
       the term on the schematic and 1.57 times on the extraction.
     - medium
     - Still open. A hand estimate of the Miller charge (0.36 fF/um over 4,212 um of driven gate) explains about
       1.5 pF of the 2.1 pF gap on the schematic. The wiring capacitance needs the parasitic estimates of the sizing
       layer, which is not built yet. The drain figures agree within 0.7 points and need no change.
     - ``rimdrive compare`` in CI; doc/characterisation.md
   * - S1
     - The sign-off stream had no edge on which the NMOS fights the load current, so no hard fall.
     - high
     - Two more settled pattern parts, fall_a and fall_b, each with a hard fall at 0.76 of its peak load current.
     - ``tests/test_dsm_bench.py`` (hand current of the hard fall on leg A, overshoot on the high rail),
       spec row dsm_vds_peak at five corners
   * - S2
     - Pattern parts tied to the periodic settle count fail their own settling check.
     - high
     - Every pattern part settles for at least 11 carrier periods of its own. The reader refuses a shorter part.
     - ``tests/test_dsm_bench.py`` (part shorter than the settle count fails the bench), ``tests/test_stream.py``
   * - S3
     - A hard edge that ends just under a fixed 90% level reads as a 312 ps edge.
     - medium
     - The edge runs over 10% to 90% of the node's own swing, from where the input leaves its rail to one bit
       later, and an end level more than 20% of vdd from its rail is a stall.
     - ``tests/test_measure.py`` (plateau at 88%, node held at 60%, end level either side of the stall bound)
   * - S4
     - Optuna's heartbeat does not run under ask and tell, so a study killed with a batch in flight keeps those
       trials running for ever and the resume loses them.
     - high
     - The batch runner records a heartbeat for every asked trial on a timer until it is told, and calls
       ``fail_stale_trials`` before it asks each batch.
     - ``tests/test_study.py`` (a real batch killed and resumed; two workers on SQLite and PostgreSQL)
   * - S5
     - Workers sharing one study with one seed ask for the same trials.
     - medium
     - Each worker seeds its sampler from the study seed plus its index, kept in the study's record, and saves its
       sampler state under that index.
     - ``tests/test_study.py`` (the two-worker test finds no parameter set asked by both workers)
   * - F1
     - Tests asserted argparse's wording of a bad value, which Python 3.12.8 and 3.13.1 changed (the value is now
       quoted), so ``make test`` failed under the system Python 3.13.
     - medium
     - Integer and choice options take the project's own value types, whose messages name the value, and the tests
       assert exit status 2, the option's name and that message. The layout generator's messages for a missing,
       garbled or incomplete sizing file are its own too.
     - ``tests/test_arguments.py``, ``tests/test_dsm.py`` (bad input exits 2), ``tests/test_layout.py`` (bad
       sizing file), the two runs of ``.ci/run`` named in the README
   * - F2
     - The PostgreSQL test called runuser by name and crashed where /usr/sbin is not on PATH.
     - medium
     - initdb, pg_ctl and runuser are looked up on PATH and then in the folders where Debian installs them, and a
       missing one fails the test with its name.
     - ``tests/test_study.py`` (newest Debian folder, missing tool named, two workers on PostgreSQL)
   * - F3
     - KLayout ends a script that calls ``sys.exit`` with a text with exit code 0 and no message, so the layout
       generator's latch-up reach check ended a run with exit code 0, no GDS and no message.
     - high
     - Every refusal of the generator prints its message and exits 1.
     - ``tests/test_layout.py`` (a PMOS finger of 17.25 um drawn, 17.26 um refused)
   * - F4
     - rimdrive.trial took its stream corners from rimdrive.size, which imports rimdrive.trial, an import circle.
     - low
     - The stream corners are the ``stream_corners`` of the space file's [study] table, read by rimdrive.space.
     - ``tests/test_space.py``, ``tests/test_trial.py`` (stream corners from the space file)
   * - T1
     - Cascodes with their gates on the rails move the overstress from the drain to the gate oxide and the
       junctions, where the drain-source row cannot see it (1.73 V gate to drain at ff_cold).
     - high
     - The rows soa_peak and dsm_soa_peak hold all six terminal pairs of every device to 1.5 V. Both benches print
       soa_peak_v with its device and pair. In the cascode style the NMOS cascode's bulk is its inner net (an
       isolated p-well in the layout), and the writer refuses a bias outside the rails at any corner. The cascode
       hand cut reads at most 1.412 V on the schematic and 1.376 V on the extraction of its layout, on both
       benches (design note, section Cascode layout). The single leg that is signed off misses dsm_soa_peak,
       which stays pending while the cascode layout misses the area row.
     - ``tests/test_measure.py`` (terminal pairs, worst first and last, missing node), ``tests/test_netlist.py``
       (bias refusals, cascode bulks), signoff spec rows soa_peak and dsm_soa_peak, ``rimdrive corners`` run of the
       hand cut; pending ``hbridge:spec:dsm_soa_peak`` and ``rimdrive:layout:cascode``
   * - T2
     - The single_leg fault would crash a tracer that accepts only complete stacks, and a crash is no catch.
     - high
     - The tracer accepts a complete single device or a complete stack on each side and stops only on an incomplete
       structure. The single_leg fault is a [[fault]] of the cascode's own sign-off configuration, whose patch makes
       the leg single and takes VBP and VBN off the ports, and its build takes the built schematic as the copy's
       committed one, so that the faulty block still extracts and simulates. In a patched copy the stream bench
       read dsm_vds_peak 1.509 V to 1.610 V at the five corners, against 1.183 V to 1.221 V for the cascode. It
       gates nothing in CI while the signed-off block is the single leg.
     - ``tests/test_switch_probes.py`` (single leg, stacks, broken stacks, split nets), ``tests/test_netlist.py``
       (the patch applies and gives a single leg without bias ports); pending ``rimdrive:fault:single_leg``
   * - T3
     - An NMOS pair with shared diffusion gives one inner net per finger, so LVS against one inner net fails.
     - high
     - The switch and its cascode sit in different wells and share no diffusion. The switch's lower stripes and the
       cascode's upper stripes land on one Metal5 plane under a TopMetal1 plate, labelled PSA, PSB, NSA or NSB.
       The cascode layout matches its schematic in signoff's LVS. The kit's KLayout LVS was not run on it.
     - signoff run of ``signoff/hbridge_cascode.toml`` on the layout of commit 744eaac (lvs, 2 of 2 items),
       ``tests/test_well_cell.py`` (the isolated p-well extracts as NS); pending ``rimdrive:check:klayout-lvs``
   * - T4
     - The ss_hot edge passes on the capacitance-only extraction but may not with wire resistance, and a resistance
       extraction splits the inner nets.
     - medium
     - The tracer merges the pieces of a net by name before it follows the channels, and the stress figures read a
       split net at its named piece. The cascode layout's capacitance-only extraction stalls every periodic rise
       at ss_hot (363.9 ps), as the study's estimate of the inner nets foretold, and its resistance extraction
       (16,620 resistors) runs through the same tracer. No cut of ten tried brings the stream's ss_hot edges
       under 80 ps.
     - ``tests/test_switch_probes.py`` (split inner nets), ``tests/test_parasitics.py`` (cascode estimates), the
       topology study (sizing guide), the cascode's sign-off and resistance runs (design note, section Cascode
       layout); pending ``rimdrive:design:cascode-ss-hot-edge``
   * - T5
     - The inner-net loss term used C dV^2, 30% low for PSx at tt.
     - medium
     - The model adds C_inner dV Vdd f for each inner net to the switch supply power.
     - ``tests/test_model.py`` (the term against ngspice, one capacitor charged from 0.35 V to 1.2 V through a
       switch: 1.7% apart, and the C dV^2 form 30% low)
   * - L1
     - The cascode layout of design/hbridge_cascode.toml is 165,606 um2 against the 40,000 um2 of the area row,
       which the single leg meets at 29,190 um2, so signing it off would turn a met row into a miss.
     - high
     - None yet. The block that is signed off stays the single leg. The leg width follows the pull-up chain's
       driver columns, and the bias buses and decoupling add 62 um of height to each half. The topology study had
       no cascode area estimate, and the sizing layer now has one (0.13% from the drawn hand cut).
     - signoff run of ``signoff/hbridge_cascode.toml`` (area row), ``tests/test_area.py`` (cascode estimate within
       10%); pending ``rimdrive:layout:cascode``
   * - L2
     - The cascodes' gate currents reach 122 mA (PMOS) and 73 mA (NMOS) per leg at ff_cold, most of it returned by
       the other leg's cascode through the bias bus, so a bias strap sized for the decoupling's 28 mA and 54 mA
       alone would be over its limit.
     - medium
     - The bias buses are Metal1 to Metal4 straps sized for the cascode gate current by the stack-share rule, and
       the design currents are kept in the [layout] table with the run that measured them.
     - ``tests/test_layout.py`` (the cascode draws within every limit, its current table names the bias buses)
   * - L3
     - Magic's SG13G2 extraction models no junction of the isolated p-well to nBuLay and none of the PMOS cascode's
       n-well to the substrate, so the cascode's extracted benches leave out about 0.65 fF per um of NMOS cascode
       width on NSx.
     - medium
     - None in the tool. The sizing layer's inner-net estimates keep the junction terms by hand.
     - pending ``rimdrive:extraction:well-junctions``
   * - L4
     - Metal wider than 30 um in both directions needs slits (Slt.c), which the cascode's plates and the pull-up
       gate bus reach.
     - medium
     - Wide plates and buses are drawn as bands under 28 um, split by rows of slots between bridges, and their
       current checks count the bands only.
     - the cascode's DRC in its sign-off run
   * - L5
     - A cascode trial kept the hand cut's design currents whatever its widths, so a wide trial was drawn with
       straps too narrow for its current, a narrow one was refused for straps it did not need, and its area
       estimate read the hand cut's bias buses.
     - high
     - A cascode trial scales each design current by the widths it flows through. A switch and its cascode of
       unequal width still go over the narrower one's stripes, which the study does not know.
     - ``tests/test_space.py`` (scaled currents by hand, a single trial unchanged, a missing or garbled current);
       pending ``rimdrive:study:cascode-layout-currents``
   * - L6
     - No cascode sizing of the space fits the area row with the generator's floorplan: with 1000 um of bias
       decoupling the lowest widths and a 2 um first stage draw 51,979 um2, and that sizing misses the output
       power, both shoot-through rows and every edge.
     - high
     - None yet: the chains and the decoupling need a denser floorplan. The bias decoupling's floor is 1000 um,
       because the study cascode_area96 lost most trials under it to a bias that did not settle.
     - the drawings and the study cascode_area96 in the sizing guide, section Cascode area; pending
       ``rimdrive:layout:cascode``
   * - L7
     - The generator rounded a TopMetal1 strap's width to 5 nm before rounding it up, so it refused a sizing a few
       microamps over a limit, and a driver finger under 0.94 um, which holds no TopVia1, kept it widening the
       strip without end.
     - low
     - The strap rounds up from the exact width, and a finger under 0.94 um is refused at once with its device's
       name.
     - ``tests/test_layout.py`` (a supply strap just past a 5 nm step, a finger just long enough and just too
       short)
   * - M1
     - A study trial whose ngspice run hangs held its batch, and the study, without a bound.
     - high
     - Each bench runner of a trial runs in a session of its own and is killed with its ngspice after
       ``--watchdog`` seconds (3600 by default). The trial fails with its bench, corner and run folder, and the
       study goes on.
     - ``tests/test_watchdog.py`` (a fake ngspice that never ends, alone and in a study of three trials; one that
       ends first with its own error; a garbled limit)
   * - M2
     - A second ``rimdrive size`` given the index of a running worker took it as a resume, so two processes shared
       one sampler seed and state.
     - high
     - Each worker holds a lock on its index that the system or the server drops when it dies (a flock beside a
       SQLite file, an advisory lock on PostgreSQL), and a live index is refused with a message. Other backends,
       an in-memory SQLite and an index past the lock's range are refused.
     - ``tests/test_study.py`` (refusal on SQLite and PostgreSQL, the next free index beside a live worker, the
       trial processes' descriptors, the refused storages and indices)
   * - M3
     - Two layout generator runs started together failed, because the kit's PCell library writes and deletes one
       fixed file in the temporary folder as it loads.
     - medium
     - Every generator run gets a temporary folder of its own (Makefile and ``rimdrive.area``).
     - four drawings of design/hbridge.toml at once through ``rimdrive.area.draw``, run once; no CI test, because
       the race shows only by chance
   * - M4
     - Between 28 and 33 of every 100 trials of the single leg's studies failed in ngspice with "timestep too
       small", so a third of each budget taught the sampler nothing.
     - medium
     - In part (rows E3 and E4). Stops on the stream's stop time are mended, and a trial runs a deck that stops
       at an input edge once more with 1 Tohm shunts. No solver option that was tried mends every such stop
       without moving the figures, so the benches keep ngspice's defaults.
     - the four studies of the sizing guide, section Sampler comparison; pending
       ``rimdrive:study:solver-failures``
   * - M5
     - The signed-off hand cut missed dsm_shoot_through at ff_cold (13.7%), and with wire resistance it stalled
       four stream edges at ss_hot.
     - high
     - The nearest trial of the study tpe100 is the signed-off block. It meets dsm_shoot_through (5.75%) and every
       row the hand cut met, and with wire resistance no edge stalls. dsm_vds_peak and dsm_soa_peak stay missed.
     - ``signoff run`` in CI; the design note, sections Hand cut against the sized block and Wire resistance of
       the sized block
   * - E1
     - One sign-off of the cascode leg took about 45 minutes of simulation on 8 cores, because Magic extracts every
       finger as a device (1,730), so the cascode could not be judged in CI.
     - high
     - ``rimdrive merge`` joins each device's equal fingers into one line with ``m``, and both sign-off
       configurations simulate that netlist. The cascode's sign-off takes 253 s on 8 cores and runs in
       ``make check``.
     - ``tests/test_merge.py`` (areas by hand, a flipped finger in both orders, garbled lines, and the merged form
       against the fingers in ngspice); the per-finger and merged periodic runs of the design note, section
       Extraction that sign-off simulates
   * - E2
     - Joining fingers as one device of the summed width with ``ng`` fingers changes the kit's PSP gate charge: a
       ten-finger PMOS's gate RC read 4.24 ps with the fingers' diffusion areas and 6.74 ps without them, against
       5.44 ps as ten devices.
     - high
     - The merge uses ``m``, which ngspice runs exactly as the fingers. The schematic still writes ``ng`` without
       diffusion sizes.
     - ``tests/test_merge.py`` (ngspice run); pending ``rimdrive:model:finger-form``
   * - E3
     - Stream runs stopped in ngspice with "timestep too small" on their stop time, where the inputs' last
       breakpoint fell.
     - medium
     - The inputs hold their last level one bit past the stop time.
     - ``tests/test_dsm_bench.py`` (the inputs' last points); three failed stream runs of the design note, section
       Extraction that sign-off simulates, run again
   * - E4
     - Stream and periodic runs stopped with "timestep too small" at the corner of an input edge, in about a
       quarter of a study's trials, and the stops moved with any change to the run. Damping the trapezoidal rule
       (``xmu=0.3``) mended seven of seven but lowered pout by 0.16 dB and raised dsm_shoot_through from 5.75% to
       7.82% on the signed-off block.
     - medium
     - A trial runs a stopped deck once more with 1 Tohm from every node to ground (``rshunt=1e12``), which left
       every figure of both benches of the signed-off block as it was. A 16-trial study lost 2 trials against 4.
       Sign-off voids a run with any ngspice error and gets no second run.
     - ``tests/test_second_run.py`` (a fake ngspice that stops once, twice, with another error, or not at all, and
       the trial's request); the runs of the design note, section Extraction that sign-off simulates
   * - U1
     - Straps sized for their RMS current add resistance that neither CI nor the study sees: peak over RMS is 3.8
       to 6.1 on the cascode's supplies and 9.1 on VBN, so an RMS-only VDDA plate would be 6.8 times narrower and
       the VBN bus 10 times, and the cascode's resistance run already read 10.1% to 11.7% stream shoot-through
       against the study's margins taken from the single leg.
     - high
     - The generator draws each strap at the larger of its RMS width and the width that keeps its drop at the peak
       inside its path's budget (24 mV on supply, output and inner-net paths, 2 ps on gate and bias buses, at the
       largest sheet resistance of section 2.13 at 125 C), prints both, and refuses a strap over either. The
       study's resistance margins were set again from the wire-resistance runs of the sized block drawn this way.
     - ``tests/test_straps.py`` (drop and RC by hand, a strap just inside and just past its budget, layers in
       both orders), ``tests/test_layout.py`` (the output plate just inside and just past its budget, refused by
       name; the per-um case ends within a bound); ``make -j wire`` at five corners, design note, section Layout
       drawn for RMS and peak currents
   * - U3
     - Design currents scaled in proportion to a trial's widths fell 25% to 33% short of the RMS of a sizing away
       from the hand cut (VDDA 36.5 mA against 29.3 mA at wp 1200 um, wn 500 um, ff_cold), because the RMS is
       mostly load current, which hardly moves with width.
     - medium
     - A trial keeps the load part of each current and scales the charge part: the RMS with the widths it charges,
       the peak of the gate, well and supply currents with the chain's last stage, and their RMS with the square
       root of both, because a spike train's RMS is the square root of its charge times its peak. The decoupling
       follows the cascodes, whose gate-drain charge it takes.
     - ``tests/test_space.py`` (every key against a probe of that sizing within 10%, with the two peaks of the
       NMOS side, 17% high, listed as misses; hand values of each rule); pending
       ``rimdrive:study:current-scaling``
   * - P1
     - Package inductance without decoupling breaks the shoot-through and edge rows; VDDD below VDDA or VDDB
       forward-biases the PMOS switches' source-to-well junctions.
     - high
     - The design note, section Pins, names both conditions of use.
     - none: every bench holds its supplies ideal
