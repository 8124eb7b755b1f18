"""Cell netlists for the tests, extracted once into a folder of their own."""
import shutil

import pytest

from lutrim.cells import netlists


def extract(config, folder, cells):
    """The extracted netlists of some cells at every corner, in folder's build."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("LUTRIM_BUILD", str(folder))
        netlists.write(config, cells)
    return folder / "sky130"


def copy_netlists(source, build):
    for name in ("extracted", "cells"):
        shutil.copytree(source / name, build / "sky130" / name, dirs_exist_ok=True)
