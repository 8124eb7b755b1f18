"""The cells report: fit against ref, a point run again, tt against the kit, grids, coverage."""
import csv
import math
from pathlib import Path
from string import Template

import numpy as np

from lutrim import paths
from lutrim.cells import grid, liberty, netlists
from lutrim.cells.char import TABLES, record_file
from lutrim.config import ROOT
from lutrim.errors import DataError
from lutrim.files import Outputs, digest, made_by, read_json
from lutrim.kits import adapter
from lutrim.ngspice import Job, run_jobs

DECK = ROOT / "decks" / "fit_ref_point.sp"
CORNERS = netlists.CORNERS
QUANTITIES = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition")}
SLEWS = QUANTITIES["slew"]
CSV_HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
FIGURE = "kit_median_error_tt_extracted_pct"
STATUSES = ("passed", "missed")

# records of the CI sample, which the report cannot use
UNCHECKED = ("so it was made on the committed libraries' grids without a centre check; "
             "make libs writes the records that this report reads")

# the point run again with both cards, at the middle of ref's grid
POINT_CELL, POINT_ARC = "buf_1", "A_positive_unate"

# the kit's thresholds, as shares of the supply
DELAY_LEVEL, SLEW_LOW, SLEW_HIGH = 0.5, 0.2, 0.8

START_NS = 0.1
STEP_PS = 1.0


# where the inputs are

def signoff_folder(config):
    return paths.build(config.kit).parent / "signoff" / Path(netlists.CONFIGURATION).stem


def libs_folder(config):
    return ROOT / "libs" / config.kit


def short(name):
    return name.split("__", 1)[-1]


# records

def state_of(when, where):
    """The side state that a when condition such as A1&!S names, as pin to level."""
    if not isinstance(when, str):
        raise DataError(f"{where} is not text: {when!r}")
    if not liberty.WHEN.fullmatch(when):
        raise DataError(f"{where} {when!r} is not a conjunction of pins, each PIN or !PIN")
    pairs = liberty.literals(when)
    state = {pin: int(level) for pin, level in pairs}
    if len(state) != len(pairs):
        raise DataError(f"{where} {when!r} names a pin more than once")
    return state


def check_state(state, pin, where):
    if not isinstance(state, dict):
        raise DataError(f"{where} is not a mapping")
    for other, level in state.items():
        if not isinstance(other, str) or other == pin:
            raise DataError(f"{where} holds pin {other!r}")
        if isinstance(level, bool) or level not in (0, 1):
            raise DataError(f"{where} gives {other} the level {level!r}, not 0 or 1")
    return state


def check_centre(entry, where, states):
    """A centre of the check; its group is default or the when of one of the states."""
    group = liberty.field(entry, "group", where)
    if group != "default" and state_of(group, f"{where} group") not in states:
        raise DataError(f"{where} names group {group!r}, which is not a state of its arc")
    table = liberty.field(entry, "table", where)
    if table not in TABLES:
        raise DataError(f"{where} names table {table!r}")
    for key in ("transition", "load", "ngspice_ns", "interpolated_ns", "error_ps"):
        liberty.real(liberty.field(entry, key, where), f"{where} {key}")
    pct = liberty.field(entry, "error_pct", where)
    if isinstance(pct, bool) or not isinstance(pct, (int, float)) or math.isnan(pct):
        raise DataError(f"{where} error_pct is not a number: {pct!r}")


def check_tables(tables, index_1, index_2, where):
    liberty.arc_tables(tables, index_1, index_2, where, f"{where} tables")


def check_conditional(arc, states, index_1, index_2, where):
    entries = liberty.sequence(liberty.field(arc, "conditional", where),
                               f"{where} conditional")
    if entries and (len(states) < 2 or len(entries) != len(states)):
        raise DataError(f"{where} has {len(entries)} conditional groups for "
                        f"{len(states)} side states")
    seen = []
    for number, entry in enumerate(entries):
        place = f"{where} conditional {number}"
        when = liberty.field(entry, "when", place)
        place = f"{where} when {when!r}"
        state = check_state(liberty.field(entry, "state", place), arc["pin"], f"{place} state")
        if state_of(when, f"{place} when") != state:
            raise DataError(f"{place} holds state {state}, which the when does not name")
        if state not in states or state in seen:
            raise DataError(f"{place} is not one side state of the arc, once")
        seen.append(state)
        check_tables(liberty.field(entry, "tables", place), index_1, index_2, place)


