"""Sizing study engine"""

import base64
import collections
import contextlib
import fcntl
import json
import math
import multiprocessing
import multiprocessing.connection
import os
import pickle
import re
import shutil
import signal
import socket
import sys
import threading
import time
import traceback
import warnings
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import optuna
import sqlalchemy
from optuna.trial import TrialState

ROOT = Path("build/studies")
FAILED_CONSTRAINT = 1.0
SAMPLERS = ("tpe", "random")
NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")
# largest worker index, the most that PostgreSQL's two-key advisory lock takes
WORKER_MOST = 2**31 - 1


class StudyError(ValueError):
    """A study that can't be started or resumed as asked."""


@dataclass(frozen=True)
class Outcome:
    value: float
    constraints: tuple = ()
    figures: dict = field(default_factory=dict)
    failure: str | None = None


@dataclass(frozen=True)
class Plan:
    name: str
    budget: int
    seed: int = 0
    workers: int = 1
    storage: str | None = None
    root: Path = ROOT
    heartbeat: int = 10
    grace: int = 60
    sampler: str = "tpe"

    @property
    def folder(self):
        return Path(self.root) / self.name

    @property
    def url(self):
        return self.storage or f"sqlite:///{self.folder / 'study.db'}"


@dataclass(frozen=True)
class Progress:
    number: int
    worker: int
    finished: int
    budget: int
    value: float
    feasible: bool
    failure: str | None
    best: int | None
    best_value: float | None
    params: dict = field(default_factory=dict)
    attrs: dict = field(default_factory=dict)

    def line(self):
        state = "feasible" if self.feasible else "infeasible"
        if self.failure:
            state = f"failed ({self.failure.strip().splitlines()[-1]})"
        best = "none feasible" if self.best is None else f"best trial {self.best} at {self.best_value:.4f}"
        return (f"trial {self.number} (worker {self.worker}) {self.finished}/{self.budget}: "
                f"{self.value:.4f} {state}, {best}")


@dataclass(frozen=True)
class Result:
    study: optuna.Study
    worker: int
    record: dict
    best: optuna.trial.FrozenTrial | None


# trial picks

def feasible(trial):
    constraints = trial.user_attrs.get("constraints")
    if trial.state != TrialState.COMPLETE or trial.user_attrs.get("failure") is not None or not constraints:
        return False
    return all(value <= 0 for value in constraints)


def best_feasible(trials):
    """The feasible trial of highest value, the lowest number among equals."""
    best = None
    for trial in sorted(trials, key=lambda trial: trial.number):
        if feasible(trial) and (best is None or trial.value > best.value):
            best = trial
    return best


def summed_violation(trial):
    """The sum of a told trial's positive constraints, or None for a trial that failed or holds none."""
    constraints = trial.user_attrs.get("constraints")
    if trial.state != TrialState.COMPLETE or trial.user_attrs.get("failure") is not None or not constraints \
            or trial.value is None:
        return None
    return sum(max(0.0, value) for value in constraints)


def summary(trials, checkpoints=(25, 50, 100)):
    """Trials to the first feasible one, the best feasible value and the least summed violation after each
    checkpoint count, the feasible share and the count of failed trials."""
    finished = sorted((trial for trial in trials if trial.state == TrialState.COMPLETE), key=lambda trial: trial.number)
    first = next((count for count, trial in enumerate(finished, start=1) if feasible(trial)), None)
    best_after, least_after = {}, {}
    for checkpoint in checkpoints:
        reached = len(finished) >= checkpoint
        best = best_feasible(finished[:checkpoint]) if reached else None
        best_after[checkpoint] = None if best is None else best.value
        violations = [summed_violation(trial) for trial in finished[:checkpoint]] if reached else []
        violations = [value for value in violations if value is not None]
        least_after[checkpoint] = min(violations) if violations else None
    share = sum(feasible(trial) for trial in finished) / len(finished) if finished else 0.0
    failed = sum(1 for trial in finished if trial.user_attrs.get("failure") is not None)
    return {"finished": len(finished), "first_feasible": first, "best_after": best_after,
            "least_violation_after": least_after, "feasible_share": share, "failed": failed}


