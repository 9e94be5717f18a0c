"""Sizing study command."""

import functools
import json
import sys
import time
from pathlib import Path

from . import characterise, compare, rows, space as spaces
from .arguments import whole

# A hung bench run is stopped after this. A periodic or stream run of a trial takes one to a few minutes on
# 8 cores, so the limit leaves room for a 2-core machine and catches only a run that will not end.
WATCHDOG_S = 3600


PARAMETER_LABELS = {
    "switch.wn_um": "wn",
    "switch.wp_um": "wp",
    "chains.stages": "stages",
    "chains.first_wn_um": "first_wn",
    "cascode.wn_ratio": "cn",
    "cascode.wp_ratio": "cp",
    "cascode.vbp": "vbp",
    "cascode.vbn": "vbn",
    "cascode.decap_um": "decap",
}


class SizeError(RuntimeError):
    """A study that can't be run or reported."""


def short_params(params):
    """Parameters in a short form: ratios of the used stages only."""
    stages = int(params.get("chains.stages", 0))
    shown = [f"{label}={params[name]:g}" for name, label in PARAMETER_LABELS.items() if name in params]
    for chain, label in (("pull_up", "up"), ("pull_down", "down")):
        ratios = [params[f"chains.{chain}.ratio{stage}"] for stage in range(1, stages + 1)
                  if f"chains.{chain}.ratio{stage}" in params]
        shown.append(f"{label}=[{', '.join(f'{ratio:g}' for ratio in ratios)}]")
    return " ".join(shown)


def worst_text(worst, row_list):
    """'row value@corner' for every judged or estimated row of a trial, in the limits file's order."""
    found = []
    for row in row_list:
        if row.name in worst:
            corner, value, violation = worst[row.name]
            mark = "" if violation <= 0 else "!"
            found.append(f"{row.name} {value:.4g}{mark}@{corner}")
    return ", ".join(found)


def progress_line(entry, row_list):
    """One line a finished trial: number, parameters, worst figure of each row with its corner, feasibility."""
    head = entry.line()
    trial_attrs = entry.attrs or {}
    worst = (trial_attrs.get("figures") or {}).get("worst", {})
    parts = [head, "  " + short_params(entry.params)]
    if worst:
        parts.append("  " + worst_text(worst, row_list))
    return "\n".join(parts)


def report_rows(best, margins, row_list, setup_):
    """The end-of-study table: every row of the specification with its source and the best trial's figure."""
    worst = {}
    if best is not None:
        worst = (best.user_attrs.get("figures") or {}).get("worst", {})
    header = ("row", "limit", "margin", "source", "worst", "corner", "with margin")
    lines = [header]
    for row in row_list:
        kind, reason = row.source(setup_.style)
        limit = f"{'>=' if row.sense == 'min' else '<='} {row.limit:g} {row.unit}".strip()
        margin = f"{margins[row.name][0]:g}" if row.name in margins else ""
        if kind == rows.JUDGED:
            corners = setup_.corners(row)
            kind = f"judged ({', '.join(corners)})" if corners else "not run by this study (no corner)"
        if row.name in worst:
            corner, value, violation = worst[row.name]
            lines.append((row.name, limit, margin, kind, f"{value:.4g}", corner,
                          "met" if violation <= 0 else "missed"))
        else:
            shown = f"{kind}: {reason}" if kind in (rows.SIGNOFF, rows.NOT_MEASURED) else kind
            lines.append((row.name, limit, margin, shown, "", "", ""))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)


def summary_text(found):
    """The study's summary in one line."""
    def after(values, digits):
        return ", ".join(f"{count}: {'-' if value is None else f'{value:.{digits}f}'}" for count, value in values.items())

    first = "none feasible" if found["first_feasible"] is None else f"first feasible after {found['first_feasible']}"
    return (f"Study summary: {found['finished']} finished trials, {first}, best feasible value after "
            f"({after(found['best_after'], 3)}), least summed violation after "
            f"({after(found['least_violation_after'], 4)}), feasible share {100 * found['feasible_share']:.1f}%, "
            f"{found['failed']} failed")


def nearest(trials):
    """The finished trial without a failure whose constraints are the least violated in sum, lowest number first."""
    from .study import summed_violation

    found = None
    for entry in sorted(trials, key=lambda entry: entry.number):
        total = summed_violation(entry)
        if total is not None and (found is None or total < found[0]):
            found = (total, entry)
    return None if found is None else found[1]


CHECKPOINTS = (25, 50, 100)


