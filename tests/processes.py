import os
from pathlib import Path


def ngspice_children(parent=None):
    """Process numbers of the ngspice processes whose parent is the given process (by
    default this one)."""
    parent = os.getpid() if parent is None else parent
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        if name == "ngspice" and int(stat[stat.rindex(")") + 1:].split()[1]) == parent:
            found.append(entry.name)
    return found