def audit(trials):
    """What a resumed or shared study did with its trials.

    A trial that failed (a killed worker's) is queued again with the number of its first try, so each first try
    must end in exactly one COMPLETE trial: none is a lost trial, two are a trial run twice.
    """
    def first_try(trial):
        return trial.system_attrs.get("failed_trial", trial.number)

    complete = sorted((trial for trial in trials if trial.state == TrialState.COMPLETE), key=lambda trial: trial.number)
    failed = sorted(trial.number for trial in trials if trial.state == TrialState.FAIL)
    waiting = [trial for trial in trials if trial.state in (TrialState.RUNNING, TrialState.WAITING)]
    ends = {}
    for trial in complete:
        ends.setdefault(first_try(trial), []).append(trial.number)
    tried = {first_try(trial) for trial in trials if trial.state == TrialState.FAIL}
    draws = {}
    for trial in complete:
        draws.setdefault(tuple(sorted(trial.params.items())), []).append(trial.number)
    workers = collections.Counter(trial.user_attrs.get("worker") for trial in complete)
    return {"complete": len(complete), "failed": failed,
            "open": sorted(trial.number for trial in waiting),
            "retried": {number: ends[number] for number in sorted(tried) if number in ends},
            "lost": sorted(tried - set(ends) - {first_try(trial) for trial in waiting}),
            "twice": sorted(number for number, numbers in ends.items() if len(numbers) > 1),
            "same_draws": sorted(numbers for numbers in draws.values() if len(numbers) > 1),
            "workers": dict(sorted(workers.items(), key=lambda item: (item[0] is None, item[0] or 0)))}


def progress(trial, finished, budget):
    """Progress data for one told trial, given every COMPLETE trial of the study."""
    best = best_feasible(finished)
    return Progress(number=trial.number, worker=trial.user_attrs.get("worker", -1),
                    finished=sum(1 for other in finished if other.state == TrialState.COMPLETE), budget=budget,
                    value=trial.value, feasible=feasible(trial), failure=trial.user_attrs.get("failure"),
                    best=None if best is None else best.number, best_value=None if best is None else best.value,
                    params=dict(trial.params), attrs=dict(trial.user_attrs))


def public_url(url):
    parts = sqlalchemy.engine.make_url(url)
    bare = sqlalchemy.engine.URL.create(parts.drivername, username=parts.username, host=parts.host, port=parts.port,
                                        database=parts.database, query=parts.query)
    return bare.render_as_string(hide_password=False)


# outcome checks

def _checked(outcome, count):
    """Value, constraints, figures and failure text to tell for one evaluation."""
    if not isinstance(outcome, Outcome):
        return _failed(f"evaluate returned {type(outcome).__name__}, not an Outcome")
    figures = outcome.figures
    if not isinstance(figures, dict):
        return _failed(f"figures are {type(figures).__name__}, not a dict")
    try:
        json.dumps(figures)
    except (TypeError, ValueError) as error:
        return _failed(f"figures can't be stored: {error}")
    if outcome.failure is not None:
        return _failed(str(outcome.failure) or "failure without text", figures)
    try:
        value = float(outcome.value)
        constraints = [float(number) for number in outcome.constraints]
    except (TypeError, ValueError) as error:
        return _failed(f"value or constraints are not numbers: {error}", figures)
    if not math.isfinite(value):
        return _failed(f"value is {value}", figures)
    if len(constraints) != count:
        return _failed(f"{len(constraints)} constraints returned for {count} rows", figures)
    if not all(math.isfinite(number) for number in constraints):
        return _failed(f"constraints are not finite: {constraints}", figures)
    return value, constraints, figures, None


def _failed(text, figures=None):
    return 0.0, None, figures or {}, text


def _constraints(trial):
    return trial.user_attrs["constraints"]


# trial processes

def _trial_process(evaluate, params, folder, sender):
    # Run in a process group of its own, so the watcher below can take ngspice down with it.
    os.setpgid(0, 0)
    watcher = threading.Thread(target=_die_with_parent, args=(multiprocessing.parent_process().sentinel,),
                               daemon=True)
    watcher.start()

    try:
        message = ("outcome", evaluate(dict(params), folder))
    except BaseException:
        message = ("error", traceback.format_exc())
    try:
        sender.send(message)
    except Exception:
        sender.send(("error", traceback.format_exc()))
    sender.close()


