import contextlib
import hashlib
import io
import os
import threading
from functools import lru_cache
from pathlib import Path

import numpy as np

from lutrim.errors import DataError, SimulationError


def _strip(token):
    return token.strip().strip('"').strip("'")


@lru_cache(maxsize=512)
def _file_digest(path, inode, size, mtime_ns, ctime_ns):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def file_digest(path):
    # The memo is keyed on ctime too, because a same-size edit can be given its old
    # mtime back with utime, and nothing can set ctime back.
    stat = os.stat(path)
    return _file_digest(str(path), stat.st_ino, stat.st_size, stat.st_mtime_ns,
                        stat.st_ctime_ns)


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


def common_hash(texts, files):
    """A SHA-256 of texts and of file digests, for each set of a job to extend."""
    common = hashlib.sha256()
    for text in texts:
        common.update(text.encode())
        common.update(b"\0")
    for name, digest in sorted(files.items(), key=str):
        common.update(f"{name[0]}|{name[1]}|{digest}\n".encode())
    return common


class Cache:
    """Tables of finished sets, one npz file a key behind a checksum line."""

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
            path.unlink(missing_ok=True)
            return None
        with np.load(io.BytesIO(payload)) as data:
            return {name: data[name] for name in data.files}

    def put(self, key, arrays):
        buffer = io.BytesIO()
        np.savez(buffer, **arrays)
        payload = buffer.getvalue()
        path = self.path(key)
        tmp = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            tmp.write_bytes(hashlib.sha256(payload).hexdigest().encode() + b"\n" + payload)
            tmp.replace(path)
        except OSError as error:
            with contextlib.suppress(OSError):
                tmp.unlink()
            raise DataError(f"cache folder {self.folder} cannot be written: "
                            f"{error.strerror or error}") from None
