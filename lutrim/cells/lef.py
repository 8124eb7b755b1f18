"""Cell area from the kit's LEF: the SIZE of the cell's MACRO."""

import os
import re
from pathlib import Path

from lutrim.errors import KitError

LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def default_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LEF


def area(cell_name, lef_path=None):
    """Width times height of the cell's MACRO, in um2."""
    path = Path(lef_path) if lef_path is not None else default_path()
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise KitError(f"LEF {path} is missing") from None
    except OSError as exc:
        raise KitError(f"LEF {path} cannot be read: {exc}") from None

    # macro block only
    name = re.escape(cell_name)
    block = re.search(rf"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if block is None:
        raise KitError(f"LEF {path} has no MACRO {cell_name}")
    size = re.search(rf"^\s*SIZE\s+{NUMBER}\s+BY\s+{NUMBER}\s*;", block.group(1), re.MULTILINE)
    if size is None:
        raise KitError(f"LEF {path}: MACRO {cell_name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)
