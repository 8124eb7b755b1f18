import fcntl
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from contextlib import contextmanager
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import Callable, Optional

import numpy as np

from lutrim import cache
from lutrim.errors import DataError, LutrimError, SimulationError

PREAMBLE = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
ERROR_LINE = re.compile(r"(^|\s)(error|fatal)\b|\bnot found\b|too small|singular matrix|"
                        r"no convergence|unknown (parameter|subckt|model)|"
                        r"could not find|cannot (open|find)|non-increasing", re.IGNORECASE)
MARKER = re.compile(r"lutrim set (\d+) done")
# what ngspice prints for a measure whose crossing never came
MISSED = re.compile(r"^error: measure\s+(\w+)\s+\w+\(\w+\)\s*:\s*out of interval$",
                    re.IGNORECASE)

# ngspice 45 runs device evaluation on two OpenMP threads unless told otherwise, and it
# ignores OMP_NUM_THREADS. Two threads a session spin against each other when every core
# already runs a session.
THREADS = "set num_threads=1\n"

# seconds between looks at a running session's log
POLL = 0.1


class NoTransition:
    """The value of a measure whose output never crossed its level."""

    def __repr__(self):
        return "no transition"


NO_TRANSITION = NoTransition()
# the cache's name for a measure that found no transition
MISSED_SUFFIX = ".no_transition"


@dataclass
class Step:
    """One analysis of a set, whose vectors are written to a file of their own."""
    name: str
    commands: list
    vectors: list


@dataclass
class Job:
    deck: str
    steps: list
    sets: list
    spiceinit: str = ""
    label: str = "job"
    files: dict = field(default_factory=dict)
    times: list = field(default_factory=list)
    simulated: int = 0
    # A job of its own kind gives each set's commands and reads its results, in place of
    # alterparam, reset and the steps' wrdata files. The marker line is added to the block.
    block: Optional[Callable] = None
    read: Optional[Callable] = None
    # the names a cached result of such a job must hold, and words that name a set in
    # an error
    fields: tuple = ()
    describe: Optional[Callable] = None
    # Measures that may find no crossing. Their failure is the "no transition" outcome,
    # handed to read as the set of names that missed, and no other error is forgiven.
    may_miss: tuple = ()

    def text(self, folder):
        """The deck with each @name@ replaced by its file's path from the run folder.

        Paths are relative, so a copy of the project keeps its cache keys."""
        text = self.deck
        for name, path in self.files.items():
            text = text.replace(f"@{name}@", os.path.relpath(Path(path).resolve(),
                                                             Path(folder).resolve()))
        return text


@lru_cache(maxsize=1)
def version():
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    for line in out.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip()
    raise SimulationError("ngspice --version printed no version line")


def spiceinit(job):
    return THREADS + job.spiceinit


def set_block(index, values, steps, block=None):
    if block is not None:
        return [*block(index, values), f"echo lutrim set {index} done"]
    lines = [f"alterparam {name} = {value!r}" for name, value in sorted(values.items())]
    lines.append("reset")
    for step in steps:
        lines += step.commands
        lines.append(f"wrdata s{index}_{step.name}.dat " + " ".join(step.vectors))
        lines.append("destroy all")
    lines.append(f"echo lutrim set {index} done")
    return lines


def job_keys(job, base):
    deck = job.text(base)
    init = spiceinit(job)
    files = cache.opened_files(deck, base)
    files.update(cache.spiceinit_files(init))
    common = cache.common_hash([version(), init, deck, "\n".join(PREAMBLE)], files)
    keys = []
    for values in job.sets:
        key = common.copy()
        key.update("\n".join(set_block("SET", values, job.steps, job.block)).encode())
        keys.append(key.hexdigest())
    return keys


def read_table(path, step):
    """The columns of one wrdata file: the sweep, then each vector."""
    if not path.is_file():
        raise ValueError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path.name} is empty")
    header = lines[0].split()
    wanted = [v.lower() for v in step.vectors]
    if [h.lower() for h in header[1:]] != wanted:
        missing = sorted(set(wanted) - {h.lower() for h in header[1:]})
        raise ValueError(f"{path.name} lacks vectors {', '.join(missing) or '(order differs)'}")
    try:
        rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as exc:
        raise ValueError(f"{path.name}: unparsed line ({exc})") from None
    table = np.array(rows)
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != len(header):
        raise ValueError(f"{path.name} has a ragged or empty table")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path.name} holds NaN or infinite values")
    return table


