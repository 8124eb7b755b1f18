"""The cells report: fit against ref, a point run again, tt against the kit, the flop's
timing checks, grids, coverage."""
import csv
import math
from collections import Counter
from pathlib import Path
from string import Template

import numpy as np

from lutrim import paths
from lutrim.cells import flop, grid, liberty, netlists
from lutrim.cells.char import TABLES, is_flop, read_kit_checks, record_file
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

def arc_kind(arc):
    return arc.get("timing_type", "combinational")


def arc_keys(arc):
    """The tables of an arc by its timing_type; a clear drives the output low only."""
    return liberty.ARC_TABLES[arc_kind(arc)]


def close(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-12)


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


def check_centre(entry, where, states, keys=TABLES):
    """A centre of the check; its group is default or the when of one of the states."""
    group = liberty.field(entry, "group", where)
    if group != "default" and state_of(group, f"{where} group") not in states:
        raise DataError(f"{where} names group {group!r}, which is not a state of its arc")
    table = liberty.field(entry, "table", where)
    if table not in keys:
        raise DataError(f"{where} names table {table!r}")
    for key in ("transition", "load", "ngspice_ns", "interpolated_ns", "error_ps"):
        liberty.real(liberty.field(entry, key, where), f"{where} {key}")
    pct = liberty.field(entry, "error_pct", where)
    if isinstance(pct, bool) or not isinstance(pct, (int, float)) or math.isnan(pct):
        raise DataError(f"{where} error_pct is not a number: {pct!r}")


def check_tables(tables, index_1, index_2, where, kind="combinational"):
    keys = liberty.ARC_TABLES[kind]
    liberty.arc_tables(tables, index_1, index_2, where, f"{where} tables", keys)
    extra = [key for key in tables if key not in keys]
    if extra:
        raise DataError(f"{where} has a {extra[0]} table; a {kind} arc has "
                        f"{' and '.join(keys)} only")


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
        check_tables(liberty.field(entry, "tables", place), index_1, index_2, place,
                     arc_kind(arc))


def check_arc(arc, where):
    pin = liberty.field(arc, "pin", where)
    if not isinstance(pin, str):
        raise DataError(f"{where} pin is not text")
    if liberty.field(arc, "sense", where) not in liberty.SENSES:
        raise DataError(f"{where} has sense {arc['sense']!r}")
    kind = arc_kind(arc)
    if kind not in liberty.ARC_TABLES:
        raise DataError(f"{where} has timing_type {kind!r}, not one of "
                        f"{', '.join(liberty.ARC_TABLES)}")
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
    check_tables(liberty.field(arc, "tables", where), index_1, index_2, where, kind)
    check_conditional(arc, states, index_1, index_2, where)
    rounds = liberty.sequence(liberty.field(arc, "rounds", where), f"{where} rounds")
    if not rounds:
        raise DataError(f"{where} has no rounds")
    for number, entry in enumerate(rounds, start=1):
        place = f"{where} round {number}"
        points = liberty.sequence(liberty.field(entry, "points", place), f"{place} points")
        if len(points) != 2 or not all(isinstance(p, int) and p >= 2 for p in points):
            raise DataError(f"{place} points are {points!r}")
        check_centre(liberty.field(entry, "worst", place), f"{place} worst", states,
                     arc_keys(arc))
        for added in liberty.sequence(liberty.field(entry, "added", place), f"{place} added"):
            if liberty.field(added, "axis", place) not in ("transition", "load"):
                raise DataError(f"{place} adds a point on axis {added['axis']!r}")
            liberty.real(liberty.field(added, "value", place), f"{place} added value")
            if not isinstance(liberty.field(added, "reason", place), str):
                raise DataError(f"{place} gives a reason that is not text")
    if rounds[-1]["points"] != list(shape):
        raise DataError(f"{where} last round has {rounds[-1]['points']} points, but the grid "
                        f"is {shape[0]} by {shape[1]}")


