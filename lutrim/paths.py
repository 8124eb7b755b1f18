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


def reference(kit):
    """The hidden reference card and its record. Only the targets stage writes here,
    and no fitting stage reads it."""
    return build(kit) / "reference"