def check_arc(arc, where):
    pin = liberty.field(arc, "pin", where)
    if not isinstance(pin, str):
        raise DataError(f"{where} pin is not text")
    if liberty.field(arc, "sense", where) not in liberty.SENSES:
        raise DataError(f"{where} has sense {arc['sense']!r}")
    status = liberty.field(arc, "status", where)
    if status == "unchecked":
        raise DataError(f"{where} has status 'unchecked', {UNCHECKED}")
    if status not in STATUSES:
        raise DataError(f"{where} has status {status!r}, not passed or missed")
    states = liberty.sequence(liberty.field(arc, "states", where), f"{where} states")
    if not states:
        raise DataError(f"{where} has no side states")
    for number, state in enumerate(states):
        check_state(state, pin, f"{where} state {number}")
    index_1 = liberty.index(liberty.field(arc, "index_1", where), f"{where} index_1")
    index_2 = liberty.index(liberty.field(arc, "index_2", where), f"{where} index_2")
    shape = (len(index_1), len(index_2))
    check_tables(liberty.field(arc, "tables", where), index_1, index_2, where)
    check_conditional(arc, states, index_1, index_2, where)
    rounds = liberty.sequence(liberty.field(arc, "rounds", where), f"{where} rounds")
    if not rounds:
        raise DataError(f"{where} has no rounds")
    for number, entry in enumerate(rounds, start=1):
        place = f"{where} round {number}"
        points = liberty.sequence(liberty.field(entry, "points", place), f"{place} points")
        if len(points) != 2 or not all(isinstance(p, int) and p >= 2 for p in points):
            raise DataError(f"{place} points are {points!r}")
        check_centre(liberty.field(entry, "worst", place), f"{place} worst", states)
        for added in liberty.sequence(liberty.field(entry, "added", place), f"{place} added"):
            if liberty.field(added, "axis", place) not in ("transition", "load"):
                raise DataError(f"{place} adds a point on axis {added['axis']!r}")
            liberty.real(liberty.field(added, "value", place), f"{place} added value")
            if not isinstance(liberty.field(added, "reason", place), str):
                raise DataError(f"{place} gives a reason that is not text")
    if rounds[-1]["points"] != list(shape):
        raise DataError(f"{where} last round has {rounds[-1]['points']} points, but the grid "
                        f"is {shape[0]} by {shape[1]}")


def check_record(record, corner, cell_name):
    for key in ("cell", "corner", "function", "output", "grids", "made_by", "arcs"):
        liberty.field(record, key, "record")
    if record["cell"] != cell_name or record["corner"] != corner:
        raise DataError(f"is for {record['cell']} at {record['corner']}, not {cell_name} "
                        f"at {corner}")
    if record["grids"] == "committed":
        raise DataError(f"has grids 'committed', {UNCHECKED}")
    if record["grids"] != "grown":
        raise DataError(f"has grids {record['grids']!r}, not grown")
    for key in ("command", "commit"):
        if not isinstance(liberty.field(record["made_by"], key, "made_by"), str):
            raise DataError(f"made_by {key} is not text")
    arcs = record["arcs"]
    if not isinstance(arcs, dict) or not arcs:
        raise DataError("has no arcs")
    for name, arc in arcs.items():
        check_arc(arc, f"arc {name}")

    # a cell is left out exactly when an arc missed
    missed = [name for name, arc in arcs.items() if arc["status"] == "missed"]
    if "left_out" not in record:
        if missed:
            raise DataError(f"arcs {', '.join(missed)} missed, but the record leaves no arc out")
        return record
    left = record["left_out"]
    named = liberty.sequence(liberty.field(left, "arcs", "left_out"), "left_out arcs")
    if not named or sorted(named) != sorted(missed):
        raise DataError(f"left_out names arcs {named!r}, but the arcs that missed are "
                        f"{missed!r}")
    check_centre(liberty.field(left, "worst", "left_out"), "left_out worst",
                 [state for name in named for state in arcs[name]["states"]])
    return record


def read_record(path, corner, cell_name):
    record = read_json(path, "characterisation record",
                       f"; run lutrim char --corner {corner} first")
    try:
        return check_record(record, corner, cell_name)
    except DataError as exc:
        raise DataError(f"characterisation record {path}: {exc}") from None


# fit against ref

def spread(values):
    """Median and worst (largest magnitude, sign kept) of some differences."""
    if not values:
        raise DataError("no differences to summarise")
    return {"median": float(np.median(values)), "worst": max(values, key=abs)}


def differences(ref_arc, fit_arc, tables):
    """fit - ref in ps and in % at every point of ref's grid, fit read by bilinear
    interpolation."""
    in_ps, in_pct = [], []
    for key in tables:
        for i, slew in enumerate(ref_arc["index_1"]):
            for j, load in enumerate(ref_arc["index_2"]):
                ref = ref_arc["tables"][key][i][j]
                fit = grid.bilinear(fit_arc["index_1"], fit_arc["index_2"],
                                    fit_arc["tables"][key], slew, load)
                if ref == 0:
                    raise DataError(f"{key} of ref is zero at ({slew} ns, {load} pF)")
                in_ps.append((fit - ref) * 1e3)
                in_pct.append((fit - ref) / abs(ref) * 100)
    return in_ps, in_pct


def compare(ref_arc, fit_arc):
    found = {}
    for quantity, tables in QUANTITIES.items():
        in_ps, in_pct = differences(ref_arc, fit_arc, tables)
        found[quantity] = {"ps": spread(in_ps), "pct": spread(in_pct),
                           "values": (in_ps, in_pct)}
    return found


def state_arcs(arc):
    """The conditional groups of an arc by their when, each as an arc on the arc's grid."""
    return {entry["when"]: {"index_1": arc["index_1"], "index_2": arc["index_2"],
                            "tables": entry["tables"]}
            for entry in arc["conditional"]}