def flop_pins(record):
    """The clock, data and clear pins of a flop's record, from its ff group."""
    ff = liberty.field(record, "ff", "record")
    capacitance = liberty.field(record, "capacitance", "record")
    if not isinstance(capacitance, dict):
        raise DataError("capacitance is not a mapping")
    liberty.check_ff(ff, set(capacitance), "ff")
    return flop.pins_of({**ff, "output": record["output"]})


def expected_checks(pins):
    """The probe kind of every table of a flop's timing checks, by (pin, timing_type)."""
    found = {}
    for role, timing_type, table, kind in flop.CONSTRAINTS:
        found.setdefault((pins.role(role), timing_type), {})[table] = kind
    for role, table, kind in flop.WIDTHS:
        found.setdefault((pins.role(role), "min_pulse_width"), {})[table] = kind
    return found


def check_groups(record, pins):
    """The timing checks of a flop's record by (pin, timing_type), each group with
    exactly the tables that the flop's searches give it."""
    constraints = liberty.field(record, "constraints", "record")
    if not isinstance(constraints, dict):
        raise DataError("constraints is not a mapping")
    inputs = (pins.clock, pins.data, pins.clear)
    expected = expected_checks(pins)
    groups = {}
    for pin, entries in constraints.items():
        if pin not in inputs:
            raise DataError(f"constraints name pin {pin!r}, which is no input of the flop")
        for group in liberty.check_constraints(entries, pin, record["ff"],
                                               f"constraints pin {pin}"):
            key = (pin, group["timing_type"])
            tables = [table for table in liberty.CONSTRAINT_TABLES if table in group]
            wanted = [table for table in liberty.CONSTRAINT_TABLES
                      if table in expected.get(key, {})]
            if tables != wanted:
                raise DataError(f"constraints pin {pin} {group['timing_type']} has "
                                f"{' and '.join(tables)}, where the flop's searches give "
                                f"{' and '.join(wanted) or 'no such group'}")
            groups[key] = group
    for pin, timing_type in expected:
        if (pin, timing_type) not in groups:
            raise DataError(f"constraints lack the {timing_type} group of pin {pin}")
    return groups


def position(points, value, where):
    for k, point in enumerate(points):
        if close(point, value):
            return k
    raise DataError(f"{where} {value:g} ns is no point of the table's index")


def entry_name(group, pin, point):
    """An entry of a timing check by its transitions, such as CLK 0.5 ns, D 0.01 ns."""
    if len(point) == 1:
        return f"{pin} {group['index_1'][point[0]]:g} ns"
    return (f"{group['related_pin']} {group['index_1'][point[0]]:g} ns, "
            f"{pin} {group['index_2'][point[1]]:g} ns")


def entry_points(group):
    if "index_2" in group:
        return [(i, j) for i in range(len(group["index_1"]))
                for j in range(len(group["index_2"]))]
    return [(i,) for i in range(len(group["index_1"]))]


def entry_value(group, table, point):
    value = group[table]
    for k in point:
        value = value[k]
    return value


