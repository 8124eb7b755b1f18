import hashlib
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lutrim.cells.logic import Function
from lutrim.errors import ConfigError

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ROOT / "configs"


class Kind:
    """What a configuration value must be: its wording in a message and its test."""

    def __init__(self, text, test):
        self.text, self.test = text, test

    def problem(self, value):
        """None, or (suffix of the key, what it must be, the value that is not)."""
        return None if self.test(value) else ("", self.text, value)


class ListOf(Kind):
    def __init__(self, item, text):
        super().__init__(text, lambda value: isinstance(value, list))
        self.item = item

    def problem(self, value):
        if not self.test(value):
            return "", self.text, value
        bad = [item for item in value if not self.item.test(item)]
        return ("", f"{self.item.text} in every entry", bad[0]) if bad else None


class TableOf(Kind):
    def __init__(self, item, text):
        super().__init__(text, lambda value: isinstance(value, dict))
        self.item = item

    def problem(self, value):
        if not self.test(value):
            return "", self.text, value
        bad = [key for key, item in value.items() if not self.item.test(item)]
        return (f".{bad[0]}", self.item.text, value[bad[0]]) if bad else None


def _is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _is_whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def number(text, test=lambda value: True):
    return Kind(text, lambda value: _is_number(value) and test(value))


def whole(text, test=lambda value: True):
    return Kind(text, lambda value: _is_whole(value) and test(value))


def one_of(*choices):
    return Kind(f"one of {', '.join(choices)}", lambda value: value in choices)


TEXT = Kind("text", lambda value: isinstance(value, str))
TABLE = Kind("a table", lambda value: isinstance(value, dict))
NUMBER = number("a number")
POSITIVE = number("a positive number", lambda v: v > 0)
AT_LEAST_0 = number("a number of at least 0", lambda v: v >= 0)
COUNT = whole("a positive whole number", lambda v: v >= 1)
SEED = whole("a whole number of at least 0", lambda v: v >= 0)
POINTS = whole("a whole number of at least 2", lambda v: v >= 2)
NUMBERS = ListOf(NUMBER, "a list of numbers")
TEXTS = ListOf(TEXT, "a list of text")

# every key of a section and the kind of its value; None where load checks it itself
SCHEMA = {
    "kit": {"name": TEXT, "pdk": TEXT, "lib": TEXT, "section": TEXT, "models": TEXT,
            "temp": NUMBER, "vdd": POSITIVE},
    "devices": None,
    "geometries": None,
    "split": {"held_out": TEXTS},
    "bias": {"sweep_start": NUMBER, "sweep_stop": NUMBER, "sweep_step": NUMBER,
             "output_vgs": NUMBERS, "output_vbs": NUMBER, "transfer_vds": NUMBERS,
             "transfer_vbs": NUMBERS},
    "parameters": None,
    "reference": {"seed": SEED, "middle": number("a number in (0, 1]", lambda v: 0 < v <= 1)},
    "scoring": {"output_floor": number("a number in [0, 1)", lambda v: 0 <= v < 1)},
    "screening": {"step": number("a number above 1", lambda v: v > 1), "threshold": POSITIVE,
                  "bound_cap": number("a number in (0, 1)", lambda v: 0 < v < 1),
                  "bound_move": POSITIVE},
    "surrogate": {"hidden": ListOf(COUNT, "a list of positive whole numbers"),
                  "activation": one_of("identity", "logistic", "tanh", "relu"),
                  "iterations": COUNT, "tol": POSITIVE, "components": COUNT, "seed": SEED,
                  "check_samples": COUNT},
    "fit": {"starts": COUNT, "separation": TableOf(AT_LEAST_0, "a table of numbers by set name"),
            "jacobian_step": number("a number in (0, 0.5)", lambda v: 0 < v < 0.5),
            "max_evaluations": COUNT, "regression_rrms": AT_LEAST_0,
            "regression_ratio": number("a number of at least 1", lambda v: v >= 1)},
    "profiles": None,
    "cells": {"library": TEXT, "liberty": TEXT, "lef": TEXT, "start_points": POINTS,
              "most_points": POINTS, "check_pct": POSITIVE, "check_ps": POSITIVE,
              "settle_ns": None, "step_ps": None, "ci_sample": TEXTS, "functions": TABLE,
              "sequential": TABLE},
}
DEVICE_KEYS = {"model": TEXT, "polarity": None, "flavour": None}
GEOMETRY_KEYS = {"w", "l"}
PROFILE_KEYS = {"bank_samples": COUNT, "bank_seed": SEED}
PROFILE_OPTIONAL = {"extends": TEXT}
FUNCTION_KEYS = {"output": TEXT, "function": TEXT}
FLOP_KEYS = {"clocked_on": TEXT, "next_state": TEXT, "clear": TEXT}
SEQUENTIAL_KEYS = {"separation_ns": NUMBERS, "widest_ns": POSITIVE, "most_steps": COUNT,
                   "degrade_pct": POSITIVE, "load": POSITIVE, "quiet_ns": POSITIVE,
                   "data_transition": POSITIVE, "bracket_ns": POSITIVE, "step_ps": POSITIVE,
                   "level": number("a number in (0, 0.5)", lambda v: 0 < v < 0.5)}