def stored_study(name, url):
    """A study read from its storage, with the project's own message when it can't be."""
    import optuna
    import sqlalchemy

    from . import study

    try:
        return optuna.load_study(study_name=name, storage=url)
    except KeyError:
        raise SizeError(f"no study {name} in {study.public_url(url)}") from None
    except (sqlalchemy.exc.SQLAlchemyError, ValueError) as error:
        raise SizeError(f"the storage of study {name} can't be read: {type(error).__name__}") from None


def study_row(name, url):
    """One line of the comparison table for a stored study."""
    from . import study

    found = stored_study(name, url)
    trials = found.get_trials(deepcopy=False)
    records = [value for key, value in sorted(found.user_attrs.items()) if key.startswith("worker:")]
    if not records:
        raise SizeError(f"study {name} in {study.public_url(url)} has no worker record")
    summary = study.summary(trials, CHECKPOINTS)
    pick = nearest(trials)
    queued = sum(1 for entry in trials if "fixed_params" in entry.system_attrs)

    def after(values, digits):
        return " / ".join("-" if values[count] is None else f"{values[count]:.{digits}f}" for count in CHECKPOINTS)

    first = "none" if summary["first_feasible"] is None else str(summary["first_feasible"])
    nearest_text = "none" if pick is None else f"{pick.number} ({study.summed_violation(pick):.4f})"
    return (f"| {name} | {found.user_attrs.get('sampler', 'tpe')} | {records[0]['seed']} | {records[0]['workers']} | "
            f"{queued} | {summary['finished']} | {summary['failed']} | {first} | {after(summary['best_after'], 2)} | "
            f"{after(summary['least_violation_after'], 4)} | {100 * summary['feasible_share']:.1f}% | {nearest_text} |")


def audit_text(name, url):
    """(lines, sound) of a stored study's audit: sound when no trial was lost, run twice or left open."""
    from . import study

    found = stored_study(name, url)
    facts = study.audit(found.get_trials(deepcopy=False))
    workers = ", ".join(f"worker {index}: {count}" for index, count in facts["workers"].items())
    retried = ", ".join(f"{number} as {' and '.join(str(end) for end in ends)}"
                        for number, ends in facts["retried"].items()) or "none"
    records = [f"  worker {key.split(':')[1]}: {json.dumps(value, sort_keys=True)}"
               for key, value in sorted(found.user_attrs.items()) if key.startswith("worker:")]

    def numbers(values):
        return " ".join(str(value) for value in values) or "none"

    lines = [f"{name}: {facts['complete']} complete trials ({workers or 'none'})",
             f"  failed trials: {numbers(facts['failed'])}; first tries queued again and completed: {retried}",
             f"  lost: {numbers(facts['lost'])}; run twice: {numbers(facts['twice'])}; still open: "
             f"{numbers(facts['open'])}",
             f"  same parameters drawn by the sampler: "
             f"{', '.join(numbers(group) for group in facts['same_draws']) or 'none'}",
             "  worker records:", *records]
    return lines, not (facts["lost"] or facts["twice"] or facts["open"])