def fit_against_ref(records):
    """One row for each arc's default group, followed by one for each of its states."""
    rows = []
    for cell_name in records["ref"]:
        ref, fit = records["ref"][cell_name], records["fit"][cell_name]
        if set(ref["arcs"]) != set(fit["arcs"]):
            raise DataError(f"{cell_name} has other arcs at ref than at fit")
        left_out = [c for c in ("ref", "fit") if "left_out" in records[c][cell_name]]
        for name, arc in ref["arcs"].items():
            row = {"cell": cell_name, "pin": arc["pin"], "sense": arc["sense"],
                   "left_out": left_out}
            rows.append({**row, "group": "default", **compare(arc, fit["arcs"][name])})
            ref_states, fit_states = state_arcs(arc), state_arcs(fit["arcs"][name])
            unmatched = sorted(set(ref_states) ^ set(fit_states))
            if unmatched:
                when = unmatched[0]
                there, absent = ("ref", "fit") if when in ref_states else ("fit", "ref")
                raise DataError(f"{cell_name} arc {name} has a group when {when!r} at "
                                f"{there} and none at {absent}")
            for when, state in ref_states.items():
                rows.append({**row, "group": when, **compare(state, fit_states[when])})
    return rows


# conditional groups

def state_excess(arc, entry):
    """How far the slew tables of one state lie above the default group's, point by point:
    the entries where they are larger and the largest excess in ps and in %."""
    larger, count, in_ps, in_pct = 0, 0, [], []
    for key in SLEWS:
        for i, (state_row, default_row) in enumerate(zip(entry["tables"][key],
                                                         arc["tables"][key])):
            for j, (state, default) in enumerate(zip(state_row, default_row)):
                count += 1
                if default <= 0:
                    raise DataError(f"{key}[{i}][{j}] of the default group is {default} ns")
                if state > default:
                    larger += 1
                    in_ps.append((state - default) * 1e3)
                    in_pct.append((state - default) / default * 100)
    return {"larger": larger, "entries": count, "ps": max(in_ps, default=None),
            "pct": max(in_pct, default=None)}


def conditional_groups(records):
    rows = []
    for corner in CORNERS:
        for cell_name, record in records[corner].items():
            for arc in record["arcs"].values():
                for entry in arc["conditional"]:
                    rows.append({"corner": corner, "cell": cell_name, "pin": arc["pin"],
                                 "sense": arc["sense"], "when": entry["when"],
                                 **state_excess(arc, entry)})
    return rows


# one point run again

def point_job(config, corner, netlist, card, slew, load, sense):
    vdd = config.raw["kit"]["vdd"]
    kit = adapter(config)
    name = netlists.full_name(config, POINT_CELL)
    ports = netlists.read_ports(netlist, name)
    output = config.section("cells")["functions"][POINT_CELL]["output"]
    inputs = [p for p in ports if p not in netlists.SUPPLY_NODES and p != output]
    if len(inputs) != 1:
        raise DataError(f"the direct check takes a cell of one input, and {name} has "
                        f"{', '.join(inputs)}")
    pin = inputs[0].lower()
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    # the settling time of the highest load, which is ample at any other
    stop = START_NS + ramp + max(config.section("cells")["settle_ns"])
    deck = Template(DECK.read_text()).substitute(
        models=kit.model_lines(), temp=kit.temp, cell=name, corner=corner, vdd=vdd,
        pin=pin, start=START_NS,
        end=START_NS + ramp, ports=" ".join(netlists.SUPPLY_NODES.get(p, p.lower()) for p in ports),
        output=output.lower(), load=load)
    edge = "rise" if sense == "positive_unate" else "fall"
    final = vdd if edge == "rise" else 0.0
    out = output.lower()
    half, low, high = DELAY_LEVEL * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, last = (low, high) if edge == "rise" else (high, low)

    def block(index, values):
        return [f"tran {STEP_PS / 10!r}p {stop!r}n 0 {STEP_PS!r}p",
                f"meas tran delay trig v({pin}) val={half!r} rise=1 "
                f"targ v({out}) val={half!r} {edge}=1",
                f"meas tran slew trig v({out}) val={first!r} {edge}=1 "
                f"targ v({out}) val={last!r} {edge}=1",
                f"meas tran settled find v({out}) at={stop - 0.01!r}n",
                f"print delay slew settled > s{index}_point.txt",
                "destroy all"]

    def read(folder, index, values):
        return read_point(Path(folder) / f"s{index}_point.txt", final, vdd)

    return Job(deck, [], [{"slew": slew, "load": load}], kit.spiceinit(),
               f"{name} {corner} point",
               {"card": card, "netlist": netlist}, block=block, read=read)


def read_point(path, final, vdd):
    """Delay and slew (ps) of the direct run. A measure that failed is an error."""
    if not path.is_file():
        raise ValueError(f"{path.name} was not written")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            found[key.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path.name}: unparsed line {line!r}") from None
    for key in ("delay", "slew", "settled"):
        if key not in found or not math.isfinite(found[key]):
            raise ValueError(f"{path.name} has no {key}, so that measure failed")
    if abs(found["settled"] - final) > 0.01 * vdd:
        raise ValueError(f"{path.name}: the output stood at {found['settled']:.3f} V at the "
                         f"end, not {final} V")
    return {"delay": found["delay"] * 1e12, "slew": found["slew"] * 1e12}


