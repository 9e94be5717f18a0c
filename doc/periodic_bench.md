# Periodic bench

The periodic bench drives `hbridge` with complementary 800 MHz square waves and measures it over a whole number of carrier periods. The deck is `benches/periodic.sp`, and `benches/periodic.py` runs it and prints the figures. Signoff calls the runner once for each corner and mismatch sample. You can run it yourself on the schematic with `rimdrive periodic --corner tt` (or `make periodic CORNER=tt`), which builds a run folder under build/bench/periodic/ with the same header, cells and environment that signoff gives.

## Bench

The load is 25 ohm between the two halves of a series resonator (L = 29.84 nH and C = 1.326 pF in total, loaded Q 6), laid out as OUTA, L/2, 2C, the load, 2C, L/2 and OUTB. Every supply pin has its own source, so its current is measured. The inputs are ideal pulses with 20 ps edges and INB is the complement of INA, with the 50% points of INA at a quarter and three quarters of each period. A block with cascode legs has the bias pins VBP and VBN, which the bench drives from ideal sources through 1 kohm at the values of the sizing file given by `--design` (default design/hbridge.toml). The runner writes the block's instance and these sources into dut.spice in the run folder.

| Parameter | Value | Reason |
|---|---|---|
| settle_periods | 12 | From rest, the load power is within 0.2% of its final value after 11 periods at tt and fs, 12 at ff_cold and 10 at ss_hot (first cut, schematic, runs of `rimdrive periodic --design-only-figures` at commit ac25e26). |
| measure_periods | 2 | Every figure repeats each period, and the extracted run time grows with the window. |
| max_step | 2 ps | Against 1 ps on the extracted netlist at tt (runs of `rimdrive periodic --max-step` before commit, side by side), t_sw_ps moved from 28.04 to 28.12 ps, shoot_through_pct from 0.364% to 0.397% and pout_dbm by 0.0001 dB, and the run took 75 s against 148 s. 5 ps read 28.58 ps. |

The run continues half a period past the window, so that every command inside the window has its next command inside the data. The resonator starts from rest. A start with the ideal steady-state inductor current saved only one period, because the block delay shifts the phase of the current by about 60 degrees and that delay changes with the corner.

## Figures

| Figure | Unit | Definition |
|---|---|---|
| pout_dbm, p_load_mw | dBm, mW | load power averaged over the window |
| p_vdda_mw, p_vddb_mw, p_vddd_mw | mW | supply power averaged over the window |
| eta_drain_pct | % | load power over the VDDA and VDDB power |
| eta_total_pct | % | load power over the VDDA, VDDB and VDDD power |
| shoot_through_pct | % | peak of max(0, min(i_p, i_n)) over the window and both legs, over the peak load current magnitude, from the switch channel currents |
| shoot_through_pin_pct | % | the same from the VDDx and VSSx source currents |
| i_st_peak_ma, i_load_peak_ma | mA | numerator and denominator of shoot_through_pct |
| t_sw_ps, t_rise_ps, t_fall_ps | ps | worst commanded switch-node edge, of either direction, rising and falling |
| edge_count, stalled_edge_count | | commanded edges in the window, and those that missed their end level |
| vds_peak_v | V | largest drain-source voltage magnitude of any switch or cascode device over the window |
| soa_peak_v | V | largest voltage magnitude over the window across any of the six terminal pairs (gate-source, gate-drain, gate-bulk, drain-source, drain-bulk, source-bulk) of any device of the block; the runner names the device, the pair and the time on stderr |
| vbp_move_mv, vbn_move_mv | mV | cascode leg only: the largest distance of each bias net from its source value over the window |
| p_switch_on_mw, p_switch_edge_mw | mW | switch channel dissipation of both legs averaged over the window, split by the switch's drain-source voltage: at most 20% of vdd (on state, the conduction loss) or more (edges, overlap and node charging) |
| i_vdd_switch_peak_ma, i_vss_switch_peak_ma, i_vddd_peak_ma, i_vss_peak_ma | mA | peak current drawn from VDDA or VDDB, VSSA or VSSB, VDDD and VSS over the window, for comparison with the currents that size the layout's straps |
| i_PIN_rms_ma, i_PIN_peak_ma | mA | RMS and peak current of each pin over the window, for PIN vdda, vddb, vddd, vssa, vssb, vss, load and, on a cascode block, vbp and vbn (the bias source through its 1 kohm); the stream bench prints the same over its measured spans, and `rimdrive currents` builds the layout's design currents from them |

