import os
from pathlib import Path

import pytest

from lutrim.config import ROOT


@pytest.fixture(scope="session")
def flow_build():
    """The build that make check's flow has just written."""
    build = Path(os.environ.get("LUTRIM_FLOW_BUILD", ROOT / "build")) / "sky130"
    if not (build / "bank.json").is_file():
        pytest.fail(f"no flow build in {build}; run lutrim run --kit sky130 first")
    return build
