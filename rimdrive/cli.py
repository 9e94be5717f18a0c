"""rimdrive command line."""

import argparse
import sys

from . import bench, netlist, sizing


def _netlist(args):
    design = netlist.write(args.design, args.out)
    print(f"rimdrive netlist: wrote {args.out} from {args.design} "
          f"({len(design.devices())} devices, {design.stages}-stage chains)", file=sys.stderr)


def _periodic(args):
    run = bench.run_periodic(args.corner, netlist=args.netlist, design_only=args.design_only_figures, seed=args.seed,
                             run_dir=args.run_dir)
    for name, value in run.figures.items():
        print(f"{name} = {value:.6g}")
    print(f"rimdrive periodic: {args.corner} took {run.seconds:.1f} s in {run.run_dir}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rimdrive", description="Sizing of switching RF output stages on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)

    write = commands.add_parser("netlist", help="write the schematic netlist from a sizing file")
    write.add_argument("--design", default="design/hbridge.toml")
    write.add_argument("--out", default="build/cells/hbridge.spice")
    write.set_defaults(run=_netlist)

    periodic = commands.add_parser("periodic", help="run the periodic bench at one corner, outside signoff")
    periodic.add_argument("--corner", default="tt", help="a corner of signoff/hbridge.limits.toml")
    periodic.add_argument("--netlist", help="the cell netlist (default: the schematic, build/cells/hbridge.spice)")
    periodic.add_argument("--design-only-figures", action="store_true",
                          help="also print per-leg edges, per-leg shoot-through and the settling drift")
    periodic.add_argument("--seed", type=int, help="mismatch sample seed (the corner's mismatch model section)")
    periodic.add_argument("--run-dir", help="an empty or new run folder, for runs in parallel "
                                            "(default: build/bench/periodic/<corner>[_seed<n>], cleared first)")
    periodic.set_defaults(run=_periodic)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (sizing.SizingError, bench.BenchError) as error:
        print(f"rimdrive {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