def check_search(search, groups, expected, where):
    """One search of a flop's record, held to its table's entry; gives the entry's key."""
    pin, timing_type, table = (liberty.field(search, key, where)
                               for key in ("pin", "timing_type", "table"))
    group = groups.get((pin, timing_type))
    if group is None or table not in group:
        raise DataError(f"{where} is of {pin} {timing_type} {table}, which the constraints "
                        f"lack")
    kind = liberty.field(search, "kind", where)
    if kind != expected[(pin, timing_type)][table]:
        raise DataError(f"{where} of {pin} {timing_type} {table} has kind {kind!r}, not "
                        f"{expected[(pin, timing_type)][table]!r}")
    clock = liberty.real(liberty.field(search, "clock", where), f"{where} clock")
    slew = liberty.real(liberty.field(search, "slew", where), f"{where} slew")
    width = timing_type == "min_pulse_width"
    if width:
        if not close(clock, slew):
            raise DataError(f"{where} of {pin} {timing_type} {table} runs at a clock "
                            f"transition of {clock:g} ns and a pin transition of {slew:g} ns; "
                            f"a pulse width has its pin's transition alone")
        point = (position(group["index_1"], slew, f"{where} transition"),)
    else:
        point = (position(group["index_1"], clock, f"{where} clock transition"),
                 position(group["index_2"], slew, f"{where} transition"))
    where = f"search of {pin} {timing_type} {table} at {entry_name(group, pin, point)}"

    value = liberty.real(liberty.field(search, "value", where), f"{where} value")
    entry = entry_value(group, table, point)
    if not close(value, entry):
        raise DataError(f"{where} found {value:g} ns, but the table holds {entry:g} ns")
    for key in ("floored", "widened"):
        if not isinstance(liberty.field(search, key, where), bool):
            raise DataError(f"{where} {key} is {search[key]!r}, not true or false")
    for key in ("steps", "probes"):
        count = liberty.field(search, key, where)
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise DataError(f"{where} {key} is {count!r}, not a count")
    relaxed = liberty.field(search, "relaxed_ns", where)
    if relaxed is not None:
        liberty.real(relaxed, f"{where} relaxed_ns")

    # a pulse cannot be narrower than its own ramps, so the floor is the least width
    if width:
        floor = flop.ramp(slew)
        if search["floored"] and not close(value, floor):
            raise DataError(f"{where} is floored, but its value {value:g} ns is not its "
                            f"floor {floor:g} ns (the transition / 0.6)")
        if value < floor and not close(value, floor):
            raise DataError(f"{where} found {value:g} ns, below its floor {floor:g} ns")
    elif search["floored"]:
        raise DataError(f"{where} is floored, but only a pulse width has a floor")
    return (pin, timing_type, table, point)


def flop_searches(record, pins, groups):
    """The search of every entry of a flop's timing checks, by (pin, timing_type, table,
    point), where point is (i, j) of a check and (i,) of a pulse width."""
    expected = expected_checks(pins)
    found = {}
    searches = liberty.sequence(liberty.field(record, "searches", "record"), "searches")
    for number, search in enumerate(searches):
        key = check_search(search, groups, expected, f"search {number}")
        if key in found:
            pin, timing_type, table, point = key
            raise DataError(f"searches hold {pin} {timing_type} {table} at "
                            f"{entry_name(groups[(pin, timing_type)], pin, point)} twice")
        found[key] = search
    for (pin, timing_type), group in groups.items():
        for table in liberty.CONSTRAINT_TABLES:
            if table not in group:
                continue
            for point in entry_points(group):
                if (pin, timing_type, table, point) not in found:
                    raise DataError(f"{pin} {timing_type} {table} at "
                                    f"{entry_name(group, pin, point)} has no search")
    return found


def check_flop(record):
    """The ff group, arcs, capacitances, timing checks and searches of a flop's record."""
    pins = flop_pins(record)
    inputs = (pins.clock, pins.data, pins.clear)
    function = record["function"]
    names = set(liberty.NAME.findall(function)) if isinstance(function, str) else set()
    if not names or names - set(liberty.STATES):
        raise DataError(f"function {function!r} is not of the state IQ or IQ_N alone")

    # one clock arc and one clear arc
    expected = {"rising_edge": (pins.clock, "non_unate"), "clear": (pins.clear, "positive_unate")}
    kinds = {}
    for name, arc in record["arcs"].items():
        kind = arc_kind(arc)
        if kind not in expected:
            raise DataError(f"arc {name} is {kind}, but a flop's arcs are rising_edge and "
                            f"clear")
        if kind in kinds:
            raise DataError(f"arcs {kinds[kind]} and {name} are both {kind}")
        kinds[kind] = name
        if (arc["pin"], arc["sense"]) != expected[kind]:
            raise DataError(f"arc {name} is a {kind} arc from {arc['pin']} {arc['sense']}, "
                            f"not from {' '.join(expected[kind])}")
    for kind in expected:
        if kind not in kinds:
            raise DataError(f"has no {kind} arc")

    capacitance = record["capacitance"]
    if sorted(capacitance) != sorted(inputs):
        raise DataError(f"capacitance is given for {', '.join(capacitance) or 'no pin'}, not "
                        f"for the inputs {', '.join(inputs)}")
    for pin, entry in capacitance.items():
        for key in liberty.CAPACITANCES:
            value = liberty.real(liberty.field(entry, key, f"capacitance of {pin}"),
                                 f"capacitance of {pin} {key}")
            if value <= 0:
                raise DataError(f"capacitance of {pin} {key} is {value:g} pF; it must be "
                                f"positive")

    groups = check_groups(record, pins)
    flop_searches(record, pins, groups)
    rounds = liberty.field(record, "probe_rounds", "record")
    if isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 1:
        raise DataError(f"probe_rounds is {rounds!r}, not a count of one or more")