def direct_check(config, records):
    name = netlists.full_name(config, POINT_CELL)
    arcs = {corner: records[corner][name]["arcs"].get(POINT_ARC) for corner in ("ref", "fit")}
    if None in arcs.values():
        raise DataError(f"the records of {name} have no arc {POINT_ARC}")
    ref_arc = arcs["ref"]
    i, j = len(ref_arc["index_1"]) // 2, len(ref_arc["index_2"]) // 2
    slew, load = ref_arc["index_1"][i], ref_arc["index_2"][j]
    edge = "rise" if ref_arc["sense"] == "positive_unate" else "fall"
    cards = {"ref": paths.reference(config.kit) / "ref.spice",
             "fit": paths.cards(config.kit) / "fit.spice"}
    jobs, folders = [], []
    for corner in ("ref", "fit"):
        netlist = netlists.netlist(config, corner, POINT_CELL)
        for path, hint in ((netlist, "lutrim netlists"),
                           (cards[corner], f"lutrim char --corner {corner}")):
            if not path.is_file():
                raise DataError(f"{path} is missing; run {hint} first")
        jobs.append(point_job(config, corner, netlist, cards[corner], slew, load,
                              ref_arc["sense"]))
        folders.append(paths.runs(config.kit, "fit_ref_point") / corner)
    results = run_jobs(jobs, folders)

    found = {"cell": name, "pin": ref_arc["pin"], "edge": edge, "slew": slew, "load": load,
             "folder": paths.runs(config.kit, "fit_ref_point"), "rows": {}}
    for corner, result in zip(("ref", "fit"), results):
        arc = arcs[corner]
        tables = {}
        for quantity, key in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
            tables[quantity] = grid.bilinear(arc["index_1"], arc["index_2"], arc["tables"][key],
                                             slew, load) * 1e3
        found["rows"][corner] = {"run": result[0], "table": tables,
                                 "on_grid": slew in arc["index_1"] and load in arc["index_2"]}
    return found


# tt against the kit

def read_kit_csv(path):
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise DataError(f"sign-off comparison {path} is missing; run signoff run "
                        f"{netlists.CONFIGURATION} first") from None
    rows = []
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != CSV_HEADER:
            raise DataError(f"{path}: the header is {header}, not {CSV_HEADER}")
        for fields in reader:
            if not fields:
                continue
            where = f"{path} line {reader.line_num}"
            if len(fields) != len(CSV_HEADER):
                raise DataError(f"{where} has {len(fields)} fields, not {len(CSV_HEADER)}")
            row = dict(zip(CSV_HEADER, fields))
            for key in ("own_ps", "kit_ps"):
                try:
                    value = float(row[key])
                except ValueError:
                    raise DataError(f"{where}: {key} is not a number: {row[key]!r}") from None
                if not math.isfinite(value):
                    raise DataError(f"{where}: {key} is {value}")
                row[key] = value
            if row["kit_ps"] == 0:
                raise DataError(f"{where}: kit_ps is zero")
            rows.append(row)
    if not rows:
        raise DataError(f"{path} holds no rows")
    return rows


def kit_error(own, kit):
    return abs(own - kit) / abs(kit) * 100


def kit_summary(rows):
    """The error of sign-off's entries cell by cell, with the worst entry of each."""
    cells = {}
    for row in rows:
        cells.setdefault(row["cell"], []).append((kit_error(row["own_ps"], row["kit_ps"]), row))
    per_cell = {}
    for cell_name, entries in cells.items():
        worst, where = max(entries, key=lambda entry: entry[0])
        per_cell[cell_name] = {"entries": len(entries),
                               "median": float(np.median([e for e, _ in entries])),
                               "worst": worst, "where": where}
    return {"entries": len(rows), "cells": per_cell,
            "negative": [row for row in rows if row["kit_ps"] < 0]}


def read_signoff(folder):
    path = folder / "report.json"
    report = read_json(path, "sign-off report", f"; run signoff run {netlists.CONFIGURATION} "
                                                f"first")
    where = f"sign-off report {path}"
    figures = liberty.field(report, "figures", where)
    figure = liberty.real(liberty.field(figures, FIGURE, f"{where} figures"),
                          f"{where} {FIGURE}")
    checks = liberty.field(report, "checks", where)
    items = liberty.sequence(
        liberty.field(liberty.field(checks, "reference", f"{where} checks"), "items",
                      f"{where} reference check"), f"{where} reference items")
    if not items:
        raise DataError(f"{where} reference check has no items")
    text = liberty.field(items[0], "text", f"{where} reference item")
    arcs = liberty.sequence(
        liberty.field(liberty.field(checks, "arcs", f"{where} checks"), "items",
                      f"{where} arcs check"), f"{where} arcs items")
    compared = []
    for item in arcs:
        name = liberty.field(item, "name", f"{where} arcs item")
        if "table_ps" not in item:
            continue
        place = f"{where} arcs item {name}"
        parts = str(name).split("/")
        if len(parts) < 5:
            raise DataError(f"{place} is not named cell/corner/kind/arc/edge")
        table = liberty.real(item["table_ps"], f"{place} table_ps")
        runs = [liberty.real(v, f"{place} ngspice_ps")
                for v in liberty.sequence(liberty.field(item, "ngspice_ps", place),
                                          f"{place} ngspice_ps")]
        if not runs:
            raise DataError(f"{place} has no ngspice_ps")
        compared.append({"name": name, "corner": parts[1], "kind": parts[2],
                         "status": item.get("status"), "table": table, "ngspice": runs})
    return {"path": path, "figure": figure, "text": text, "verdict": report.get("verdict"),
            "arcs": compared, "inputs": report.get("inputs")}


