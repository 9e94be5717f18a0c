"""rimdrive command line."""

import argparse
import math
import os
import sys

from . import bench, characterise, compare, corners, currents, fronts, merge, model, netlist, size, sizing
from .arguments import metavar, one_of, whole


def _netlist(args):
    design = netlist.write(args.design, args.out)
    print(f"rimdrive netlist: wrote {args.out} from {args.design} "
          f"({len(design.devices())} devices, {design.stages}-stage chains)", file=sys.stderr)


def _periodic(args):
    run = bench.run_periodic(args.corner, netlist=args.netlist, design_only=args.design_only_figures, seed=args.seed,
                             run_dir=args.run_dir, design=args.design)
    for name, value in run.figures.items():
        print(f"{name} = {value:.6g}")
    print(f"rimdrive periodic: {args.corner} took {run.seconds:.1f} s in {run.run_dir}", file=sys.stderr)


def _stream(args):
    run = bench.run_dsm(args.corner, netlist=args.netlist, stream=args.stream, run_dir=args.run_dir,
                        runner_args=["--design-only-figures"] if args.design_only_figures else [],
                        parts=args.parts.split(",") if args.parts else None, design=args.design)
    for name, value in run.figures.items():
        print(f"{name} = {value:.6g}")
    print(f"rimdrive stream: {args.corner} took {run.seconds:.1f} s in {run.run_dir}", file=sys.stderr)


def _model(args):
    inner = ("c_inner_p", "dv_inner_p", "c_inner_n", "dv_inner_n")
    if args.published:
        given = [option for option in ("cp", "tau", "ron", "duty", "pout_dbm", "design") + inner
                 if getattr(args, option) is not None]
        if given:
            raise model.ModelError("--published takes its own parameter set, so leave out "
                                   + ", ".join(f"--{option.replace('_', '-')}" for option in given))
        params = model.Parameters(**model.PUBLISHED)
        duty = model.duty_for_pout(params, model.PUBLISHED_POUT_DBM)
        print("rimdrive model: published set of the H-bridge paper (Fig. 28) at 15 dBm", file=sys.stderr)
    else:
        missing = [option for option in ("cp", "tau", "ron") if getattr(args, option) is None]
        if missing:
            raise model.ModelError("give " + ", ".join(f"--{option}" for option in missing) + " (or --published)")
        if (args.duty is None) == (args.pout_dbm is None):
            raise model.ModelError("give exactly one of --duty and --pout-dbm")
        for side in "pn":
            if (getattr(args, f"c_inner_{side}") is None) != (getattr(args, f"dv_inner_{side}") is None):
                raise model.ModelError(f"give --c-inner-{side} and --dv-inner-{side} together, because an inner net "
                                       f"needs both its capacitance and its swing")
        values = {option: 0.0 if getattr(args, option) is None
                  else model.parse_value(getattr(args, option), f"--{option.replace('_', '-')}") for option in inner}
        c_drv = 0.0
        if args.design:
            caps = model.DriverCapacitance()
            if args.characterisation:
                caps = characterise.driver_capacitance(args.characterisation, args.corner)
            c_drv = model.driver_capacitance_f(sizing.load(args.design), caps)
            print(f"rimdrive model: driver capacitance {c_drv * 1e12:.3f} pF from {args.design} "
                  f"({caps.source})", file=sys.stderr)
        params = model.Parameters(
            vdd=model.parse_value(args.vdd, "--vdd"), cp_f=model.parse_value(args.cp, "--cp"),
            tau_rad=model.parse_angle(args.tau, "--tau"), ron_ohm=model.parse_value(args.ron, "--ron"),
            r_ohm=model.parse_value(args.r, "--r"), f_hz=model.parse_value(args.f, "--f"),
            rq_ohm=model.parse_value(args.rq, "--rq"), lc_db=model.parse_value(args.lc_db, "--lc-db"),
            topology=args.topology, c_drv_f=c_drv, c_inner_p_f=values["c_inner_p"],
            dv_inner_p_v=values["dv_inner_p"], c_inner_n_f=values["c_inner_n"], dv_inner_n_v=values["dv_inner_n"])
        if args.duty is not None:
            duty = model.parse_angle(args.duty, "--duty")
        else:
            duty = model.duty_for_pout(params, model.parse_value(args.pout_dbm, "--pout-dbm"))

    result = model.evaluate(params, duty)
    for name, value in result.figures().items():
        print(f"{name} = {value:.6g}")
    if args.published:
        print(f"published_eta_drain_pct = {model.PUBLISHED_ETA_DRAIN_PCT:g}")
        print(f"rimdrive model: drain efficiency {result.eta_drain_pct:.2f}% against the published "
              f"{model.PUBLISHED_ETA_DRAIN_PCT:g}% (Fig. 28), shown for comparison only", file=sys.stderr)