def _die_with_parent(sentinel):
    # The study process can be killed with SIGKILL, and a trial left running would finish a
    # trial that the study has already queued again.
    multiprocessing.connection.wait([sentinel])
    os.killpg(0, signal.SIGKILL)


def _stop_process(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        process.kill()
    process.join()


def _context(evaluate):
    context = multiprocessing.get_context("forkserver")
    module = getattr(getattr(evaluate, "func", evaluate), "__module__", None)
    context.set_forkserver_preload([__name__] + ([module] if module not in (None, "__main__") else []))
    return context


def _evaluate_batch(context, evaluate, jobs):
    """Outcome or failure text per trial number, one process per job."""
    running, results = {}, {}
    try:
        for number, params, folder in jobs:
            receiver, sender = context.Pipe(duplex=False)
            process = context.Process(target=_trial_process, args=(evaluate, params, str(folder), sender),
                                      name=f"trial {number}")
            process.start()
            sender.close()
            running[receiver] = (number, process)

        while running:
            for receiver in multiprocessing.connection.wait(list(running)):
                number, process = running.pop(receiver)
                try:
                    kind, payload = receiver.recv()
                except EOFError:
                    kind, payload = "crash", None
                receiver.close()
                process.join()
                if kind == "outcome":
                    results[number] = payload
                elif kind == "error":
                    results[number] = Outcome(0.0, failure=f"evaluate raised: {payload.strip()}")
                else:
                    results[number] = Outcome(0.0, failure=_exit_text(process.exitcode))
        return results
    finally:
        for receiver, (number, process) in running.items():
            _stop_process(process)
            receiver.close()


def _exit_text(code):
    if code is not None and code < 0:
        return f"trial process killed by {signal.Signals(-code).name}"
    return f"trial process ended with exit code {code} and no outcome"


# heartbeat

class Heartbeat:
    """Records a heartbeat for every asked trial of this worker until it is told."""

    def __init__(self, storage, interval):
        self.storage = storage
        self.interval = interval
        self.trials = set()
        self.lock = threading.Lock()
        self.stopped = threading.Event()
        self.thread = threading.Thread(target=self._beat, name="heartbeat", daemon=True)
        self.thread.start()

    def add(self, trial_id):
        self.storage.record_heartbeat(trial_id)
        with self.lock:
            self.trials.add(trial_id)

    def remove(self, trial_id):
        with self.lock:
            self.trials.discard(trial_id)

    def stop(self):
        self.stopped.set()
        self.thread.join()

    def _beat(self):
        while not self.stopped.wait(self.interval):
            with self.lock:
                trials = sorted(self.trials)
            for trial_id in trials:
                # Keep beating through a storage error, because a stopped thread would let
                # another worker fail every live trial of this one.
                try:
                    self.storage.record_heartbeat(trial_id)
                except Exception as error:
                    print(f"rimdrive size: heartbeat of trial id {trial_id} not recorded: {error}",
                          file=sys.stderr, flush=True)


# study set-up

def _storage(plan):
    if plan.storage is None:
        plan.folder.mkdir(parents=True, exist_ok=True)
    sqlite = plan.url.startswith("sqlite")
    storage = optuna.storages.RDBStorage(
        plan.url, engine_kwargs={"connect_args": {"timeout": 60}} if sqlite else None,
        heartbeat_interval=plan.heartbeat, grace_period=plan.grace,
        heartbeat_stale_trial_callback=optuna.storages.RetryHeartbeatStaleTrialCallback())

    # Open SQLite files in WAL mode without a sync per commit, because a trial takes some twenty
    # commits and readers then no longer block the writer. A crash of the machine can lose the
    # last commits, and WAL needs a local disk.
    if sqlite:
        sqlalchemy.event.listen(storage.engine, "connect", _sqlite_settings)
        storage.engine.dispose()
    return storage


def _backend(url):
    """The backend of a storage and its SQLite file, None for PostgreSQL."""
    parts = sqlalchemy.engine.make_url(url)
    backend = parts.get_backend_name()
    if backend == "postgresql":
        return backend, None
    if backend == "sqlite":
        # The storage drops its first connection after setting WAL, which would take an in-memory database with it
        if parts.database in (None, "", ":memory:"):
            raise StudyError(f"storage {public_url(url)} is an in-memory SQLite database, which a study can't keep; "
                             f"give a SQLite file or a PostgreSQL URL")
        return backend, parts.database
    raise StudyError(f"storage {public_url(url)} can't be used, because a worker index can be locked against "
                     f"a second process only in a SQLite file or on PostgreSQL")


@contextlib.contextmanager
def _study_lock(storage, plan):
    """Hold a lock shared by every worker of the study."""
    backend, database = _backend(plan.url)
    if database is not None:
        with open(f"{database}.lock", "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            yield
    elif backend == "postgresql":
        key = {"key": zlib.crc32(plan.name.encode())}
        with storage.engine.connect() as connection:
            connection.execute(sqlalchemy.text("SELECT pg_advisory_lock(:key)"), key)
            try:
                yield
            finally:
                connection.execute(sqlalchemy.text("SELECT pg_advisory_unlock(:key)"), key)
    else:
        yield


def _lock_worker(plan, worker, held):
    """Lock a worker index for this process until held closes, or return False when another process has it."""
    backend, database = _backend(plan.url)

    # Python opens files and libpq its socket close-on-exec, and the forkserver that starts the trial
    # processes is exec'd with only its own descriptors. No trial or ngspice run can then keep the
    # lock of a killed worker.
    if database is not None:
        handle = open(f"{database}.worker-{worker}.lock", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            return False
        held.callback(handle.close)

    # Hold the advisory lock on a connection of its own, outside the storage's pool, because the server
    # drops it only when that session ends. The two-key form never meets the study lock's one-key form.
    elif backend == "postgresql":
        connection = sqlalchemy.create_engine(plan.url, poolclass=sqlalchemy.pool.NullPool).connect()
        keys = {"study": zlib.crc32(plan.name.encode()) - (1 << 31), "worker": worker}
        taken = connection.execute(sqlalchemy.text("SELECT pg_try_advisory_lock(:study, :worker)"), keys).scalar()
        connection.commit()
        if not taken:
            connection.close()
            return False
        held.callback(connection.close)
    return True


def _sqlite_settings(connection, record):
    cursor = connection.cursor()
    cursor.execute("PRAGMA journal_mode=WAL")
    cursor.execute("PRAGMA synchronous=NORMAL")
    cursor.close()


def _open(plan, storage, distributions, names, enqueue):
    """The study, created with its queued trials when new."""
    spaces = {name: optuna.distributions.distribution_to_json(distribution)
              for name, distribution in sorted(distributions.items())}
    placeholder = optuna.samplers.RandomSampler()
    try:
        study = optuna.create_study(storage=storage, study_name=plan.name, direction="maximize",
                                    sampler=placeholder)
        created = True
    except optuna.exceptions.DuplicatedStudyError:
        study = optuna.load_study(storage=storage, study_name=plan.name, sampler=placeholder)
        created = False

    if created:
        study.set_user_attr("distributions", spaces)
        study.set_user_attr("constraints", list(names))
        study.set_user_attr("sampler", plan.sampler)
        for params in enqueue:
            study.enqueue_trial(params)
        return study

    if study.direction != optuna.study.StudyDirection.MAXIMIZE:
        raise StudyError(f"study {plan.name} in {public_url(plan.url)} does not maximise its value")
    if study.user_attrs.get("sampler", "tpe") != plan.sampler:
        raise StudyError(f"study {plan.name} in {public_url(plan.url)} was started with the "
                         f"{study.user_attrs.get('sampler', 'tpe')} sampler, not {plan.sampler}")
    if study.user_attrs.get("distributions") != spaces:
        raise StudyError(f"study {plan.name} in {public_url(plan.url)} was started with other distributions")
    if study.user_attrs.get("constraints") != list(names):
        raise StudyError(f"study {plan.name} in {public_url(plan.url)} was started with other constraint rows: "
                         f"{study.user_attrs.get('constraints')}")
    return study


def _claim(study, plan, worker, held):
    """This worker's index, locked until held closes, and its run record, marked resumed when the index has one."""
    records = {int(key.split(":")[1]): value for key, value in study.user_attrs.items()
               if key.startswith("worker:")}
    given = worker is not None
    if not given:
        worker = max(records, default=-1) + 1
    if isinstance(worker, bool) or not isinstance(worker, int) or not 0 <= worker <= WORKER_MOST:
        raise StudyError(f"worker index must be a whole number from 0 to {WORKER_MOST}, got {worker!r}")

    # lock the index
    while not _lock_worker(plan, worker, held):
        if given:
            raise StudyError(f"worker {worker} of study {plan.name} in {public_url(plan.url)} is live in another "
                             f"process; give no --worker to take the next free index, or resume worker {worker} "
                             f"once that process has ended")
        worker += 1

    previous = records.get(worker)
    record = {"worker": worker, "sampler": plan.sampler, "seed": plan.seed, "sampler_seed": plan.seed + worker,
              "workers": plan.workers,
              "budget": plan.budget, "storage": public_url(plan.url), "host": socket.gethostname(),
              "resumed": previous is not None, "resumes": 0 if previous is None else previous.get("resumes", 0) + 1}
    study.set_user_attr(f"worker:{worker}", record)
    return worker, record


def _sampler(study, plan, worker, resumed):
    state = study.user_attrs.get(f"sampler:{worker}")
    if resumed and state is not None:
        try:
            return pickle.loads(base64.b64decode(state))
        except Exception as error:
            raise StudyError(f"sampler state of worker {worker} in study {plan.name} can't be read: {error}")
    if plan.sampler == "random":
        return optuna.samplers.RandomSampler(seed=plan.seed + worker)
    return optuna.samplers.TPESampler(seed=plan.seed + worker, constraints_func=_constraints)


def _save_sampler(study, worker):
    study.set_user_attr(f"sampler:{worker}", base64.b64encode(pickle.dumps(study.sampler)).decode("ascii"))


def _check(plan, distributions, names, evaluate, enqueue):
    # refuse a storage without worker locks
    _backend(plan.url)
    if plan.sampler not in SAMPLERS:
        raise StudyError(f"sampler must be one of {', '.join(SAMPLERS)}, got {plan.sampler!r}")
    if not NAME.fullmatch(plan.name):
        raise StudyError(f"study name {plan.name!r} must be letters, digits, '_', '-' or '.'")
    for label, number, least in (("budget", plan.budget, 1), ("workers", plan.workers, 1),
                                 ("heartbeat", plan.heartbeat, 1), ("grace", plan.grace, 1)):
        if not isinstance(number, int) or number < least:
            raise StudyError(f"{label} must be a whole number from {least}, got {number!r}")
    if plan.grace <= plan.heartbeat:
        raise StudyError(f"grace ({plan.grace} s) must be longer than the heartbeat interval ({plan.heartbeat} s)")
    if not distributions:
        raise StudyError("no distributions to sample")
    if not names:
        raise StudyError("no constraint rows, so a failed trial could not be marked infeasible")
    try:
        pickle.dumps(evaluate)
    except Exception as error:
        raise StudyError(f"evaluate must be a top-level function of a module: {error}")
    for params in enqueue:
        if set(params) != set(distributions):
            raise StudyError(f"queued params {sorted(params)} differ from the distributions {sorted(distributions)}")
        for name, value in params.items():
            distribution = distributions[name]
            if not distribution._contains(distribution.to_internal_repr(value)):
                raise StudyError(f"queued {name} = {value!r} lies outside {distribution}")


# batches

def run(plan, distributions, constraints, evaluate, enqueue=(), on_progress=None, worker=None):
    """Run this worker's share of the study until it holds plan.budget COMPLETE trials."""
    names = list(constraints)
    _check(plan, distributions, names, evaluate, enqueue)

    with warnings.catch_warnings(), contextlib.ExitStack() as held:
        warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
        warnings.filterwarnings("ignore", message=".*constraints_func", category=FutureWarning)
        warnings.filterwarnings("ignore", message="Heartbeat of storage is supposed to be used with Study.optimize")

        storage = _storage(plan)
        study = _open(plan, storage, distributions, names, enqueue)
        with _study_lock(storage, plan):
            worker, record = _claim(study, plan, worker, held)
        study.sampler = _sampler(study, plan, worker, record["resumed"])
        context = _context(evaluate)
        heartbeat = Heartbeat(storage, plan.heartbeat)
        asked = []
        try:
            waiting = 0
            while True:
                batch, complete, running = _ask_batch(study, storage, plan, distributions, heartbeat, worker)
                asked.extend(batch)
                if complete >= plan.budget:
                    break
                if not batch:
                    if waiting % 30 == 0:
                        print(f"rimdrive size: worker {worker} waits for {running} running trials of other workers",
                              file=sys.stderr, flush=True)
                    waiting += 1
                    time.sleep(plan.heartbeat)
                    continue
                waiting = 0

                # evaluate in one process per trial
                jobs = []
                for trial in asked:
                    folder = plan.folder / f"trial_{trial.number:04d}"
                    shutil.rmtree(folder, ignore_errors=True)
                    folder.mkdir(parents=True)
                    jobs.append((trial.number, trial.params, folder))
                outcomes = _evaluate_batch(context, evaluate, jobs)

                # tell in trial order
                for trial in sorted(asked, key=lambda trial: trial.number):
                    told = _tell(study, trial, outcomes[trial.number], names)
                    heartbeat.remove(trial._trial_id)
                    asked.remove(trial)
                    if told is not None and on_progress is not None:
                        finished = study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))
                        on_progress(progress(told, finished, plan.budget))
        finally:
            heartbeat.stop()
            _abandon(study, asked)

        trials = study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))
        return Result(study=study, worker=worker, record=record, best=best_feasible(trials))