PIN = re.compile(r"[A-Za-z_]\w*")

# what the targets depend on, so a stage can tell whether they were made for it
TARGET_PARTS = ("kit", "devices", "geometries", "split", "bias", "reference", "scoring",
                "parameters.seven")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    flavour: str


@dataclass(frozen=True)
class Geometry:
    name: str
    w: float
    l: float


@dataclass
class Config:
    path: Path
    raw: dict
    kit: str
    devices: list
    geometries: list
    held_out: list
    bounds: dict

    @property
    def training(self):
        return [g for g in self.geometries if g.name not in self.held_out]

    def geometry(self, name):
        for g in self.geometries:
            if g.name == name:
                return g
        raise ConfigError(f"{self.path.name}: no geometry named {name}")

    def profile(self, name):
        profiles = self.raw["profiles"]
        if name not in profiles:
            raise ConfigError(f"{self.path.name}: no profile named {name} "
                              f"(have {', '.join(sorted(profiles))})")
        return profiles[name]

    def section(self, name):
        if name not in self.raw:
            raise ConfigError(f"{self.path.name}: section [{name}] is missing")
        return self.raw[name]

    def digest(self, parts=TARGET_PARTS):
        """SHA-256 of the named sections (a dotted name is a subsection)."""
        chosen = {}
        for part in parts:
            table = self.raw
            for key in part.split("."):
                table = table[key]
            chosen[part] = table
        return hashlib.sha256(json.dumps(chosen, sort_keys=True).encode()).hexdigest()


def _require(table, keys, where, path):
    missing = sorted(set(keys) - set(table))
    if missing:
        raise ConfigError(f"{path.name}: [{where}] lacks {', '.join(missing)}")


def _known(table, keys, where, path):
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise ConfigError(f"{path.name}: unknown key {', '.join(unknown)} in [{where}]")


def _table(value, where, path):
    if not isinstance(value, dict):
        raise ConfigError(f"{path.name}: [{where}] must be a table, not {value!r}")


def _kinds(table, kinds, where, path):
    """Every value of the table against its kind, in one line for the first that fails."""
    for key, kind in kinds.items():
        problem = kind.problem(table[key]) if kind and key in table else None
        if problem:
            suffix, text, value = problem
            raise ConfigError(f"{path.name}: {where}.{key}{suffix} must be {text}, "
                              f"not {value!r}")


