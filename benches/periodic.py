#!/usr/bin/env python3
"""hbridge periodic bench runner"""

import argparse
import sys
from pathlib import Path
from time import monotonic

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimdrive import measure, runner  # noqa: E402

DECK = ROOT / "benches" / "periodic.sp"
LOAD = ROOT / "benches" / "load.spice"
WINDOW = ("fc", "period", "window_start", "window_stop", "stop_time")
say = runner.teller("periodic")


def figures(run_dir, vdd, netlist, parts, bias, design_only):
    devices, switches = parts
    window = runner.read_printed(run_dir / "window.txt", WINDOW)
    waves, channels = runner.read_waves(run_dir, "periodic.txt", vdd, window["stop_time"], bool(switches))
    span = (window["window_start"], window["window_stop"])

    found = runner.power_figures(waves, span)
    found.update(runner.shoot_through_figures(waves, channels, [span]))
    if channels is not None:
        found.update(runner.loss_figures(waves, channels, vdd, span))
    # one bit of the three-level stream is a quarter of the carrier period
    all_edges = runner.leg_edges(waves, vdd, [span], window["period"] / 4)
    found.update(runner.edge_figures(all_edges))
    found.update(runner.BlockStress.read(run_dir, waves, devices, switches, bias).figures([span], say))
    found.update(runner.current_figures(run_dir, netlist, waves, [span]))

    if design_only:
        found.update(design_figures(waves, channels, all_edges, window))
    return found


def design_figures(waves, channels, all_edges, window):
    time = waves["time"]
    span = (window["window_start"], window["window_stop"])
    extra = runner.leg_edge_figures(all_edges)
    if channels is not None:
        for leg, currents in runner.channel_currents(channels).items():
            alone = measure.shoot_through(time, {leg: currents}, waves["i(vload)"], *span)
            extra[f"shoot_through_{leg.lower()}_pct"] = alone.pct

    # compare the first and last period of the window to show how far the load has settled
    power = runner.load_power(waves)
    first = measure.average(time, power, span[0], span[0] + window["period"])
    last = measure.average(time, power, span[1] - window["period"], span[1])
    extra["settle_drift_pct"] = 100 * (last - first) / last
    return extra


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the hbridge periodic bench and print its figures.")
    parser.add_argument("--no-switch-devices", action="store_true",
                        help="the block has no switch transistors (ideal-source test block), so the channel "
                             "shoot-through figures are left out")
    parser.add_argument("--design-only-figures", action="store_true",
                        help="also print per-leg edges, per-leg shoot-through and the settling drift")
    parser.add_argument("--measure-only", action="store_true", help="measure the run folder again without simulating")
    parser.add_argument("--settle-periods", type=int)
    parser.add_argument("--measure-periods", type=int)
    parser.add_argument("--max-step", help="largest time step, with unit (1p)")
    parser.add_argument("--second-run", action="store_true",
                        help="run the deck once more with 1 Tohm shunts if ngspice stops it with a timestep too small")
    parser.add_argument("--design", default=str(runner.DESIGN),
                        help="sizing file that gives a cascode leg's bias (default design/hbridge.toml)")
    args = parser.parse_args(argv)

    try:
        where = runner.context()
        run_dir = where.run_dir
        if args.measure_only:
            parts = runner.block_parts(where.netlist, args.no_switch_devices)
        else:
            runner.stage(run_dir, where.header, where.netlist, [LOAD])
            parts = runner.write_probes(run_dir, where.netlist, args.no_switch_devices, say)
        bias = runner.write_dut(run_dir, where.netlist, args.design, say)
        if not args.measure_only:
            # set the window and run
            overrides = {"settle_periods": args.settle_periods, "measure_periods": args.measure_periods,
                         "max_step": args.max_step}
            runner.write_deck(DECK, run_dir, {name: value for name, value in overrides.items() if value is not None})
            say(f"running ngspice in {run_dir}")
            began = monotonic()
            runner.simulate(run_dir, DECK.name, ("periodic.txt", "switches.txt", "nodes.txt", "window.txt"), say,
                            second_run=args.second_run)
            say(f"ngspice finished in {monotonic() - began:.1f} s")

        runner.report(figures(run_dir, where.vdd, where.netlist, parts, bias, args.design_only_figures))
    except runner.ERRORS as error:
        say(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
