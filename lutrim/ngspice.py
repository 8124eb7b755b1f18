import hashlib
import io
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from lutrim.errors import LutrimError

PREAMBLE = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
ERROR_LINE = re.compile(r"(^|\s)(error|fatal)\b|\bnot found\b|too small|singular matrix|"
                        r"no convergence|unknown (parameter|subckt|model)|"
                        r"could not find|cannot (open|find)", re.IGNORECASE)


class SimulationError(LutrimError):
    def __init__(self, message, deck=None, log_tail=""):
        text = message
        if deck:
            text += f"\n  deck: {deck}"
        if log_tail:
            text += "\n  last lines of the log:\n    " + "\n    ".join(log_tail.splitlines())
        super().__init__(text)
        self.deck = deck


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


def _strip(token):
    return token.strip().strip('"').strip("'")


@lru_cache(maxsize=512)
def _file_digest(path, mtime_ns, size):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def file_digest(path):
    stat = os.stat(path)
    return _file_digest(str(path), stat.st_mtime_ns, stat.st_size)


def _section(lines, name):
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".lib" and len(words) == 2 and words[1].lower() == name.lower():
            inside = True
            continue
        if head == ".endl" and inside:
            return
        if inside:
            yield line


def opened_files(text, base, section=None, seen=None):
    """Every file that ngspice opens for a deck, following .include and .lib."""
    seen = {} if seen is None else seen
    lines = text.splitlines()
    if section is not None:
        lines = list(_section(lines, section))
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head in (".include", ".inc") and len(words) >= 2:
            target, sub = _strip(words[1]), None
        elif head == ".lib" and len(words) >= 3:
            target, sub = _strip(words[1]), words[2]
        else:
            continue
        path = Path(target)
        if not path.is_absolute():
            path = Path(base) / path
        key = (target, sub)
        if key in seen:
            continue
        if not path.is_file():
            raise SimulationError(f"the deck opens {path}, which is missing")
        seen[key] = file_digest(path)
        opened_files(path.read_text(errors="replace"), path.parent, sub, seen)
    return seen


def spiceinit_files(spiceinit):
    found = {}
    for line in spiceinit.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == "osdi":
            path = Path(_strip(words[1]))
            if not path.is_file():
                raise SimulationError(f".spiceinit loads {path}, which is missing")
            found[(str(path), None)] = file_digest(path)
    return found


def set_block(index, values, steps):
    lines = [f"alterparam {name} = {value!r}" for name, value in sorted(values.items())]
    lines.append("reset")
    for step in steps:
        lines += step.commands
        lines.append(f"wrdata s{index}_{step.name}.dat " + " ".join(step.vectors))
        lines.append("destroy all")
    return lines


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / key[:2] / f"{key}.npz"

    def get(self, key):
        path = self.path(key)
        if not path.is_file():
            return None
        blob = path.read_bytes()
        head, _, payload = blob.partition(b"\n")
        if hashlib.sha256(payload).hexdigest().encode() != head:
            path.unlink()
            return None
        with np.load(io.BytesIO(payload)) as data:
            return {name: data[name] for name in data.files}

    def put(self, key, arrays):
        buffer = io.BytesIO()
        np.savez(buffer, **arrays)
        payload = buffer.getvalue()
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_bytes(hashlib.sha256(payload).hexdigest().encode() + b"\n" + payload)
        tmp.replace(path)


def job_keys(job, base):
    digests = opened_files(job.text(base), base)
    digests.update(spiceinit_files(job.spiceinit))
    common = hashlib.sha256()
    deck = job.text(base)
    for part in (version(), job.spiceinit, deck, "\n".join(PREAMBLE)):
        common.update(part.encode())
        common.update(b"\0")
    for name, digest in sorted(digests.items(), key=str):
        common.update(f"{name[0]}|{name[1]}|{digest}\n".encode())
    keys = []
    for values in job.sets:
        key = common.copy()
        key.update("\n".join(set_block("SET", values, job.steps)).encode())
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


def _session(job, indices, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("s*_*.dat"):
        old.unlink()
    control = [".control", *PREAMBLE]
    for index in indices:
        control += set_block(index, job.sets[index], job.steps)
    control += ["quit", ".endc"]
    deck_text = job.text(folder).rstrip()
    if not deck_text.lower().endswith(".end"):
        raise SimulationError("a deck must end with .end")
    deck_text = deck_text[:-4].rstrip() + "\n\n" + "\n".join(control) + "\n.end\n"
    deck = folder / "session.cir"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(job.spiceinit)
    log = folder / "ngspice.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env).returncode
    text = log.read_text(errors="replace")
    tail = "\n".join(text.splitlines()[-15:])
    if code != 0:
        raise SimulationError(f"ngspice exited with {code}", deck, tail)
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SimulationError(f"ngspice reported: {line.strip()}", deck, tail)

    results, stamps = {}, []
    for index in indices:
        arrays = {}
        for step in job.steps:
            path = folder / f"s{index}_{step.name}.dat"
            try:
                arrays[step.name] = read_table(path, step)
            except ValueError as exc:
                raise SimulationError(str(exc), deck, tail) from None
            stamp = path.stat().st_mtime_ns
        stamps.append(stamp)
        results[index] = arrays
    times = np.diff(np.array(stamps, dtype=float)) * 1e-9
    return results, times


def workers():
    value = os.environ.get("LUTRIM_JOBS")
    if value is None:
        return os.cpu_count() or 1
    if not value.isdigit() or int(value) < 1:
        raise LutrimError(f"LUTRIM_JOBS must be a positive whole number, not {value!r}")
    return int(value)


def run(job, folder, cache_folder, count=None):
    """Results of every set of a job, each a dict of step name to table."""
    folder = Path(folder)
    cache = Cache(cache_folder) if cache_folder else None
    (folder / "w0").mkdir(parents=True, exist_ok=True)
    keys = job_keys(job, folder / "w0") if cache else [None] * len(job.sets)
    results = [None] * len(job.sets)
    todo = []
    for index, key in enumerate(keys):
        hit = cache.get(key) if cache else None
        if hit is not None and set(hit) == {s.name for s in job.steps}:
            results[index] = hit
        else:
            todo.append(index)

    job.times = []
    if todo:
        count = min(count or workers(), len(todo))
        chunks = [todo[k::count] for k in range(count)]
        chunks = [sorted(c) for c in chunks if c]
        with ThreadPoolExecutor(max_workers=len(chunks)) as pool:
            futures = [pool.submit(_session, job, chunk, folder / f"w{n}")
                       for n, chunk in enumerate(chunks)]
            for future in futures:
                found, times = future.result()
                job.times.append(times)
                for index, arrays in found.items():
                    results[index] = arrays
                    if cache:
                        cache.put(keys[index], arrays)
    return results, len(todo)


def timed(label, start):
    print(f"  {label} ({time.monotonic() - start:.1f} s)", flush=True)


def bare_loop(job, folder):
    """The job's sets in one plain ngspice session: alterparam, reset and the
    analyses, with nothing written, read or cached."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    control = [".control"]
    for values in job.sets:
        control += [f"alterparam {name} = {value!r}" for name, value in sorted(values.items())]
        control.append("reset")
        for step in job.steps:
            control += step.commands
            control.append("destroy all")
    control += ["quit", ".endc"]
    text = job.text(folder).rstrip()[:-4].rstrip() + "\n\n" + "\n".join(control) + "\n.end\n"
    deck = folder / "bare.cir"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(job.spiceinit)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, env=env)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}", deck,
                              "\n".join((done.stdout + done.stderr).splitlines()[-15:]))
