import re
from pathlib import Path

from lutrim.errors import DataError

# An accuracy gate must fail CI when missed, so the list may never hold one.
GATES = re.compile(r"kit[ _-]?median|held[ _-]?out|unseen|between[ _-]?points?|"
                   r"path[ _-]?delay|timed[ _-]?paths?|:arcs\b|:reference\b", re.IGNORECASE)
KEY = re.compile(r"^[A-Za-z0-9_*.\-]+(:[A-Za-z0-9_*.\-/]+)+$")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"pending list {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise DataError(f"{path}:{number}: a row is a KEY and a reason, not {line!r}")
        rows.append((number, parts[0], parts[1].strip()))
    return rows


def gate_rows(rows):
    return [(number, key, reason) for number, key, reason in rows
            if GATES.search(key) or GATES.search(reason)]


def check(path):
    rows = read(path)
    bad = gate_rows(rows)
    if bad:
        lines = "\n".join(f"  line {n}: {k}  {r}" for n, k, r in bad)
        raise DataError(f"{path} names an accuracy gate, which may never be pending:\n{lines}")
    return rows
