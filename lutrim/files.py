import contextlib
import hashlib
import json
import os
import subprocess
import sys
import zipfile
from pathlib import Path

import numpy as np

from lutrim.errors import DataError


def read_json(path, what="file", hint=""):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise DataError(f"{what} {path} is missing{hint}") from None
    except json.JSONDecodeError as exc:
        raise DataError(f"{what} {path}: {exc}") from None


def read_npz(path, keys, what="file", hint=""):
    try:
        with np.load(path, allow_pickle=False) as data:
            missing = [k for k in keys if k not in data.files]
            if missing:
                raise DataError(f"{what} {path} lacks {', '.join(missing)}")
            return {k: data[k] for k in data.files}
    except FileNotFoundError:
        raise DataError(f"{what} {path} is missing{hint}") from None
    except (ValueError, OSError, EOFError, zipfile.BadZipFile) as exc:
        raise DataError(f"{what} {path} cannot be read: {exc}") from None


def made_by():
    """The command and commit of this run, for the files it writes."""
    command = "lutrim " + " ".join(sys.argv[1:])
    if "LUTRIM_JOBS" in os.environ:
        command = f"LUTRIM_JOBS={os.environ['LUTRIM_JOBS']} {command}"
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
        if dirty:
            commit += " with uncommitted changes"
    except (subprocess.CalledProcessError, FileNotFoundError):
        commit = "outside a git checkout"
    return {"command": command, "commit": commit}


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def check_digest(summary, key, path, what):
    """A summary must belong to the data file beside it."""
    recorded = summary.get(key) if isinstance(summary, dict) else None
    if not isinstance(recorded, str):
        raise DataError(f"{what} records no digest of {Path(path).name}")
    try:
        found = digest(path)
    except FileNotFoundError:
        raise DataError(f"{path} is missing beside its {what}") from None
    if found != recorded:
        raise DataError(f"{path} does not belong to its {what} (digest differs); "
                        f"run the stage again")


@contextlib.contextmanager
def writing(folder):
    """An error of the file system as one line that names the folder."""
    try:
        yield
    except OSError as error:
        raise DataError(f"folder {folder} cannot be written: {error.strerror or error}") \
            from None


def swap_in(fresh, folder, old):
    """Put the folder fresh in folder's place. An earlier folder is moved aside to old,
    for the caller to remove, rather than emptied, so folder is never half made. A
    failed or interrupted swap puts the earlier folder back."""
    try:
        if folder.exists():
            os.rename(folder, old)
        os.rename(fresh, folder)
    except BaseException as error:
        if old.exists() and not folder.exists():
            os.rename(old, folder)
        if isinstance(error, OSError):
            raise DataError(f"folder {folder} cannot be replaced by {fresh}: "
                            f"{error.strerror or error}") from None
        raise


class Outputs:
    """A stage's files, written under temporary names and renamed as a set when the
    stage ends, so an interrupt or a failure leaves the previous set whole."""

    def __init__(self):
        self.pairs = []
        self.removals = []

    def temp(self, path):
        """The temporary name of a file of the set. The name is tried once, so a folder
        that cannot be written fails here with its name and not in the writer's call."""
        path = Path(path)
        part = path.with_name(f"{path.stem}.part{path.suffix}")
        with writing(path.parent):
            path.parent.mkdir(parents=True, exist_ok=True)
            part.touch()
            part.unlink()
        self.pairs.append((part, path))
        return part

    def write_text(self, path, text):
        part = self.temp(path)
        with writing(part.parent):
            part.write_text(text)
        return part

    def remove(self, path):
        """A file of an earlier run that this set replaces by nothing."""
        self.removals.append(Path(path))

    def commit(self):
        for part, path in self.pairs:
            if not part.is_file():
                raise DataError(f"{part} was never written")
        # summaries last, so a partial rename leaves a summary whose digest fails
        for path in self.removals:
            with writing(path.parent):
                path.unlink(missing_ok=True)
        for part, path in sorted(self.pairs, key=lambda pair: pair[1].suffix == ".json"):
            with writing(path.parent):
                part.replace(path)
        self.pairs, self.removals = [], []

    def discard(self):
        for part, _ in self.pairs:
            with contextlib.suppress(OSError):
                part.unlink()
        self.pairs, self.removals = [], []

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.commit()
        else:
            self.discard()
        return False