def signoff_arcs(items):
    """Per corner, the delay items of sign-off's arcs check, the table against the slowest
    of its ngspice runs."""
    found = {}
    for item in items:
        entry = found.setdefault(item["corner"], {"items": 0, "passed": 0, "delays": 0,
                                                  "worst": None})
        entry["items"] += 1
        entry["passed"] += item["status"] == "pass"
        if item["kind"] != "delay":
            continue
        entry["delays"] += 1
        slowest = max(item["ngspice"])
        if slowest == 0:
            raise DataError(f"sign-off's arcs item {item['name']} has a slowest ngspice delay "
                            f"of 0, against which no error in % can be given")
        # a delay can be negative at a slow ramp into a light load, and its error keeps
        # the sign of table minus ngspice
        off = (item["table"] - slowest, (item["table"] - slowest) / abs(slowest) * 100,
               item["name"])
        if entry["worst"] is None or abs(off[0]) > abs(entry["worst"][0]):
            entry["worst"] = off
    return found


# libraries

def read_libs(folder, corner):
    paths_found = sorted((folder / corner).glob("*.lib"))
    if not paths_found:
        raise DataError(f"no Liberty files in {folder / corner}")
    return {path: liberty.read(path) for path in paths_found}


def check_libs(libs, records, corner, folder):
    """The committed libraries must hold the tables of the records, or the report would
    mix two runs. A library has a default group for each arc of the record and a group
    for each conditional entry, matched by its when."""
    written = {}
    for path, library in libs.items():
        for cell in library["cells"]:
            name = cell["name"]
            record = records[corner].get(name)
            if record is None:
                raise DataError(f"{path} holds {name}, which has no record")
            if "left_out" in record:
                raise DataError(f"{path} holds {name}, which its record leaves out")
            arcs = {(a["pin"], a["sense"]): a for a in record["arcs"].values()}
            timing = [group for pin in cell["outputs"].values() for group in pin["timing"]]
            defaults = [group for group in timing if "when" not in group]
            if len(defaults) != len(arcs):
                raise DataError(f"{path}: {name} has {len(defaults)} arcs, its record "
                                f"{len(arcs)}")

            # default groups
            seen = set()
            for group in defaults:
                key = (group["related_pin"], group["timing_sense"])
                kept = arcs.get(key)
                if key in seen or kept is None or not same_tables(group, kept, kept["tables"]):
                    raise DataError(f"{path}: {name} from {group['related_pin']} does not "
                                    f"hold the tables of its record; the two come from "
                                    f"different runs")
                seen.add(key)

            # when groups
            found = set()
            for group in timing:
                if "when" not in group:
                    continue
                pin, when = group["related_pin"], group["when"]
                key = (pin, group["timing_sense"])
                kept = arcs.get(key)
                entries = {entry["when"]: entry for entry in kept["conditional"]} if kept else {}
                if when not in entries:
                    raise DataError(f"{path}: {name} from {pin} has a group when {when!r}, "
                                    f"which its record lacks")
                if (key, when) in found:
                    raise DataError(f"{path}: {name} from {pin} has two groups when {when!r}")
                if not same_tables(group, kept, entries[when]["tables"]):
                    raise DataError(f"{path}: {name} from {pin} when {when!r} does not hold "
                                    f"the tables of its record; the two come from different "
                                    f"runs")
                found.add((key, when))
            for key, arc in arcs.items():
                for entry in arc["conditional"]:
                    if (key, entry["when"]) not in found:
                        raise DataError(f"{path}: {name} from {key[0]} has no group when "
                                        f"{entry['when']!r}, which its record holds")
            written[name] = {"arcs": len(defaults), "conditional": len(found),
                             "header": library["header"]}
    for name, record in records[corner].items():
        if "left_out" not in record and name not in written:
            raise DataError(f"the record of {name} at {corner} passed, but no library in "
                            f"{folder / corner} holds it")
    return written