def _number(value, where, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{path.name}: {where} must be a number, not {value!r}")
    return float(value)


def _range(pair, where, path):
    """A [lowest, highest] pair of positive numbers, which may be equal."""
    if not (isinstance(pair, list) and len(pair) == 2):
        raise ConfigError(f"{path.name}: {where} must be [lowest, highest], not {pair!r}")
    for value in pair:
        if not POSITIVE.test(value):
            raise ConfigError(f"{path.name}: {where} must hold positive numbers, not {value!r}")
    if pair[0] > pair[1]:
        raise ConfigError(f"{path.name}: {where} lowest {pair[0]} is above highest {pair[1]}")


def _flop(table, where, path):
    """A flop: its output names the state IQ, it is clocked on one pin, its next state is
    a function and it is cleared by one pin held low."""
    _require(table, FLOP_KEYS, where, path)
    if table["function"].strip() != "IQ":
        raise ConfigError(f"{path.name}: {where} function of a flop is its state IQ, "
                          f"not {table['function']!r}")
    if not PIN.fullmatch(table["clocked_on"].strip()):
        raise ConfigError(f"{path.name}: {where} clocked_on must be one pin, not "
                          f"{table['clocked_on']!r}")
    if not re.fullmatch(r"\s*!\s*[A-Za-z_]\w*\s*", table["clear"]):
        raise ConfigError(f"{path.name}: {where} clear must be one pin held low, such as "
                          f"!RESET_B, not {table['clear']!r}")
    try:
        Function(table["next_state"])
    except ConfigError as error:
        raise ConfigError(f"{path.name}: {where} next_state {error}") from None
    if not PIN.fullmatch(table["next_state"].strip()):
        raise ConfigError(f"{path.name}: {where} next_state must be one pin, not "
                          f"{table['next_state']!r}")


def load(kit, path=None):
    path = Path(path) if path else CONFIGS / f"{kit}.toml"
    if not path.is_file():
        known = sorted(p.stem for p in CONFIGS.glob("*.toml"))
        raise ConfigError(f"unknown kit {kit!r}: no {path} (kits: {', '.join(known)})")
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise ConfigError(f"{path.name}: {exc}") from None

    _known(raw, SCHEMA, "top level", path)
    for section, keys in SCHEMA.items():
        if section not in raw:
            raise ConfigError(f"{path.name}: section [{section}] is missing")
        _table(raw[section], section, path)
        if keys is not None:
            _known(raw[section], keys, section, path)
            _require(raw[section], keys, section, path)
            _kinds(raw[section], keys, section, path)
    if raw["kit"]["name"] != kit:
        raise ConfigError(f"{path.name}: [kit] name is {raw['kit']['name']!r}, not {kit!r}")

    devices = []
    for name, table in raw["devices"].items():
        _table(table, f"devices.{name}", path)
        _known(table, DEVICE_KEYS, f"devices.{name}", path)
        _require(table, DEVICE_KEYS, f"devices.{name}", path)
        _kinds(table, DEVICE_KEYS, f"devices.{name}", path)
        if table["polarity"] not in ("n", "p"):
            raise ConfigError(f"{path.name}: devices.{name} polarity must be n or p")
        if table["flavour"] not in ("standard", "high_threshold"):
            raise ConfigError(f"{path.name}: devices.{name} flavour must be standard "
                              f"or high_threshold")
        devices.append(Device(name, table["model"], table["polarity"], table["flavour"]))

    geometries = []
    for name, table in raw["geometries"].items():
        _table(table, f"geometries.{name}", path)
        _known(table, GEOMETRY_KEYS, f"geometries.{name}", path)
        _require(table, GEOMETRY_KEYS, f"geometries.{name}", path)
        w = _number(table["w"], f"geometries.{name}.w", path)
        l = _number(table["l"], f"geometries.{name}.l", path)
        if w <= 0 or l <= 0:
            raise ConfigError(f"{path.name}: geometries.{name} needs positive W and L")
        geometries.append(Geometry(name, w, l))

    held_out = list(raw["split"]["held_out"])
    for name in held_out:
        if name not in raw["geometries"]:
            raise ConfigError(f"{path.name}: held-out geometry {name} is not defined")

    bounds = {}
    for set_name, table in raw["parameters"].items():
        _table(table, f"parameters.{set_name}", path)
        bounds[set_name] = {}
        for param, pair in table.items():
            if not (isinstance(pair, list) and len(pair) == 2):
                raise ConfigError(f"{path.name}: parameters.{set_name}.{param} must be "
                                  f"[lower, upper]")
            low, high = (_number(v, f"parameters.{set_name}.{param}", path) for v in pair)
            if not 0 < low < 1 < high:
                raise ConfigError(f"{path.name}: parameters.{set_name}.{param} bounds "
                                  f"must hold 1 strictly inside")
            bounds[set_name][param] = (low, high)
    if "seven" not in bounds:
        raise ConfigError(f"{path.name}: [parameters.seven] is missing")

    bias = raw["bias"]
    if len(bias["transfer_vds"]) != len(bias["transfer_vbs"]):
        raise ConfigError(f"{path.name}: transfer_vds and transfer_vbs differ in length")
    for key in ("output_vgs", "transfer_vds", "transfer_vbs"):
        for value in bias[key]:
            if value < 0:
                raise ConfigError(f"{path.name}: bias.{key} holds magnitudes, "
                                  f"{value} is negative")

    for name, table in raw["profiles"].items():
        _table(table, f"profiles.{name}", path)
        _known(table, PROFILE_KEYS | PROFILE_OPTIONAL, f"profiles.{name}", path)
        _require(table, PROFILE_KEYS, f"profiles.{name}", path)
        _kinds(table, PROFILE_KEYS | PROFILE_OPTIONAL, f"profiles.{name}", path)
    for name, table in raw["profiles"].items():
        base = table.get("extends")
        if base is not None:
            if base not in raw["profiles"] or "extends" in raw["profiles"][base]:
                raise ConfigError(f"{path.name}: profiles.{name} extends {base!r}, which is "
                                  f"no profile of its own")
            if raw["profiles"][base]["bank_samples"] >= table["bank_samples"]:
                raise ConfigError(f"{path.name}: profiles.{name} must hold more samples "
                                  f"than {base}")

    cells = raw["cells"]
    for name, table in cells["functions"].items():
        where = f"cells.functions.{name}"
        _table(table, where, path)
        _known(table, FUNCTION_KEYS | FLOP_KEYS, where, path)
        _require(table, FUNCTION_KEYS, where, path)
        _kinds(table, FUNCTION_KEYS | FLOP_KEYS, where, path)
        if any(key in table for key in FLOP_KEYS):
            _flop(table, where, path)
            continue
        try:
            Function(table["function"])
        except ConfigError as error:
            raise ConfigError(f"{path.name}: {where} {error}") from None
    sequential = cells["sequential"]
    _known(sequential, SEQUENTIAL_KEYS, "cells.sequential", path)
    _require(sequential, SEQUENTIAL_KEYS, "cells.sequential", path)
    _kinds(sequential, SEQUENTIAL_KEYS, "cells.sequential", path)
    low, high = (sequential["separation_ns"] + [None, None])[:2]
    if len(sequential["separation_ns"]) != 2 or not low < 0 < high:
        raise ConfigError(f"{path.name}: cells.sequential.separation_ns must be [lowest, "
                          f"highest] with 0 between them, not {sequential['separation_ns']!r}")
    for name in cells["ci_sample"]:
        if name not in cells["functions"]:
            raise ConfigError(f"{path.name}: cells.ci_sample names {name}, which has no function")
    if cells["most_points"] < cells["start_points"]:
        raise ConfigError(f"{path.name}: cells.most_points is {cells['most_points']}, below "
                          f"cells.start_points {cells['start_points']}")
    for key in ("settle_ns", "step_ps"):
        _range(cells[key], f"cells.{key}", path)

    return Config(path, raw, kit, devices, geometries, held_out, bounds)
