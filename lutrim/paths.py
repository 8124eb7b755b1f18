import os
from pathlib import Path


def build(kit):
    return Path(os.environ.get("LUTRIM_BUILD", "build")) / kit


def cache():
    return Path(os.environ.get("LUTRIM_BUILD", "build")) / "cache"


def cards(kit):
    return build(kit) / "cards"


def runs(kit, stage):
    return build(kit) / "runs" / stage


def committed_fit(kit):
    """The selected multipliers that make report commits, from which alone the fit card
    is written."""
    from lutrim.config import ROOT
    return ROOT / "reports" / f"{kit}_fit.json"


def reference(kit):
    """The hidden reference card and its record. Only the targets stage writes here,
    and no fitting stage reads it."""
    return build(kit) / "reference"