def check_signoff_inputs(signoff, libs, folder):
    """Sign-off must have judged the committed libraries as they are now. It names them
    from the top of the project, as libs/KIT/CORNER/CELL.lib."""
    recorded = signoff["inputs"]
    where = f"sign-off report {signoff['path']}"
    if not isinstance(recorded, dict):
        raise DataError(f"{where} lists no inputs")
    found = {}
    for corner in CORNERS:
        for path in libs[corner]:
            found[path.relative_to(folder.parent.parent).as_posix()] = digest(path)
    # the rebuilt check's fresh libraries under build/ are inputs too, and are not judged here
    judged = {key: value for key, value in recorded.items()
              if key.endswith(".lib") and key.startswith("libs/")}
    if judged != found:
        changed = sorted(set(judged) ^ set(found)
                         | {key for key in judged if key in found and judged[key] != found[key]})
        named = ", ".join(changed[:3]) + (f" and {len(changed) - 3} more" if len(changed) > 3
                                          else "")
        raise DataError(f"{where} was made from other libraries ({named}); run signoff run "
                        f"{netlists.CONFIGURATION} again")


def same_tables(group, arc, tables):
    """A library's group against the grid of a record's arc and some of its tables."""
    pairs = [(group["index_1"], arc["index_1"]), (group["index_2"], arc["index_2"])]
    pairs += [(group[key], tables[key]) for key in TABLES]
    for first, second in pairs:
        first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
        if first.shape != second.shape or not np.allclose(first, second, rtol=1e-8, atol=0):
            return False
    return True


# reading everything

def read_inputs(config):
    """Every input, checked before anything is written."""
    folder = signoff_folder(config)
    signoff = read_signoff(folder)
    csv_path = folder / "models" / "reference.tt.csv"
    kit_rows = read_kit_csv(csv_path)
    summary = kit_summary(kit_rows)
    names = [netlists.full_name(config, cell) for cell in netlists.cell_names(config)]
    records = {corner: {name: read_record(record_file(config, corner, short(name)), corner,
                                          name) for name in names}
               for corner in CORNERS}
    libs, written = {}, {}
    for corner in CORNERS:
        libs[corner] = read_libs(libs_folder(config), corner)
        written[corner] = check_libs(libs[corner], records, corner, libs_folder(config))
    check_signoff_inputs(signoff, libs, libs_folder(config))
    return {"signoff": signoff, "csv": csv_path, "kit": summary, "records": records,
            "libs": libs, "written": written}


# rendering

def table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(x) for x in row) + " |" for row in rows]
    return "\n".join(out)


def signed(value, digits=2):
    return f"{value:+.{digits}f}"


def runs_of(records):
    stamps = dict.fromkeys((r["made_by"]["command"], r["made_by"]["commit"]) for r in records)
    return "; ".join(f"`{command}` at commit {commit}" for command, commit in stamps)


def fit_section(rows, records):
    tables = []
    for quantity in QUANTITIES:
        body = []
        pooled_ps, pooled_pct = [], []
        for row in rows:
            found = row[quantity]
            if row["group"] == "default":
                pooled_ps += found["values"][0]
                pooled_pct += found["values"][1]
            note = f"left out at {' and '.join(row['left_out'])}" if row["left_out"] else ""
            body.append([short(row["cell"]), row["pin"], row["sense"], row["group"],
                         signed(found["pct"]["median"]), signed(found["pct"]["worst"]),
                         signed(found["ps"]["median"]), signed(found["ps"]["worst"]), note])
        pct, ps = spread(pooled_pct), spread(pooled_ps)
        body.append(["all", "", "", "default", signed(pct["median"]), signed(pct["worst"]),
                     signed(ps["median"]), signed(ps["worst"]), ""])
        tables.append(table(["cell", "pin", "sense", "group", "median (%)", "worst (%)",
                             "median (ps)", "worst (ps)", "library"], body))

    arcs = [arc for record in records["ref"].values() for arc in record["arcs"].values()]
    points = sum(len(arc["index_1"]) * len(arc["index_2"]) for arc in arcs)
    negative = sum(value <= 0 for arc in arcs for key in QUANTITIES["delay"]
                   for row in arc["tables"][key] for value in row)
    near_zero = ""
    if negative:
        near_zero = (f"\n\nNote that {negative} of the ref delays are zero or negative (slow "
                     f"input ramps into light loads). A percentage of such a value says "
                     f"little, so the ps columns are the ones to read there.")
    return f"""## Fit against ref

The fit corner is compared with the ref corner at every point of ref's grids, {points} points
over all arcs, each with a rising and a falling edge. The two corners grew their grids
apart, so the fit tables are read at ref's points by bilinear interpolation, as a timer
reads them, while the ref values are exact. The median is that of the signed difference
fit - ref, and the worst is the difference of largest magnitude, with its sign. Percentages
are of the ref value. Cells left out of a library are compared all the same from their
records.{near_zero}

Each arc has a row for its default group. An arc with conditional groups has a row for
each state below it, named by its `when`, which compares the two corners' tables of that
state on the same terms. The states of the two corners are paired by their `when`. The row
"all" pools the default groups.

The numbers come from the records of {runs_of(records['ref'].values())} (ref) and
{runs_of(records['fit'].values())} (fit).

Delay (cell_rise and cell_fall together):

{tables[0]}

Slew (rise_transition and fall_transition together):

{tables[1]}
"""