The shoot-through figure uses channel currents because the gate charge of a turning-off switch flows out of its source pin. For the 1000 um PMOS this is about 17 mA during a 50 ps edge, and it hides crowbar current in the pin version (24.2% by channel against 11.5% by pin for the first cut at tt, schematic, commit ac25e26). The pin version is printed beside it for comparison with earlier results.

The runner traces each side of each leg by the nets of the device channels, so renumbered instances, one instance per finger, swapped drain and source, pieces of a net that an extraction with wire resistance splits (OUTA__1 is OUTA) and nested subcircuits are all accepted. A side is either single devices from the leg supply (VDDx or VSSx) to OUTx, or a stack: rail-side switches from the supply to one inner net (PSx or NSx) and cascodes from that net to OUTx. A side with neither, a stack without cascodes, a stack whose switches reach more than one inner net, a single device beside a stack, another channel on the inner net, cascodes without bias pins and bias pins without cascodes all stop the runner with an error. Only the rail-side devices count for shoot-through, because a cascode's channel also carries the charge of its inner net. For each rail-side instance the runner saves PSP's `ids` and `sdint`. Note that `ids` is reported in the model's own frame and is never negative, and `sdint` is -1 where the model has swapped drain and source. The product is the current from drain to source for the NMOS and from source to drain for the PMOS, and it is added where the drain is away from the leg supply and subtracted where it sits on it.

Pieces are merged by name within the subcircuit that holds them, so a piece of a port net inside a nested subcircuit is not taken for the port. The extraction that signoff makes is flat, so this does not arise there.

The stress figures read the voltage of every net that a device terminal touches, with the pieces of a split net read at the piece that keeps the net's own name. A missing node waveform stops the runner.

## Edges

Each 50% crossing of a leg input commands an edge of its switch node in the same direction. The swing runs from the node's level where the input leaves its rail (0.5% of vdd from it) to its level one bit period later (312.5 ps, a quarter of the carrier period), or at the leg's next input change if that comes first. The edge runs from the last crossing of 10% of that swing to the first crossing of 90% of it. A hard edge ends at vdd minus the load current times R_on, not at the rail, so a fixed 90% level would read a node that slewed in tens of picoseconds as a stall.

An end level more than 20% of vdd from its rail is a stall, and the edge then lasts until the next input change of the leg. An excursion that is not commanded (a sag after a rise that recovers) is not an edge. A node already at its end level when commanded gives an edge of zero length.

The swing definition replaced fixed levels of 10% and 90% of vdd at this commit. On the extracted netlist at tt (1 ps step) t_sw_ps reads 23.47 ps against 28.04 ps with the fixed levels, and t_rise_ps 19.63 ps against 23.77 ps, from the same run folder measured again with `--measure-only`.

## Options

| Option | Effect |
|---|---|
| --design-only-figures | also prints the worst rise and fall of each leg, the shoot-through of each leg and settle_drift_pct (load power of the last window period against the first) |
| --settle-periods, --measure-periods, --max-step | override the deck's window and step, for settling and step studies |
| --measure-only | measures an existing run folder again without simulating |
| --no-switch-devices | runs a block without switch transistors and leaves out the channel figures and soa_peak_v, for the ideal-source test block only; vds_peak_v is then read between the supply pins and OUTx |
| --design FILE | the sizing file whose cascode bias the bench applies (default design/hbridge.toml; read only for a block with bias pins) |

A missing tool, file, data column or figure, a garbled number and a run that ends short of its stop time all end the runner with a non-zero exit and a message on stderr. The runner never prints a figure it could not measure.