def check_record(record, corner, cell_name, sequential=False):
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
    if sequential:
        check_flop(record)
    else:
        if "ff" in record:
            raise DataError("has an ff group, but the configuration's cell is combinational")
        for name, arc in arcs.items():
            if arc_kind(arc) != "combinational":
                raise DataError(f"arc {name} is {arc_kind(arc)}, but the configuration's cell "
                                f"is combinational")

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
                 [state for name in named for state in arcs[name]["states"]],
                 [key for name in named for key in arc_keys(arcs[name])])
    return record


def read_record(path, corner, cell_name, sequential=False):
    record = read_json(path, "characterisation record",
                       f"; run lutrim char --corner {corner} first")
    try:
        return check_record(record, corner, cell_name, sequential)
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
    """The delay and slew differences of an arc, over the tables of its timing_type (a
    clear arc has its falling ones alone)."""
    found = {}
    keys = arc_keys(ref_arc)
    for quantity, tables in QUANTITIES.items():
        in_ps, in_pct = differences(ref_arc, fit_arc, [key for key in tables if key in keys])
        found[quantity] = {"ps": spread(in_ps), "pct": spread(in_pct),
                           "values": (in_ps, in_pct)}
    return found


def state_arcs(arc):
    """The conditional groups of an arc by their when, each as an arc on the arc's grid."""
    return {entry["when"]: {"index_1": arc["index_1"], "index_2": arc["index_2"],
                            "timing_type": arc_kind(arc), "tables": entry["tables"]}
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
            if arc_kind(arc) != arc_kind(fit["arcs"][name]):
                raise DataError(f"{cell_name} arc {name} is {arc_kind(arc)} at ref and "
                                f"{arc_kind(fit['arcs'][name])} at fit")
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
    for key in (key for key in SLEWS if key in arc_keys(arc)):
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


# the flop's timing checks

def check_entries(records, cell_name, kit):
    """Every entry of a flop's timing checks at ref, fit and tt beside the kit's value at
    the same point, with whether each corner's search found its floor. The corners and
    the kit must run each table on the same index."""
    found = {corner: records[corner][cell_name] for corner in CORNERS}
    pins = flop_pins(found["ref"])
    groups = {corner: check_groups(record, pins) for corner, record in found.items()}
    searches = {corner: flop_searches(found[corner], pins, groups[corner])
                for corner in CORNERS}
    entries = []
    for (pin, timing_type), tables in expected_checks(pins).items():
        group = groups["ref"][(pin, timing_type)]
        theirs = kit["groups"].get((pin, timing_type))
        if theirs is None:
            raise DataError(f"{kit['path']}: {cell_name} pin {pin} has no {timing_type} group")
        for table in tables:
            if table not in theirs:
                raise DataError(f"{kit['path']}: {cell_name} pin {pin} {timing_type} has no "
                                f"{table}")
        others = [(groups[corner][(pin, timing_type)], corner) for corner in ("fit", "tt")]
        others.append((theirs, f"the kit's {kit['path'].name}"))
        for other, holder in others:
            for key in ("index_1", "index_2"):
                if key in group and not (len(group[key]) == len(other.get(key, []))
                                         and all(map(close, group[key], other[key]))):
                    raise DataError(f"{cell_name} pin {pin} {timing_type} {key} is "
                                    f"{other.get(key)} in {holder} and {group[key]} at ref, "
                                    f"so their entries cannot be set side by side")
        for table in tables:
            for point in entry_points(group):
                key = (pin, timing_type, table, point)
                entries.append({
                    "pin": pin, "timing_type": timing_type, "table": table, "point": point,
                    "name": entry_name(group, pin, point),
                    "index": [group["index_1"][point[0]]]
                    + ([group["index_2"][point[1]]] if len(point) == 2 else []),
                    **{corner: entry_value(groups[corner][(pin, timing_type)], table, point)
                       for corner in CORNERS},
                    "kit": entry_value(theirs, table, point),
                    "floored": {corner: searches[corner][key]["floored"]
                                for corner in CORNERS}})
    return entries


def worst_entry(differences):
    """The position of the difference of largest magnitude, the first of a tie."""
    return max(range(len(differences)), key=lambda k: abs(differences[k]))


def check_spread(entries):
    """fit - ref (ps) over some entries: median, worst with its sign, and its entry."""
    # the searches land on a 1 ps lattice, and rounding drops the float noise that would
    # otherwise choose among equal worsts
    differences = [round((entry["fit"] - entry["ref"]) * 1e3, 6) for entry in entries]
    found = spread(differences)
    found["at"] = entries[worst_entry(differences)]
    return found


def check_tables_fit(entries):
    """One row for each table of the timing checks, fit against ref, and one for all."""
    tables = {}
    for entry in entries:
        tables.setdefault((entry["pin"], entry["timing_type"], entry["table"]), []).append(entry)
    rows = [{"pin": pin, "timing_type": timing_type, "table": table, "entries": len(found),
             **check_spread(found)} for (pin, timing_type, table), found in tables.items()]
    rows.append({"pin": "all", "timing_type": "", "table": "", "entries": len(entries),
                 **check_spread(entries)})
    return rows


def device_models(text):
    """The model of every subcircuit device of a netlist, a device line going on over
    its continuation lines."""
    lines = []
    for line in text.splitlines():
        start = line.lstrip()[:1]
        if start in ("x", "X"):
            lines.append(line.split())
        elif start == "+" and lines:
            lines[-1] += line.lstrip()[1:].split()
        elif start and start != "*":
            lines.append(None)
    models = []
    for words in lines:
        if words:
            positional = [word for word in words if "=" not in word]
            models.append(positional[-1].lower())
    return models


def kept_devices(config, cell_name):
    """The devices of a cell's netlists that keep the kit's model at every corner, by
    model. Only the fitted devices are renamed to the card's, as MODEL__CORNER."""
    fitted = [device.model.lower() for device in config.devices]
    counts = {}
    for corner in CORNERS:
        path = netlists.netlist(config, corner, short(cell_name))
        if not path.is_file():
            raise DataError(f"no netlist {path}; run lutrim netlists first")
        models = device_models(path.read_text())
        if not models:
            raise DataError(f"netlist {path} holds no devices")
        if corner != "tt":
            left = sorted({model for model in models if model in fitted})
            if left:
                raise DataError(f"netlist {path} holds {', '.join(left)}, which the "
                                f"{corner} corner names as the card's")
        renamed = set(fitted) | {f"{model}__{corner}" for model in fitted}
        counts[corner] = Counter(model for model in models if model not in renamed)
    for corner in CORNERS:
        if counts[corner] != counts["tt"]:
            raise DataError(f"the netlists of {cell_name} keep the kit's model for other "
                            f"devices at {corner} than at tt")
    return {"kept": dict(sorted(counts["tt"].items())), "fitted": fitted}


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
            check_flop_lib(path, cell, record)

            # default groups
            seen = set()
            for group in defaults:
                key = (group["related_pin"], group["timing_sense"])
                kept = arcs.get(key)
                if (key in seen or kept is None
                        or group.get("timing_type", "combinational") != arc_kind(kept)
                        or not same_tables(group, kept, kept["tables"])):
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


def same_values(first, second):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    return first.shape == second.shape and np.allclose(first, second, rtol=1e-8, atol=0)


def same_tables(group, arc, tables):
    """A library's group against the grid of a record's arc and the tables of its
    timing_type."""
    keys = arc_keys(arc)
    if any(key in group for key in TABLES if key not in keys):
        return False
    pairs = [(group["index_1"], arc["index_1"]), (group["index_2"], arc["index_2"])]
    pairs += [(group[key], tables[key]) for key in keys]
    return all(same_values(first, second) for first, second in pairs)


def check_flop_lib(path, cell, record):
    """A library's flop against its record: the ff group, the input capacitances and
    every timing check, table by table."""
    name = cell["name"]
    if "ff" not in record:
        if "ff" in cell:
            raise DataError(f"{path}: {name} has an ff group, which its record lacks")
        return
    if cell.get("ff") != record["ff"]:
        raise DataError(f"{path}: {name} has ff {cell.get('ff')}, its record {record['ff']}")
    if sorted(cell["inputs"]) != sorted(record["capacitance"]):
        raise DataError(f"{path}: {name} has inputs {', '.join(cell['inputs'])}, its record "
                        f"{', '.join(record['capacitance'])}")
    found, kept = {}, {}
    for pin, data in cell["inputs"].items():
        caps = record["capacitance"][pin]
        if not same_values([data[key] for key in liberty.CAPACITANCES],
                           [caps[key] for key in liberty.CAPACITANCES]):
            raise DataError(f"{path}: {name} pin {pin} does not hold the capacitance of its "
                            f"record; the two come from different runs")
        for group in data.get("constraints", []):
            found[(pin, group["timing_type"])] = group
        for group in record["constraints"].get(pin, []):
            kept[(pin, group["timing_type"])] = group
    for pin, timing_type in sorted(set(found) ^ set(kept)):
        there = "the library" if (pin, timing_type) in found else "the record"
        raise DataError(f"{path}: {name} pin {pin} has a {timing_type} group in {there} "
                        f"alone")
    for (pin, timing_type), group in found.items():
        record_group = kept[(pin, timing_type)]
        keys = [key for key in ("related_pin", "index_1", "index_2")
                if key in group or key in record_group]
        tables = [key for key in liberty.CONSTRAINT_TABLES
                  if key in group or key in record_group]
        for key in keys + tables:
            if key not in group or key not in record_group:
                same = False
            elif key == "related_pin":
                same = group[key] == record_group[key]
            else:
                same = same_values(group[key], record_group[key])
            if not same:
                raise DataError(f"{path}: {name} pin {pin} {timing_type} does not hold the "
                                f"{key} of its record; the two come from different runs")


# reading everything

def read_inputs(config):
    """Every input, checked before anything is written."""
    folder = signoff_folder(config)
    signoff = read_signoff(folder)
    csv_path = folder / "models" / "reference.tt.csv"
    kit_rows = read_kit_csv(csv_path)
    summary = kit_summary(kit_rows)
    names = [netlists.full_name(config, cell) for cell in netlists.cell_names(config)]
    flops = [name for name in names if is_flop(config, short(name))]
    records = {corner: {name: read_record(record_file(config, corner, short(name)), corner,
                                          name, name in flops) for name in names}
               for corner in CORNERS}
    libs, written = {}, {}
    for corner in CORNERS:
        libs[corner] = read_libs(libs_folder(config), corner)
        written[corner] = check_libs(libs[corner], records, corner, libs_folder(config))
    check_signoff_inputs(signoff, libs, libs_folder(config))
    checks = {}
    for name in flops:
        kit = read_kit_checks(config, name)
        checks[name] = {"entries": check_entries(records, name, kit), "kit": kit,
                        "devices": kept_devices(config, name)}
    return {"signoff": signoff, "csv": csv_path, "kit": summary, "records": records,
            "libs": libs, "written": written, "flops": checks}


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
                   if key in arc_keys(arc) for row in arc["tables"][key] for value in row)
    falling = [f"{short(name)} from {arc['pin']}" for name, record in records["ref"].items()
               for arc in record["arcs"].values() if "cell_rise" not in arc_keys(arc)]
    edges = "each with a rising and a falling edge"
    if falling:
        edges += (f" except the clear {'arcs' if len(falling) > 1 else 'arc'} of "
                  f"{', '.join(falling)}, which compares its falling tables alone")
    near_zero = ""
    if negative:
        near_zero = (f"\n\nNote that {negative} of the ref delays are zero or negative (slow "
                     f"input ramps into light loads). A percentage of such a value says "
                     f"little, so the ps columns are the ones to read there.")
    return f"""## Fit against ref

The fit corner is compared with the ref corner at every point of ref's grids, {points} points
over all arcs, {edges}. The two corners grew their grids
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


def in_ps(value):
    return f"{value * 1e3:.2f}"


def quoted_list(names):
    names = [f"`{name}`" for name in names]
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def devices_sentence(devices, cell, kit):
    fitted = quoted_list(devices["fitted"])
    if not devices["kept"]:
        return f"Every device of {cell} is one of {fitted}, which are renamed to the card's."
    kept = " and ".join(f"{count} `{model}`" for model, count in devices["kept"].items())
    count = sum(devices["kept"].values())
    return (f"The flop's {kept} {'device keeps' if count == 1 else 'devices keep'} the kit's "
            f"model at every corner, because only {fitted} are renamed to the card's devices "
            f"(counted in the netlists of `lutrim netlists` in `build/{kit}/cells`).")


def flop_section(config, cell_name, found, records):
    entries, kit = found["entries"], found["kit"]
    record = records["tt"][cell_name]
    pins = flop_pins(record)
    cell = short(cell_name)
    degrade = config.section("cells")["sequential"]["degrade_pct"]

    fit_rows = []
    for row in check_tables_fit(entries):
        at = row["at"]
        where = at["name"] if row["pin"] != "all" else \
            f"{at['pin']} {at['timing_type']} {at['table']} at {at['name']}"
        if row["worst"] == 0:
            where = ""
        fit_rows.append([row["pin"], row["timing_type"], row["table"], row["entries"],
                         signed(row["median"]), signed(row["worst"]), where])

    def value(entry, corner):
        return in_ps(entry[corner]) + (" (floor)" if entry["floored"][corner] else "")

    every = []
    for entry in entries:
        clock = f"{entry['index'][0]:g}" if len(entry["index"]) == 2 else ""
        every.append([entry["pin"], entry["timing_type"], entry["table"], clock,
                      f"{entry['index'][-1]:g}", value(entry, "ref"), value(entry, "fit"),
                      signed((entry["fit"] - entry["ref"]) * 1e3), value(entry, "tt"),
                      in_ps(entry["kit"])])
    widths = [entry for entry in entries if entry["timing_type"] == "min_pulse_width"]
    count = {corner: sum(entry["floored"][corner] for entry in widths) for corner in CORNERS}
    floored = f"{count['tt']} are floored at tt, {count['ref']} at ref and {count['fit']} at fit"

    capacitance = []
    for corner in CORNERS:
        for pin, caps in records[corner][cell_name]["capacitance"].items():
            capacitance.append([corner, pin] + [f"{caps[key] * 1e3:.3f}"
                                                for key in liberty.CAPACITANCES])
    runs = {corner: runs_of([records[corner][cell_name]]) for corner in CORNERS}
    return f"""## The flop {cell}