def _ask_batch(study, storage, plan, distributions, heartbeat, worker):
    """The next batch of this worker, with the COMPLETE and RUNNING counts it was sized from."""
    # Count and ask under the study lock, so two workers never fill one free place of the
    # budget, and SQLite, which reads and then writes a trial state without a row lock,
    # never queues one stale trial twice.
    with _study_lock(storage, plan):
        optuna.storages.fail_stale_trials(study)
        trials = study.get_trials(deepcopy=False)
        complete = sum(1 for trial in trials if trial.state == TrialState.COMPLETE)
        running = sum(1 for trial in trials if trial.state == TrialState.RUNNING)
        size = min(plan.workers, plan.budget - complete - running) if complete < plan.budget else 0

        batch = []
        for _ in range(size):
            trial = study.ask(distributions)
            heartbeat.add(trial._trial_id)
            trial.set_user_attr("worker", worker)
            batch.append(trial)
            # Save the state after every ask, so that a resumed sampler never draws the
            # parameters of a killed batch a second time.
            _save_sampler(study, worker)
    return batch, complete, running


def _tell(study, trial, outcome, names):
    """The told trial, or None when the study had failed it already."""
    value, constraints, figures, failure = _checked(outcome, len(names))
    if failure is not None:
        constraints = [FAILED_CONSTRAINT] * len(names)

    # A trial whose heartbeat lapsed has been failed and queued again by another worker,
    # and its copy will be evaluated anew.
    try:
        trial.set_user_attr("constraints", constraints)
        trial.set_user_attr("figures", figures)
        trial.set_user_attr("failure", failure)
        return study.tell(trial, value)
    except (ValueError, optuna.exceptions.UpdateFinishedTrialError) as error:
        print(f"rimdrive size: outcome of trial {trial.number} dropped: {error}", file=sys.stderr, flush=True)
        return None


def _abandon(study, trials):
    """Fail the untold trials of an interrupted batch and queue them again at once."""
    retry = optuna.storages.RetryHeartbeatStaleTrialCallback()
    for trial in trials:
        try:
            if study._storage.get_trial(trial._trial_id).state == TrialState.RUNNING:
                retry(study, study.tell(trial, state=TrialState.FAIL))
        except Exception as error:
            print(f"rimdrive size: trial {trial.number} left to the heartbeat expiry: {error}",
                  file=sys.stderr, flush=True)