def read_printed(path):
    """The values of a file that ngspice's print wrote, one "name = value" a line."""
    path = Path(path)
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match is None:
            raise ValueError(f"{path.name}: unparsed line {line!r}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path.name}: unparsed value in {line!r}") from None
    return found


def _command(deck):
    version()
    if shutil.which("stdbuf") is None:
        raise SimulationError("stdbuf (GNU coreutils) is not on PATH")
    # Line-buffer both streams, because a file gets block-buffered stdout, and an error
    # on stderr would then land in the log ahead of the markers of earlier sets.
    return ["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name]


def _write_deck(job, control, folder, name):
    text = job.text(folder).rstrip()
    if not text.lower().endswith(".end"):
        raise SimulationError("a deck must end with .end")
    text = text[:-4].rstrip() + "\n\n" + "\n".join([".control", *control, "quit", ".endc"])
    deck = folder / name
    deck.write_text(text + "\n.end\n")
    (folder / ".spiceinit").write_text(spiceinit(job))
    return deck


def _tail(log):
    return "\n".join(log.read_text(errors="replace").splitlines()[-15:])


class Stopped(Exception):
    """A session ended early because another failed or the run was interrupted."""


class Processes:
    """The ngspice processes of one run, so a failure or an interrupt can end them all."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = set()
        self.stopped = False

    def start(self, command, **options):
        with self.lock:
            if self.stopped:
                raise Stopped
            process = subprocess.Popen(command, **options)
            self.running.add(process)
            return process

    def end(self, process):
        with self.lock:
            self.running.discard(process)
        process.kill()
        process.wait()

    def stop(self):
        with self.lock:
            self.stopped = True
            running = list(self.running)
        for process in running:
            process.kill()


class _Log:
    """Whole lines of a log that a running process appends to."""

    def __init__(self, file):
        self.file = file
        self.partial = b""

    def lines(self, final):
        # Split at a bare CR too, because ngspice ends its progress lines with one and
        # an error message can follow on the same line.
        pieces = re.split(rb"\r\n|\r|\n", self.partial + self.file.read())
        self.partial = b"" if final else pieces.pop()
        return [piece.decode(errors="replace").strip() for piece in pieces]


class _Session:
    """One ngspice process that simulates some sets of a job in turn and hands each
    over as soon as its marker is in the log."""

    def __init__(self, job, indices, folder, processes, deliver):
        self.job = job
        self.indices = indices
        self.folder = folder
        self.processes = processes
        self.deliver = deliver
        self.stamps = []
        # the sets not yet read, whose first is the one a problem belongs to
        self.waiting = []
        self.missed = set()

    def run(self):
        """Seconds between the sets."""
        self.folder.mkdir(parents=True, exist_ok=True)
        for old in [*self.folder.glob("s*_*.dat"), *self.folder.glob("s*_*.txt")]:
            old.unlink()
        control = list(PREAMBLE)
        for index in self.indices:
            control += set_block(index, self.job.sets[index], self.job.steps, self.job.block)
        deck = _write_deck(self.job, control, self.folder, "session.cir")
        command = _command(deck)

        path = self.folder / "ngspice.log"
        with open(path, "wb") as out, open(path, "rb") as log:
            process = self.processes.start(command, cwd=self.folder, stdout=out,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            try:
                problem = self.follow(process, _Log(log))
            finally:
                self.processes.end(process)
        if problem is not None:
            if self.waiting and self.job.describe is not None:
                problem += f" (at {self.job.describe(self.job.sets[self.waiting[0]])})"
            raise SimulationError(problem, deck, _tail(path))
        return np.diff(np.array(self.stamps, dtype=float)) * 1e-9

    def follow(self, process, log):
        """The first problem in the log, or None."""
        waiting = self.waiting = list(self.indices)
        error = None
        while True:
            if self.processes.stopped:
                raise Stopped
            finished = process.poll() is not None
            for line in log.lines(finished):
                missed = MISSED.match(line)
                if missed and missed.group(1).lower() in self.job.may_miss:
                    self.missed.add(missed.group(1).lower())
                    continue
                if error is None and ERROR_LINE.search(line):
                    error = line
                marker = MARKER.search(line)
                if marker is None:
                    continue
                if error is not None:
                    return f"ngspice reported: {error}"
                if not waiting or int(marker.group(1)) != waiting[0]:
                    return f"ngspice ended set {marker.group(1)} out of turn"
                try:
                    arrays = self.read_set(waiting[0])
                except ValueError as exc:
                    return str(exc)
                self.deliver(waiting.pop(0), arrays)
            if finished:
                break
            time.sleep(POLL)

        # whole log
        if process.returncode != 0:
            return f"ngspice exited with {process.returncode}"
        if error is not None:
            return f"ngspice reported: {error}"
        if waiting:
            return f"ngspice never finished set {waiting[0]}"
        return None

    def read_set(self, index):
        if self.job.read is not None:
            if self.job.may_miss:
                arrays = self.job.read(self.folder, index, self.job.sets[index],
                                       frozenset(self.missed))
            else:
                arrays = self.job.read(self.folder, index, self.job.sets[index])
            self.missed = set()
            self.stamps.append(time.time_ns())
            return arrays
        arrays = {}
        for step in self.job.steps:
            path = self.folder / f"s{index}_{step.name}.dat"
            arrays[step.name] = read_table(path, step)
        self.stamps.append(path.stat().st_mtime_ns)
        return arrays


@contextmanager
def hold(folder):
    """An exclusive lock on the run folder of one unit of work, for as long as the run
    lasts. Two runs of one cell once shared their set folders and stopped each other
    with an error that blamed a point that had not failed. The lock goes with the
    process, so a killed run leaves nothing behind."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        handle = os.open(folder, os.O_RDONLY | os.O_DIRECTORY)
    except OSError as error:
        raise DataError(f"run folder {folder} cannot be made: {error.strerror}") from None
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise LutrimError(f"run folder {folder} is held by another run of the same "
                              f"unit of work; wait for it to end") from None
        yield folder
    finally:
        os.close(handle)


def workers():
    value = os.environ.get("LUTRIM_JOBS")
    if value is None:
        # the cores this process may run on, which a container or taskset can narrow
        return len(os.sched_getaffinity(0))
    if not value.isdigit() or int(value) < 1:
        raise LutrimError(f"LUTRIM_JOBS must be a positive whole number, not {value!r}")
    return int(value)


def cached(store, key, job, index):
    """A finished set from the cache, or None. An entry whose checksum holds but whose
    values are not finite was written by something other than the runner, which never
    delivers such a set, so it is refused by name."""
    hit = store.get(key) if store else None
    if hit is None:
        return None
    bad = sorted(name for name, value in hit.items() if not np.all(np.isfinite(value)))
    if bad:
        where = (job.describe(job.sets[index]) if job.describe is not None
                 else f"set {index} of {job.label}")
        raise DataError(f"cache file {store.path(key)} holds {', '.join(bad)} not finite, "
                        f"for {where}; remove the file to simulate the set again")
    return hit


def packed(arrays):
    """A set's results as the cache holds them, a measure with no transition as a flag."""
    return {(name + MISSED_SUFFIX if value is NO_TRANSITION else name):
            (1.0 if value is NO_TRANSITION else value) for name, value in arrays.items()}


def unpacked(hit, job):
    """A cached set's results, or None when it flags a measure that may not miss."""
    found = {}
    for name, value in hit.items():
        if name.endswith(MISSED_SUFFIX):
            name = name[:-len(MISSED_SUFFIX)]
            if name not in job.may_miss:
                return None
            found[name] = NO_TRANSITION
        else:
            found[name] = value.item() if value.ndim == 0 else value
    return found


def run(job, folder, cache_folder, count=None):
    """Results of every set of a job, each a dict of step name to table."""
    version()
    folder = Path(folder)
    store = cache.Cache(cache_folder) if cache_folder else None
    (folder / "w0").mkdir(parents=True, exist_ok=True)
    keys = job_keys(job, folder / "w0") if store else [None] * len(job.sets)
    results = [None] * len(job.sets)
    todo = []
    for index, key in enumerate(keys):
        hit = cached(store, key, job, index)
        if hit is not None and set(hit) == {s.name for s in job.steps}:
            results[index] = hit
        else:
            todo.append(index)

    def deliver(index, arrays):
        results[index] = arrays
        if store:
            store.put(keys[index], arrays)

    job.times = []
    if todo:
        count = min(count or workers(), len(todo))
        chunks = [sorted(todo[k::count]) for k in range(count)]
        processes = Processes()
        sessions = [_Session(job, chunk, folder / f"w{n}", processes, deliver)
                    for n, chunk in enumerate(chunks)]
        job.times = _run_sessions(sessions, processes, count)
    return results, len(todo)


def run_jobs(jobs, folders, count=None, cache_folder=None, session_sets=None):
    """Several jobs, each in sessions of its own folder (FOLDER/sN), at most count
    sessions at a time. A job's sets go to sessions of at most session_sets each. With a
    cache, finished sets are taken from it and each new set is stored as soon as it is
    read, so an interrupted run resumes. Gives each job's results, a list by set, and
    sets job.simulated to the count of sets that ran."""
    version()
    store = cache.Cache(cache_folder) if cache_folder else None
    results = [[None] * len(job.sets) for job in jobs]
    processes = Processes()
    sessions, owners = [], []
    for number, (job, folder) in enumerate(zip(jobs, folders)):
        folder = Path(folder)
        keys = [None] * len(job.sets)
        if store:
            # keys from a session folder's depth, so the deck's relative paths match
            (folder / "s0").mkdir(parents=True, exist_ok=True)
            keys = job_keys(job, folder / "s0")
        todo = []
        for index, key in enumerate(keys):
            hit = cached(store, key, job, index)
            if hit is not None:
                hit = unpacked(hit, job)
            if hit is not None and (not job.fields or set(hit) == set(job.fields)):
                results[number][index] = hit
            else:
                todo.append(index)
        job.simulated = len(todo)

        def deliver(index, arrays, number=number, keys=keys):
            results[number][index] = arrays
            if store:
                store.put(keys[index], packed(arrays))

        parts = -(-len(todo) // session_sets) if session_sets else min(len(todo), 1)
        for part in range(parts):
            sessions.append(_Session(job, todo[part::parts], folder / f"s{part}", processes,
                                     deliver))
            owners.append(job)
    for job in jobs:
        job.times = []
    if sessions:
        times = _run_sessions(sessions, processes, min(count or workers(), len(sessions)))
        for job, spent in zip(owners, times):
            job.times.append(spent)
    return results


def _run_sessions(sessions, processes, count):
    pool = ThreadPoolExecutor(max_workers=max(count, 1))
    try:
        futures = [pool.submit(session.run) for session in sessions]

        # Wait in short slices, because a main thread blocked on a lock would not
        # see Ctrl-C until a session ends.
        pending = futures
        while pending:
            done, pending = wait(pending, timeout=POLL, return_when=FIRST_EXCEPTION)
            for future in done:
                future.result()
    except BaseException:
        processes.stop()
        raise
    finally:
        pool.shutdown(cancel_futures=True)
    return [future.result() for future in futures]


def timed(label, start):
    print(f"  {label} ({time.monotonic() - start:.1f} s)", flush=True)


def bare_loop(job, folder):
    """The job's sets in one plain ngspice session: alterparam, reset and the
    analyses, with nothing written, read or cached."""
    version()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    control = []
    for values in job.sets:
        control += [f"alterparam {name} = {value!r}" for name, value in sorted(values.items())]
        control.append("reset")
        for step in job.steps:
            control += step.commands
            control.append("destroy all")
    deck = _write_deck(job, control, folder, "bare.cir")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}", deck,
                              "\n".join((done.stdout + done.stderr).splitlines()[-15:]))
