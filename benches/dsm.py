#!/usr/bin/env python3
"""hbridge stream bench runner"""

import argparse
import shutil
import sys
from pathlib import Path
from time import monotonic

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimdrive import dsm_bench, runner, stream  # noqa: E402

DECK = ROOT / "benches" / "dsm.sp"
LOAD = ROOT / "benches" / "load.spice"
STREAM = ROOT / "tests" / "cases" / "dsm_signoff.stream"
say = runner.teller("dsm")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the hbridge three-level stream bench and print its figures.")
    parser.add_argument("--stream", default=str(STREAM), help="stream file written by rimdrive dsm")
    parser.add_argument("--parts", help="run only these parts of the stream, names with commas between them "
                                        "(default: every part)")
    parser.add_argument("--no-switch-devices", action="store_true",
                        help="the block has no switch transistors (ideal-source test block), so the channel "
                             "shoot-through figures are left out")
    parser.add_argument("--design-only-figures", action="store_true", help="also print per-leg edges")
    parser.add_argument("--measure-only", action="store_true", help="measure the run folder again without simulating")
    parser.add_argument("--max-step", help="largest time step, with unit (1p)")
    parser.add_argument("--second-run", action="store_true",
                        help="run the deck once more with 1 Tohm shunts if ngspice stops it with a timestep too small")
    parser.add_argument("--design", default=str(runner.DESIGN),
                        help="sizing file that gives a cascode leg's bias (default design/hbridge.toml)")
    args = parser.parse_args(argv)

    try:
        where = runner.context()
        run_dir = where.run_dir
        bit_time, edge = 1 / runner.deck_param(DECK, "fbit"), runner.deck_param(DECK, "tedge")
        resonator = (runner.deck_param(LOAD, "lres"), runner.deck_param(LOAD, "cres"))
        # the first bit starts one bit after the run, both inputs low before it
        lead = bit_time
        used = run_dir / "stream.txt"
        if not args.measure_only:
            parts = dsm_bench.read_parts(args.stream)
            if args.parts:
                given = stream.read(args.stream)
                parts = given.only(args.parts.split(","))
                stream.write(used, parts, given.command, f"parts {', '.join(part.name for part in parts)} of "
                                                          f"{Path(args.stream).name}, kept by the stream bench's --parts")
            else:
                shutil.copyfile(args.stream, used)
            runner.stage(run_dir, where.header, where.netlist, [LOAD])
            parts_found = runner.write_probes(run_dir, where.netlist, args.no_switch_devices, say)
            bias = runner.write_dut(run_dir, where.netlist, args.design, say)
            text, _ = dsm_bench.inputs_text(parts, where.vdd, bit_time, edge, lead)
            (run_dir / "inputs.spice").write_text(text)
            runner.write_deck(DECK, run_dir, {"max_step": args.max_step} if args.max_step else {})
            names = ", ".join(f"{part.name} ({len(part.levels)})" for part in parts)
            say(f"stream {Path(args.stream).name}: {names} bits; running ngspice in {run_dir}")
            began = monotonic()
            runner.simulate(run_dir, DECK.name, ("dsm.txt", "switches.txt", "nodes.txt", "window.txt"), say,
                            second_run=args.second_run)
            say(f"ngspice finished in {monotonic() - began:.1f} s")
        else:
            parts = dsm_bench.read_parts(used)
            parts_found = runner.block_parts(where.netlist, args.no_switch_devices)
            bias = runner.write_dut(run_dir, where.netlist, args.design, say)

        stop_time = runner.read_printed(run_dir / "window.txt", ("stop_time",))["stop_time"]
        waves, channels = runner.read_waves(run_dir, "dsm.txt", where.vdd, stop_time, not args.no_switch_devices)
        found = dsm_bench.figures(waves, channels, parts, where.vdd, bit_time, lead, resonator,
                                   args.design_only_figures,
                                   runner.BlockStress.read(run_dir, waves, *parts_found, bias), say)
        found.update(runner.current_figures(run_dir, where.netlist, waves, dsm_bench.measured_spans(parts, bit_time, lead)))
        runner.report(found)
    except (*runner.ERRORS, stream.StreamError) as error:
        say(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