def _characterise(args):
    command = "rimdrive characterise " + " ".join(args.raw)
    data = characterise.run(args.design, args.corner or None, jobs=args.jobs, out=args.out, command=command.strip())
    for name, table in data["corner"].items():
        print(f"[{name}] R_on {table['ron_n_ohm']:.3f} / {table['ron_p_ohm']:.3f} ohm (slope "
              f"{table['ron_n_slope_ohm']:.3f} / {table['ron_p_slope_ohm']:.3f}), C_p {table['cp_f'] * 1e12:.3f} pF, "
              f"Idsat {table['idsat_n_ua_per_um']:.0f} / {table['idsat_p_ua_per_um']:.0f} uA/um, "
              f"edges {table['t_edge_ps']:.1f} ps (tau {table['tau_rad'] / math.pi:.4f} pi)")
        if data.get("style") == "cascode":
            print(f"[{name}] cascode R_on {table['ron_cascode_n_ohm']:.3f} / {table['ron_cascode_p_ohm']:.3f} ohm, "
                  f"stack {table['ron_stack_n_ohm']:.3f} / {table['ron_stack_p_ohm']:.3f} ohm in series (direct "
                  f"{table['ron_stack_direct_n_ohm']:.3f} / {table['ron_stack_direct_p_ohm']:.3f}), leg "
                  f"{table['ron_leg_ohm']:.3f} ohm, C_inner {table['c_inner_n_f'] * 1e12:.3f} / "
                  f"{table['c_inner_p_f'] * 1e12:.3f} pF over {table['dv_inner_n_v']:.3f} / "
                  f"{table['dv_inner_p_v']:.3f} V")
    print(f"rimdrive characterise: wrote {args.out} ({data['run']})", file=sys.stderr)


def _variants(args):
    from . import area, space

    try:
        written = area.rescale_variants()
    except (area.AreaError, sizing.SizingError, space.SpaceError) as error:
        raise size.SizeError(str(error)) from None
    for path in written:
        print(f"rimdrive variants: wrote the [layout] table of {path.relative_to(area.ROOT)}", file=sys.stderr)


def _parasitics(args):
    from . import area, parasitics

    try:
        if not args.area_only:
            design = sizing.load(args.design)
            found = parasitics.estimate(args.extracted, design)
            parasitics.write(args.out, found, args.run_name, design.style)
            for kind, entry in found.items():
                junction = parasitics.JUNCTIONS.get(kind) if design.style == "cascode" else None
                added = f", and {junction[0]:g} fF of junction per um of {junction[1]}" if junction else ""
                print(f"{kind:<12} {entry['ff_per_um']:.4f} fF per um of {entry['per']}{added}")
        if args.area or args.area_only:
            calibrations = area.refit(args.out, run=args.run_name, styles=tuple(args.area_styles.split(",")))
            for style, calibration in calibrations.items():
                for shown, drawn, estimated in calibration["fitted"]:
                    print(f"area of {shown}: {drawn:.0f} um2 drawn, {estimated:.0f} um2 by the {style} formula")
    except (parasitics.ParasiticsError, area.AreaError) as error:
        raise size.SizeError(str(error)) from None
    print(f"rimdrive parasitics: wrote {args.out} ({args.run_name})", file=sys.stderr)


def _merge(args):
    devices, kept = merge.merge_file(args.extracted, args.out)
    print(f"rimdrive merge: wrote {args.out}, {devices} devices of {args.extracted} as {kept}", file=sys.stderr)