def point_section(found, signoff, records, run):
    rows = []
    for corner in ("ref", "fit"):
        entry = found["rows"][corner]
        rows.append([corner, f"{entry['run']['delay']:.2f}", f"{entry['table']['delay']:.2f}",
                     f"{entry['run']['slew']:.2f}", f"{entry['table']['slew']:.2f}"])
    ref, fit = found["rows"]["ref"], found["rows"]["fit"]
    rows.append(["fit - ref", signed(fit["run"]["delay"] - ref["run"]["delay"]),
                 signed(fit["table"]["delay"] - ref["table"]["delay"]),
                 signed(fit["run"]["slew"] - ref["run"]["slew"]),
                 signed(fit["table"]["slew"] - ref["table"]["slew"])])
    edge = found["edge"]
    result = table(["corner", "delay, run (ps)", f"cell_{edge}, table (ps)", "slew, run (ps)",
                    f"{edge}_transition, table (ps)"], rows)
    fit_read = ("lies on fit's grid too, so both table values are exact" if fit["on_grid"] else
                "is not on fit's grid, so the fit table value is interpolated")

    arcs = signoff_arcs(signoff["arcs"])
    arc_rows = []
    for corner in CORNERS:
        entry = arcs.get(corner)
        if entry is None:
            arc_rows.append([corner, 0, 0, 0, "", ""])
            continue
        worst = entry["worst"]
        arc_rows.append([corner, entry["items"], entry["passed"], entry["delays"],
                         f"{signed(worst[0])} ({signed(worst[1])}%)" if worst else "",
                         worst[2] if worst else ""])
    return f"""## One point run again

We ran {short(found['cell'])} again with each card at the middle point of ref's grid, input
{found['pin']} rising with a {found['slew']:g} ns transition into a {found['load']:g} pF load.
The deck is our own (`decks/fit_ref_point.sp`). It loads the kit's library at tt, the card
and the corner's netlist, drives a straight ramp and takes delay and slew with `meas` at the
kit's thresholds, with a largest time step of {STEP_PS:g} ps. The point {fit_read}.

The runs were made by `{run['command']}` at commit {run['commit']}, in
`{found['folder']}`. The table values are from the records of
{runs_of(records['ref'].values())} (ref) and {runs_of(records['fit'].values())} (fit).

{result}

Sign-off's arcs check (`{signoff['path']}`) also simulated points of the committed libraries
at every corner. For its delay items we compare the table with the slowest of its ngspice
runs over the side states, because that is the state our default groups keep. Points named
"between" lie off the grid, so their difference includes the interpolation error.

{table(["corner", "table items", "passed", "delay items", "largest table - ngspice (ps)",
        "at item"], arc_rows)}
"""


def kit_section(summary, signoff, csv_path, libs):
    rows = []
    for cell_name, entry in summary["cells"].items():
        where = entry["where"]
        rows.append([short(cell_name), entry["entries"], f"{entry['median']:.2f}",
                     f"{entry['worst']:.2f}",
                     f"{where['arc']} {where['table']} ({where['index']})"])
    headers = sorted({library["header"] for library in libs["tt"].values()})
    negative = ""
    if summary["negative"]:
        places = ", ".join(f"{short(row['cell'])} {row['arc']} {row['table']} ({row['index']})"
                           for row in summary["negative"])
        count = len(summary["negative"])
        negative = (f"\n\nThe kit's tables read at our points give a negative value at "
                    f"{count} {'entry' if count == 1 else 'entries'} ({places}). The error "
                    f"there is taken against the magnitude of the kit's value.")
    return f"""## tt against the kit's tables

Sign-off compared our tt tables, at their own grid points, with the kit's Liberty read at
those points. It ran as `signoff run {netlists.CONFIGURATION}` on the committed tt
libraries, whose header reads "{'"; "'.join(headers)}", and its report is
`{signoff['path']}` (verdict {signoff['verdict']}). Sign-off's figure {FIGURE} is
{signoff['figure']:.4f}%, and its reference item reads "{signoff['text']}".

The table below breaks sign-off's comparison down cell by cell. We read its
{summary['entries']} entries from `{csv_path}` and take the error of each as
|own - kit| / |kit|.

{table(["cell", "entries", "median (%)", "worst (%)", "worst at"], rows)}{negative}
"""


def conditional_section(rows):
    if not rows:
        return """## Conditional timing groups

No arc has states that give different tables, so every library holds default groups only.
"""
    body = []
    for row in rows:
        larger = row["larger"] > 0
        body.append([row["corner"], short(row["cell"]), row["pin"], row["sense"], row["when"],
                     f"{row['larger']} of {row['entries']}",
                     signed(row["pct"]) if larger else "", signed(row["ps"]) if larger else ""])
    return f"""## Conditional timing groups

Where the side states of an arc give different tables, the library holds a timing group for
each state, with a `when` condition, beside the arc's default group. The default group
takes at each point the delay of the slowest state and that state's slew, so it can
understate the slew that another state drives into the next stage.

The table compares the rise_transition and fall_transition of each state's group with the
default group's at the same grid point. It gives the entries where the state's slew is
larger, out of all entries of both tables, and the largest excess in ps and as a share of
the default group's slew. The two largest excesses need not lie at the same entry.

{table(["corner", "cell", "pin", "sense", "when", "larger at", "largest excess (%)",
        "largest excess (ps)"], body)}
"""