{cell} takes {pins.data} on the rising edge of {pins.clock} and is cleared while {pins.clear}
is low. Its arc from {pins.clock} to {pins.output} (rising_edge) and its clear arc from
{pins.clear} are grown and checked like the other arcs and appear in the sections above. The
clear arc has its falling tables alone, because a clear only drives {pins.output} low. It is
simulated in each state of {pins.clock} and {pins.data}, since {pins.clear} clears
{pins.output} in all of them, and each state has a group of its own beside the default group.

Its timing checks are found by search, each entry on a 1 ps lattice. The setup, hold,
recovery and removal tables run over the {pins.clock} transition (index_1, one row a point)
and the constrained pin's own transition (index_2, along each row), at the points of the
kit's own tables. An entry is the least separation or width at which the flop still works.
A capture must bring {pins.output} to its rail with a {pins.clock} to {pins.output} delay
at most {degrade:g}% above that of a relaxed probe, a removal must leave {pins.output}
cleared through the clock edge, and a clear pulse must bring {pins.output} low and keep it
there. A pulse width runs over the pin's own transition, with rise_constraint the high
pulse and fall_constraint the low one. Its search starts at its floor, the rail-to-rail
time of the pin's ramp (transition / 0.6), because a pulse cannot be narrower than its own
ramps. Where the floor already passes, the floor is the width, and the entry is marked
"(floor)" below. Of the {len(widths)} pulse-width entries, {floored}, in the records of
{runs['tt']} (tt), {runs['ref']} (ref) and {runs['fit']} (fit).