def _compare(args):
    inputs, found, sources, notes = compare.run(args.design, args.characterisation, args.report)
    for corner, params in inputs.items():
        if corner == next(iter(inputs)):
            print(f"Model parameters (bridge, D = pi/2, R = {params.r_ohm:g} ohm differential):")
        print(f"  {corner}: R_on {params.ron_ohm:.3f} ohm per leg, C_p {params.cp_f * 1e12:.3f} pF per leg, "
              f"tau {params.tau_rad / math.pi:.4f} pi, C_drv {params.c_drv_f * 1e12:.3f} pF")
        if params.c_inner_p_f or params.c_inner_n_f:
            print(f"  {corner}: C_inner {params.c_inner_p_f * 1e12:.3f} pF over {params.dv_inner_p_v:.3f} V (PSx), "
                  f"{params.c_inner_n_f * 1e12:.3f} pF over {params.dv_inner_n_v:.3f} V (NSx) per leg")
    print()
    print(compare.render(found, sources))
    print()
    for note in notes:
        print(note)
    flags = sum(line.flags for line in found)
    print(f"{flags} flags: power differing by more than {compare.POWER_FLAG_DB:g} dB or efficiency by more than "
          f"{compare.EFFICIENCY_FLAG_POINTS:g} points")


def _dsm(args):
    import shlex

    from . import dsm, stream

    options = {"bits": str(args.bits), "levels": str(args.levels), "signal": args.signal, "amplitude": args.amplitude}
    if args.signal == "envelope":
        if args.offset is not None:
            raise model.ModelError("--offset only goes with --signal tone")
        options |= {"bandwidth": args.bandwidth or "25meg", "seed": str(1 if args.seed is None else args.seed)}
    else:
        given = [option for option in ("bandwidth", "seed") if getattr(args, option) is not None]
        if given:
            raise model.ModelError(" and ".join(f"--{option}" for option in given)
                                   + (" only goes" if len(given) == 1 else " only go") + " with --signal envelope")
        options["offset"] = args.offset or "5meg"
    options |= {"fs": args.fs, "skip": str(args.skip)}
    if args.patterns:
        options |= {"patterns": None, "settle-periods": str(args.settle_periods),
                    "measure-repeats": str(args.measure_repeats)}
    options["out"] = args.out
    command = "rimdrive dsm " + " ".join(f"--{name}" if value is None else f"--{name} {shlex.quote(value)}"
                                         for name, value in options.items())

    # check the settings
    if args.bits < 1 or args.skip < 0:
        raise model.ModelError("--bits must be at least 1 and --skip at least 0")
    if args.settle_periods < stream.SETTLE_PERIODS or args.measure_repeats < 1:
        raise model.ModelError(f"--settle-periods must be at least {stream.SETTLE_PERIODS} and --measure-repeats "
                               f"at least 1")
    try:
        signal = dsm.Signal(kind=args.signal, amplitude=model.parse_value(args.amplitude, "--amplitude"),
                            fs_hz=model.parse_value(args.fs, "--fs"),
                            bandwidth_hz=model.parse_value(options.get("bandwidth", "25meg"), "--bandwidth"),
                            offset_hz=model.parse_value(options.get("offset", "5meg"), "--offset"),
                            seed=int(options.get("seed", 1)))
    except dsm.DsmError as error:
        raise model.ModelError(str(error)) from error

    # run the loop and assemble the parts
    try:
        levels = dsm.generate(signal, args.bits, args.levels, args.skip)
    except dsm.Overload as overload:
        limit = dsm.largest_stable_amplitude(signal, args.bits, args.levels, args.skip,
                                             top=max(dsm.SEARCH_TOP, signal.amplitude))
        print(f"rimdrive dsm: amplitude {signal.amplitude:g} overloads the loop at bit {overload.bit} of the run "
              f"(skip included), where state {overload.state} reaches {overload.value:.4g} against the bound of "
              f"{overload.bound:g}. The largest stable amplitude of this signal, seed and length is {limit:g} "
              f"(resolution {dsm.RESOLUTION:g}).", file=sys.stderr)
        raise SystemExit(1) from overload
    parts = []
    if args.patterns:
        parts = [stream.pattern_part(name, pattern, args.settle_periods, args.measure_repeats)
                 for name, pattern in stream.SIGNOFF_PATTERNS.items()]
    parts.append(stream.modulator_part(levels))
    stream.write(args.out, parts, command)

    # report the statistics
    every = [level for part in parts for level in part.levels]
    print(f"rimdrive dsm: wrote {args.out} ({len(every)} bits in {len(parts)} parts)", file=sys.stderr)
    print(f"{'part':<10} {'bits':>7} {'+1':>7} {'0':>7} {'-1':>7} {'changes':>8}", file=sys.stderr)
    for name, values in [(part.name, part.levels) for part in parts] + [("all", every)]:
        counts, changes = dsm.statistics(values)
        print(f"{name:<10} {len(values):>7} {counts[1]:>7} {counts[0]:>7} {counts[-1]:>7} {changes:>8}",
              file=sys.stderr)
    if args.find_limit:
        limit = dsm.largest_stable_amplitude(signal, args.bits, args.levels, args.skip,
                                             top=max(dsm.SEARCH_TOP, signal.amplitude))
        print(f"rimdrive dsm: largest stable amplitude {limit:g} for this signal, seed and length (resolution "
              f"{dsm.RESOLUTION:g}, state bound {dsm.STATE_BOUND:g})", file=sys.stderr)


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
    periodic.add_argument("--seed", type=whole, help="mismatch sample seed (the corner's mismatch model section)")
    periodic.add_argument("--run-dir", help="an empty or new run folder, for runs in parallel "
                                            "(default: build/bench/periodic/<corner>[_seed<n>], cleared first)")
    periodic.add_argument("--design", help="sizing file that gives a cascode leg's bias (default design/hbridge.toml)")
    periodic.set_defaults(run=_periodic)

    drive = commands.add_parser("stream", help="run the three-level stream bench at one corner, outside signoff")
    drive.add_argument("--corner", default="tt", help="a corner of signoff/hbridge.limits.toml")
    drive.add_argument("--netlist", help="the cell netlist (default: the schematic, build/cells/hbridge.spice)")
    drive.add_argument("--stream", help="stream file (default: tests/cases/dsm_signoff.stream)")
    drive.add_argument("--parts", help="run only these parts of the stream, names with commas between them, for "
                                       "example rise_b,rise_a,fall_a,fall_b (default: every part)")
    drive.add_argument("--design-only-figures", action="store_true", help="also print per-leg edges")
    drive.add_argument("--run-dir", help="an empty or new run folder (default: build/bench/dsm/<corner>, cleared "
                                         "first)")
    drive.add_argument("--design", help="sizing file that gives a cascode leg's bias (default design/hbridge.toml)")
    drive.set_defaults(run=_stream)

    evaluate = commands.add_parser("model", help="evaluate the class-D loss model (Section V of the H-bridge paper)")
    evaluate.add_argument("--vdd", default="1.2", help="supply voltage (V)")
    evaluate.add_argument("--cp", help="off-state switch-node capacitance of one leg or half (4.7p)")
    evaluate.add_argument("--tau", help="whole linear transition time, radians or a multiple of pi (0.1pi)")
    evaluate.add_argument("--ron", help="on resistance of one leg or half (ohm)")
    evaluate.add_argument("--r", default="25", help="differential load resistance (ohm)")
    evaluate.add_argument("--f", default="800meg", help="carrier frequency (Hz)")
    evaluate.add_argument("--rq", default="0", help="resonator loss resistance (ohm), per half for the paper's "
                                                    "topology and for the whole loop for the bridge")
    evaluate.add_argument("--lc-db", default="0", help="combiner loss (dB)")
    evaluate.add_argument("--duty", help="duty ratio D, radians or a multiple of pi, in (0, pi/2]")
    evaluate.add_argument("--pout-dbm", help="target output power; the model solves D for it")
    evaluate.add_argument("--topology", default="bridge", type=one_of(*model.TOPOLOGIES),
                          metavar=metavar(*model.TOPOLOGIES),
                          help="paper: each half into R through a combiner; bridge: each leg into R/2")
    evaluate.add_argument("--c-inner-p", help="capacitance of a cascode leg's pull-up inner net, PSx (default 0)")
    evaluate.add_argument("--dv-inner-p", help="swing of PSx each period, at most vdd (V, default 0)")
    evaluate.add_argument("--c-inner-n", help="capacitance of a cascode leg's pull-down inner net, NSx (default 0)")
    evaluate.add_argument("--dv-inner-n", help="swing of NSx each period, at most vdd (V, default 0)")
    evaluate.add_argument("--design", help="sizing file whose chains give the driver term")
    evaluate.add_argument("--characterisation", help="characterisation file for the driver capacitance per um "
                                                     "(default: the architecture's budget values)")
    evaluate.add_argument("--corner", default="tt", help="corner of the characterisation file")
    evaluate.add_argument("--published", action="store_true",
                          help="the published parameter set at 15 dBm, with the published 42%% beside it")
    evaluate.set_defaults(run=_model)

    measure = commands.add_parser("characterise", help="characterise the switches and chains at every corner")
    measure.add_argument("--design", default="design/hbridge.toml",
                         help="sizing file; a cascode leg also gets its cascodes, stacks and inner nets measured")
    measure.add_argument("--corner", action="append", help="one corner (repeat for more; default: all of them)")
    measure.add_argument("--jobs", type=whole, default=os.cpu_count() or 1, help="ngspice runs side by side")
    measure.add_argument("--out", default="build/characterisation.toml")
    measure.set_defaults(run=_characterise)

    table = commands.add_parser("compare", help="the model against the simulation of the current sizing")
    table.add_argument("--design", default="design/hbridge.toml")
    table.add_argument("--characterisation", default="build/characterisation.toml")
    table.add_argument("--report", default="build/signoff/hbridge/report.json",
                       help="signoff report whose extracted figures are shown where it exists")
    table.set_defaults(run=_compare)

    from . import dsm, stream

    stream_command = commands.add_parser("dsm", help="write a three-level drive stream from the fs/4 bandpass "
                                                     "delta-sigma modulator")
    stream_command.add_argument("--bits", type=whole, required=True, help="bits of the modulator part")
    stream_command.add_argument("--levels", default=3, type=one_of(*dsm.LEVELS), metavar=metavar(*dsm.LEVELS),
                                help="quantizer levels")
    stream_command.add_argument("--signal", default="envelope", type=one_of(*dsm.SIGNALS),
                                metavar=metavar(*dsm.SIGNALS),
                                help="envelope: band-limited random envelope; tone: one tone at fs/4 + offset")
    stream_command.add_argument("--amplitude", required=True, help="peak envelope magnitude, full scale 1")
    stream_command.add_argument("--bandwidth", help="envelope bandwidth (default 25meg)")
    stream_command.add_argument("--offset", help="tone offset from fs/4 (default 5meg)")
    stream_command.add_argument("--fs", default="3.2g", help="bit rate (Hz)")
    stream_command.add_argument("--seed", type=whole, help="envelope seed (default 1)")
    stream_command.add_argument("--skip", type=whole, default=0, help="bits the loop runs before the modulator part")
    stream_command.add_argument("--patterns", action="store_true",
                                help="write the four sign-off pattern parts before the modulator part")
    stream_command.add_argument("--settle-periods", type=whole, default=stream.SETTLE_PERIODS,
                                help="carrier periods of settle before a pattern's measured repeats")
    stream_command.add_argument("--measure-repeats", type=whole, default=1, help="measured repeats of each pattern")
    stream_command.add_argument("--find-limit", action="store_true",
                                help="also report the largest stable amplitude of the signal")
    stream_command.add_argument("--out", required=True, help="stream file to write")
    stream_command.set_defaults(run=_dsm)

    size.add_parser(commands)
    size.add_studies_parser(commands)
    fronts.add_parser(commands)
    corners.add_parser(commands)
    currents.add_parser(commands)

    variants = commands.add_parser("variants", help="write the [layout] tables of the area fit's sizings "
                                                    "(tests/cases/area/) from the design files, scaled to each")
    variants.set_defaults(run=_variants)

    estimates = commands.add_parser("parasitics", help="estimate the layout capacitance per um and the area formula "
                                                       "for sizing studies")
    estimates.add_argument("--extracted", default="build/signoff/hbridge/netlists/hbridge.spice",
                           help="capacitance-only extraction of the layout of --design")
    estimates.add_argument("--design", default="design/hbridge.toml")
    estimates.add_argument("--out", default="design/parasitics.toml")
    estimates.add_argument("--run", dest="run_name", required=True,
                           help="the run that made the extraction, kept with each value")
    estimates.add_argument("--area", action="store_true",
                           help="also draw the fit sets and fit the area formula of each leg style")
    estimates.add_argument("--area-only", action="store_true", help="fit the area formulas only")
    estimates.add_argument("--area-styles", default="single,cascode",
                           help="leg styles whose area formula is fitted again, with commas between them; the others "
                                "keep theirs (default: single,cascode)")
    estimates.set_defaults(run=_parasitics)

    joined = commands.add_parser("merge", help="join the parallel fingers of an extraction into one device each")
    joined.add_argument("--extracted", required=True, help="flat extraction from signoff extract")
    joined.add_argument("--out", required=True)
    joined.set_defaults(run=_merge)

    raw = list(sys.argv[2:] if argv is None else argv[1:])
    args = parser.parse_args(argv)
    args.raw = raw
    try:
        args.run(args)
    except (sizing.SizingError, bench.BenchError, model.ModelError, characterise.CharacterisationError,
            compare.CompareError, size.SizeError, merge.MergeError, currents.CurrentsError) as error:
        print(f"rimdrive {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