def growth_section(records):
    grids, added, left = [], [], []
    for corner in CORNERS:
        for cell_name, record in records[corner].items():
            for arc in record["arcs"].values():
                grids.append([corner, short(cell_name), arc["pin"], arc["sense"],
                              f"{len(arc['index_1'])} x {len(arc['index_2'])}",
                              len(arc["rounds"]), arc["status"]])
                for number, entry in enumerate(arc["rounds"], start=1):
                    for point in entry["added"]:
                        added.append([corner, short(cell_name), arc["pin"], arc["sense"],
                                      number, point["axis"], f"{point['value']:g}",
                                      point["reason"]])
            if "left_out" in record:
                worst = record["left_out"]["worst"]
                left.append([corner, short(cell_name), ", ".join(record["left_out"]["arcs"]),
                             worst["group"], worst["table"], f"{worst['transition']:g}",
                             f"{worst['load']:g}",
                             f"{worst['ngspice_ns'] * 1e3:.2f}",
                             f"{worst['interpolated_ns'] * 1e3:.2f}",
                             signed(worst["error_ps"]), signed(worst["error_pct"], 1)])
    stamps = runs_of([r for corner in CORNERS for r in records[corner].values()])
    if left:
        left_text = ("These arcs still missed their check with both axes full, so their cells "
                     "were left out of that corner's library. The worst remaining centre of "
                     "each:\n\n"
                     + table(["corner", "cell", "arcs", "group", "table", "transition (ns)",
                              "load (pF)", "ngspice (ps)", "interpolated (ps)", "error (ps)",
                              "error (%)"], left))
    else:
        left_text = "Every arc passed its centre check."
    return f"""## Grid growth

Each round simulates the grid and the centres of its cells, and the grid below is that of
the last round. The centres of the default group and of every state's group are checked,
and a centre is named with its group (default, or the state's `when`). The numbers come
from the records of {stamps}.

{table(["corner", "cell", "pin", "sense", "grid", "rounds", "status"], grids)}

The points added, each with the centre that called for it and that centre's group:

{table(["corner", "cell", "pin", "sense", "round", "axis", "value", "reason"], added)}

{left_text}
"""


def coverage_section(config, written, records, libs):
    rows = []
    for corner in CORNERS:
        left = []
        for name, record in records[corner].items():
            if "left_out" in record:
                worst = record["left_out"]["worst"]
                left.append(f"{short(name)} ({worst['table']} of the {worst['group']} group "
                            f"off by {signed(worst['error_ps'])} ps, "
                            f"{signed(worst['error_pct'], 1)}%)")
        cells = written[corner]
        rows.append([corner, len(cells), sum(entry["arcs"] for entry in cells.values()),
                     sum(entry["conditional"] for entry in cells.values()),
                     ", ".join(short(name) for name in cells), "; ".join(left)])
    headers = "; ".join(f'"{header}"' for header in
                        sorted({library["header"] for corner in CORNERS
                                for library in libs[corner].values()}))
    return f"""## Coverage

A cell is written to a corner's library when every one of its arcs passed the centre check,
and a cell left out is named with the worst centre of the arc that missed. The committed
libraries in `libs/{config.kit}` were read, and their headers read {headers}.

{table(["corner", "cells written", "arcs written", "when groups written", "cells",
        "left out"], rows)}
"""


def render(config, inputs, point):
    settings = config.section("cells")
    run = made_by()
    records = inputs["records"]
    start, most = settings["start_points"], settings["most_points"]
    return f"""# SKY130 cells: characterisation at tt, ref and fit

Made by `{run['command']}` at commit {run['commit']}.

We characterise {len(records['tt'])} {settings['library']} cells with ngspice at three
corners. The tt corner runs the kit's own devices, ref runs the hidden reference card, and
fit runs the card written from the committed `reports/{config.kit}_fit.json`. Delay is
measured from 50% of the input to 50% of the output, and slew is the 20-80% time of the
output. The input is a straight ramp whose 20-80% time is the table's transition. Where the
side inputs can hold several states, an arc's default timing group keeps at each point the
delay of the slowest state and that state's slew, and where the states give different
tables, each state also has a group of its own with a `when` condition.

Every arc starts on a {start}x{start} geometric grid over the kit's index range. Wherever
our centre check finds the interpolated value off by more than {settings['check_pct']:g}%
and by more than {settings['check_ps']:g} ps, the failing centre itself is added to the grid,
on the axis that the midpoints of the grid cell's edges blame, up to {most} points an axis.

{fit_section(fit_against_ref(records), records)}
{point_section(point, inputs['signoff'], records, run)}
{kit_section(inputs['kit'], inputs['signoff'], inputs['csv'], inputs['libs'])}
{conditional_section(conditional_groups(records))}
{growth_section(records)}
{coverage_section(config, inputs['written'], records, inputs['libs'])}"""


def write(config):
    """build/KIT/cells.md, from the records, the committed libraries and sign-off's run."""
    inputs = read_inputs(config)
    point = direct_check(config, inputs["records"])
    text = render(config, inputs, point)
    path = paths.build(config.kit) / "cells.md"
    with Outputs() as outputs:
        outputs.write_text(path, text)
    return path