def studies_table(names, root, storage=None):
    """Markdown table of stored studies: the summary figures of each, from its storage."""
    lines = ["| Study | Sampler | Seed | K | Queued | Finished | Run failures | First feasible | Best eta_total after "
             "25 / 50 / 100 (%) | Least summed violation after 25 / 50 / 100 | Feasible share | Nearest trial |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        lines.append(study_row(name, stored_url(name, root, storage)))
    return "\n".join(lines)


def stored_url(name, root, storage=None):
    """The storage URL of a stored study: storage when given, else its SQLite file under root, which must exist."""
    from . import study

    if storage is not None:
        return storage
    plan = study.Plan(name=name, budget=1, root=Path(root))
    if not (plan.folder / "study.db").is_file():
        raise SizeError(f"no study {name} under {root} ({plan.folder / 'study.db'} does not exist)")
    return plan.url


def write_best(best, space_, path, plan):
    """Write the best feasible trial's sizing file with its run name."""
    run = f"study {plan.name}, trial {best.number}, seed {plan.seed}"
    text = space_.sizing_text(best.params, run)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return run


def design_for(style, design):
    """The sizing file a study starts from: the one given, or the hand cut of the style asked for."""
    if design:
        return design
    if style is None:
        return spaces.DESIGN
    if style not in spaces.HAND_CUTS:
        raise SizeError(f"--style {style} is no leg style rimdrive knows ({', '.join(spaces.HAND_CUTS)})")
    return spaces.HAND_CUTS[style]


def model_proposal(space_, design_path, corners, jobs, folder):
    """The loss model's switch widths for the study's first sizing, characterised at its periodic corners."""
    from . import proposal, sizing

    out = Path(folder) / "characterisation.toml"
    try:
        data = characterise.load(out, design_path)
        print(f"rimdrive size: model proposal from {out}", file=sys.stderr)
    except characterise.CharacterisationError:
        characterise.run(design_path, list(corners), jobs=jobs, out=out, runs=Path(folder) / "characterise",
                         command=f"rimdrive size (model proposal, {design_path})")
        data = characterise.load(out, design_path)
    rload, f_hz = characterise.bench_constants()
    floor = space_.limit_with_margin("pout")
    try:
        offer = proposal.propose(space_, data, sizing.load(design_path), floor, f_hz, rload)
    except proposal.ProposalError as error:
        raise SizeError(f"model proposal: {error}") from None
    for note in offer.notes:
        print(f"rimdrive size: {note}", file=sys.stderr)
    print(f"rimdrive size: the loss model proposes {short_params(offer.params)} (model at the worst corner: "
          f"eta_total {offer.eta_total_pct:.2f} %, pout {offer.pout_dbm:.2f} dBm at D = pi/2, against "
          f"{offer.base_eta_total_pct:.2f} % and {offer.base_pout_dbm:.2f} dBm for {design_path}; floor {floor:g} dBm)",
          file=sys.stderr)
    return offer


def model_table(sizing_path, corners, jobs, folder):
    """rimdrive compare's table for a sizing file, characterised at the study's periodic corners."""
    out = Path(folder) / "characterisation.toml"
    characterise.run(sizing_path, list(corners), jobs=jobs, out=out, runs=Path(folder) / "characterise",
                     command=f"rimdrive size (best trial, {sizing_path})")
    inputs, found, sources, notes = compare.run(sizing_path, out, report_path=None)
    return compare.render(found, sources), notes


def run(args):
    from . import study, trial

    args.design = str(design_for(args.style, args.design))
    space_ = spaces.load(args.space, args.design)
    if args.style and space_.style != args.style:
        raise SizeError(f"--style {args.style} was asked for, but {args.design} sizes a {space_.style} leg")
    setup_ = trial.setup(args.space, args.design, None, args.parasitics, args.corner, args.stream_corner,
                         keep_waves=args.keep_waves, watchdog=args.watchdog)
    row_list = rows.read(setup_.limits)
    names = [row.name for row in row_list if setup_.judges(row)]
    missing = [name for name in names if name not in space_.margins]
    if missing:
        raise SizeError(f"{args.space} has no margin for {', '.join(missing)}")

    plan = study.Plan(name=args.study, budget=args.trials, seed=args.seed, workers=args.workers,
                      storage=args.storage, root=Path(args.root) if args.root else study.ROOT,
                      sampler=args.sampler)
    print(f"rimdrive size: study {plan.name} of the {space_.style} leg from {args.design}, {plan.sampler} sampler, "
          f"seed {plan.seed}, {plan.workers} workers, "
          f"{plan.budget} trials, "
          f"storage {study.public_url(plan.url)}", file=sys.stderr)
    print(f"rimdrive size: periodic bench at {', '.join(setup_.periodic_corners)}; stream bench's "
          f"{', '.join(setup_.parts)} at {', '.join(setup_.dsm_corners) or 'no corner'}; a bench run still going "
          f"after {setup_.watchdog:g} s is stopped and fails its trial", file=sys.stderr)

    enqueue = [] if args.no_baseline else [space_.baseline()]
    if args.model_proposal:
        offer = model_proposal(space_, args.design, setup_.periodic_corners, args.workers, plan.folder / "proposal")
        if offer.params in enqueue:
            print(f"rimdrive size: the model proposes the switch widths of {args.design}, so no further trial is queued",
                  file=sys.stderr)
        else:
            enqueue.append(offer.params)
    result = study.run(plan, space_.distributions(), names, functools.partial(trial.evaluate, setup_),
                       enqueue=enqueue, on_progress=lambda entry: print(progress_line(entry, row_list), flush=True),
                       worker=args.worker)
    best = result.best

    print()
    print(summary_text(study.summary(result.study.get_trials(deepcopy=False))))
    print()
    pick = best
    if best is None:
        pick = nearest(result.study.get_trials(deepcopy=False))
        print(f"No feasible trial in study {plan.name}. Rows of the specification, nearest trial "
              f"{'none' if pick is None else pick.number} (least summed violation):")
    else:
        print(f"Rows of the specification, best feasible trial {best.number} of study {plan.name}:")
    print(report_rows(pick, space_.margins, row_list, setup_))
    if pick is None:
        print(f"rimdrive size: no trial of {plan.name} ran without a failure", file=sys.stderr)
        return 1
    print(f"{'best' if best else 'nearest'} trial {pick.number}: worst-corner eta_total {pick.value:.3f} %, "
          f"{short_params(pick.params)}")

    # write the sizing and compare it with the model
    if best is not None and args.write:
        pick_file = Path(args.write)
    else:
        pick_file = plan.folder / ("best.toml" if best else "nearest.toml")
    run_name = write_best(pick, space_, pick_file, plan)
    print(f"rimdrive size: wrote {pick_file} ({run_name})", file=sys.stderr)
    if not args.no_compare:
        table, notes = model_table(pick_file, setup_.periodic_corners, args.workers, plan.folder / "compare")
        print()
        print(f"Model against simulation, trial {pick.number}:")
        for note in notes:
            print(f"  {note}")
        print(table)
    if best is None:
        print(f"rimdrive size: no feasible trial in {plan.name}", file=sys.stderr)
        return 1 if args.write else 0
    return 0


def add_parser(commands):
    command = commands.add_parser("size", help="size the block with an Optuna study of batch ngspice runs")
    command.add_argument("--study", default="hbridge", help="study name (default hbridge)")
    command.add_argument("--trials", type=whole, required=True, help="finished trials the study holds at the end")
    command.add_argument("--workers", type=whole, default=1, help="trials asked and run at once (K)")
    command.add_argument("--seed", type=whole, default=0, help="sampler seed")
    command.add_argument("--storage", help="RDB URL (default: a SQLite file in the study's folder)")
    command.add_argument("--root", help="folder of the studies (default build/studies)")
    command.add_argument("--worker", type=whole, help="worker index to resume (default: the next free one)")
    command.add_argument("--sampler", default="tpe",
                         help="TPE with the rows as constraints, or Optuna's random sampler (default tpe)")
    command.add_argument("--no-baseline", action="store_true", help="do not queue the hand cut as the first trial")
    command.add_argument("--model-proposal", action="store_true",
                         help="queue the loss model's switch widths for the first sizing as a further trial")
    command.add_argument("--space", default=str(spaces.SPACE), help="search space (default design/space.toml)")
    command.add_argument("--design", help="sizing file of the hand cut, whose leg style the study sizes "
                                          "(default the hand cut of --style, or design/hbridge.toml)")
    command.add_argument("--style", help="leg style to size, single or cascode (default the style of --design)")
    command.add_argument("--parasitics", default=None, help="parasitic estimates (default design/parasitics.toml)")
    command.add_argument("--corner", action="append", help="periodic corner (repeat; default every corner)")
    command.add_argument("--stream-corner", action="append",
                         help="stream corner (repeat; default the space file's stream_corners; 'none' for none)")
    command.add_argument("--write", help="write the best feasible trial's sizing to this file")
    command.add_argument("--no-compare", action="store_true", help="leave out the model-against-simulation table")
    command.add_argument("--keep-waves", action="store_true", help="keep the waveform tables of every run")
    command.add_argument("--watchdog", type=whole, default=WATCHDOG_S,
                         help=f"seconds after which a bench run is taken as hung, stopped and its trial failed "
                              f"(default {WATCHDOG_S})")
    command.set_defaults(run=_run)
    return command


def add_studies_parser(commands):
    command = commands.add_parser("studies", help="tabulate stored sizing studies side by side")
    command.add_argument("names", nargs="+", help="study names")
    command.add_argument("--root", default=None, help="folder of the studies (default build/studies)")
    command.add_argument("--storage", help="RDB URL that holds every named study (default each study's SQLite file)")
    command.add_argument("--audit", action="store_true",
                         help="also list each study's failed, queued-again, lost and twice-run trials, and exit "
                              "with 1 when a trial was lost, run twice or left open")
    command.set_defaults(run=_studies)
    return command


def _studies(args):
    from . import study

    root = args.root or study.ROOT
    print(studies_table(args.names, root, args.storage))
    if not args.audit:
        return
    unsound = []
    for name in args.names:
        lines, sound = audit_text(name, stored_url(name, root, args.storage))
        print()
        print("\n".join(lines))
        if not sound:
            unsound.append(name)
    if unsound:
        print(f"rimdrive studies: {', '.join(unsound)} lost, ran twice or left open a trial", file=sys.stderr)
        sys.exit(1)


def _run(args):
    from . import area, parasitics, study, trial

    began = time.monotonic()

    if args.stream_corner == ["none"]:
        args.stream_corner = []
    if args.trials < 1 or args.workers < 1:
        raise SizeError("--trials and --workers must be at least 1")
    if args.watchdog < 1:
        raise SizeError("--watchdog must be at least 1 s")
    try:
        code = run(args)
    except (spaces.SpaceError, rows.RowError, parasitics.ParasiticsError, area.AreaError, study.StudyError,
            trial.TrialError, characterise.CharacterisationError) as error:
        raise SizeError(str(error)) from None
    print(f"rimdrive size: took {time.monotonic() - began:.0f} s", file=sys.stderr)
    if code:
        sys.exit(code)