{devices_sentence(found['devices'], cell, config.kit)} Sign-off's figure
{FIGURE} covers delays and slews, not these timing checks.

### Fit against ref

Both corners search at the same points, so their entries are compared one by one, with no
interpolation. The median is that of fit - ref, and the worst is the difference of largest
magnitude, with its sign, named by its entry. The row "all" pools every entry. The numbers
come from the records of {runs['ref']} (ref) and {runs['fit']} (fit).

{table(["pin", "check", "table", "entries", "median (ps)", "worst (ps)", "worst at"],
       fit_rows)}

### Every entry

The table gives each entry at the three corners, in ps. The kit's own values, read from
the {cell} group of `{kit['path']}` at the same points, stand beside our tt values for
reading only. The tt values come from the records of {runs['tt']}.

{table(["pin", "check", "table", f"{pins.clock} (ns)", "pin (ns)", "ref (ps)", "fit (ps)",
        "fit - ref (ps)", "tt (ps)", "kit (ps)"], every)}

### Input capacitance

Each pin's capacitance is the charge of a rising and of a falling ramp on it, over the
supply, while the flop holds its state. The capacitance column is the mean of the two.
The numbers come from the records of the three corners named above.

{table(["corner", "pin", "capacitance (fF)", "rise (fF)", "fall (fF)"], capacitance)}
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

The table compares the slew tables of each state's group (rise_transition and
fall_transition, or fall_transition alone for a clear arc) with the default group's at
the same grid point. It gives the entries where the state's slew is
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
    flops = "".join(f"{flop_section(config, name, found, records)}\n"
                    for name, found in inputs["flops"].items())
    sequential = ""
    if inputs["flops"]:
        named = " and ".join(short(name) for name in inputs["flops"])
        sequential = (f" The flop {named} has a clock arc and a clear arc on such grids, and "
                      f"its timing checks have a section of their own.")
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
on the axis that the midpoints of the grid cell's edges blame, up to {most} points an axis.{sequential}

{fit_section(fit_against_ref(records), records)}
{point_section(point, inputs['signoff'], records, run)}
{kit_section(inputs['kit'], inputs['signoff'], inputs['csv'], inputs['libs'])}
{flops}{conditional_section(conditional_groups(records))}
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
