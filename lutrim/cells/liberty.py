"""NLDM Liberty of characterised cells, written and read with liberty-parser."""

import math
import numbers
import os
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from lutrim.cells import logic
from lutrim.errors import ConfigError, DataError

SENSES = ("positive_unate", "negative_unate", "non_unate")
# what the output does to the related pin in each sense
FOLLOWS = {"positive_unate": "follow", "negative_unate": "invert",
           "non_unate": "follow or invert"}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# tables of an output arc by its timing_type (a clear only drives the output low)
ARC_TABLES = {"combinational": TABLES, "rising_edge": TABLES,
              "clear": ("cell_fall", "fall_transition")}
# timing checks on an input pin, the 2-D ones against the clock
CHECKS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")
CONSTRAINTS = CHECKS + ("min_pulse_width",)
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
STATES = ("IQ", "IQ_N")
FF_KEYS = ("clocked_on", "next_state", "clear")
TRANSITIONS = ("rise_transition", "fall_transition")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
LIBRARY_KEYS = ("name", "header", "corner", "voltage", "temperature", "process", "cells")
UNITS = (("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1mA"),
         ("leakage_power_unit", "1nW"), ("pulling_resistance_unit", "1kohm"))
NAME = re.compile(r"[A-Za-z_]\w*")
# a when condition as the characteriser gives it: literals PIN or !PIN joined by &
WHEN = re.compile(r"!?[A-Za-z_]\w*(?:&!?[A-Za-z_]\w*)*")
SDF_LITERAL = re.compile(r"\s*([A-Za-z_]\w*)\s*==\s*1'b([01])\s*")
DIGITS = 10
# the library's comment names the digest of the card its cells were simulated with
CARD = re.compile(r"[0-9a-f]{16}")
CARD_COMMENT = re.compile(r"card ([0-9a-f]{16})")

# supply, pg_type, related_bias_pin, at the supply voltage
SUPPLIES = (("VPWR", "primary_power", "VPB", True), ("VGND", "primary_ground", "VNB", False),
            ("VPB", "nwell", None, True), ("VNB", "pwell", None, False))


def number(value):
    return f"{value:.{DIGITS}g}"


def template_name(shape):
    return f"del_{shape[0]}x{shape[1]}"


def constraint_template(shape):
    return f"vio_{shape[0]}x{shape[1]}" if len(shape) == 2 else f"width_{shape[0]}"


# checks


def field(mapping, key, where):
    if not isinstance(mapping, dict):
        raise DataError(f"{where} is not a mapping")
    if key not in mapping:
        raise DataError(f"{where} lacks {key!r}")
    return mapping[key]


def real(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise DataError(f"{where} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise DataError(f"{where} is {value}, not a finite number")
    return value


def name(value, where):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise DataError(f"{where} is not a Liberty name: {value!r}")
    return value


def sequence(value, where):
    if isinstance(value, (str, bytes, dict)) or not hasattr(value, "__len__"):
        raise DataError(f"{where} is not a list: {value!r}")
    return list(value)


def index(values, where):
    values = [real(v, f"{where}[{i}]") for i, v in enumerate(sequence(values, where))]
    if len(values) < 2:
        raise DataError(f"{where} has {len(values)} points; a table needs at least 2")
    for i in range(1, len(values)):
        if values[i] <= values[i - 1]:
            raise DataError(f"{where} does not increase at point {i}: "
                            f"{values[i - 1]} then {values[i]}")
    return values


def table(rows, shape, where):
    rows = sequence(rows, where)
    if len(rows) != shape[0]:
        raise DataError(f"{where} has {len(rows)} rows but index_1 has {shape[0]} points")
    checked = []
    for i, row in enumerate(rows):
        row = sequence(row, f"{where} row {i}")
        if len(row) != shape[1]:
            raise DataError(f"{where} row {i} has {len(row)} values but index_2 has "
                            f"{shape[1]} points")
        checked.append([real(v, f"{where}[{i}][{j}]") for j, v in enumerate(row)])
    return checked


def arc_tables(found, index_1, index_2, where, holder=None, keys=TABLES):
    """The tables of a timing group on its indices. A delay may be negative, as in the
    kit's own tables at slow ramps into light loads, but a transition may not."""
    shape = (len(index_1), len(index_2))
    checked = {}
    for key in keys:
        checked[key] = table(field(found, key, holder or where), shape, f"{where} {key}")
    for key in TRANSITIONS:
        if key not in checked:
            continue
        for i, row in enumerate(checked[key]):
            for j, entry in enumerate(row):
                if entry < 0:
                    raise DataError(f"{where} {key}[{i}][{j}] (transition {index_1[i]:g} ns, "
                                    f"load {index_2[j]:g} pF) is {entry:g} ns; a transition "
                                    f"cannot be negative")
    return checked


def default_group(cell, pin, output, where):
    """The one timing group with no when from pin to output of a read cell."""
    groups = [group for group in cell["outputs"].get(output, {}).get("timing", [])
              if group["related_pin"] == pin and "when" not in group]
    if len(groups) != 1:
        raise DataError(f"{where}: {cell['name']} has {len(groups)} default timing groups "
                        f"from {pin} to {output}, not one")
    return groups[0]


def literals(when):
    """The (pin, level) pairs of a when condition, in its own order."""
    return [(word.lstrip("!"), not word.startswith("!")) for word in when.split("&")]


def sdf_cond(when):
    """The SDF condition of a when condition, literal by literal."""
    return " && ".join(f"{pin} == 1'b{int(level)}" for pin, level in literals(when))


def check_when(when, related, inputs, where):
    if not isinstance(when, str) or not WHEN.fullmatch(when):
        raise DataError(f"{where} when {when!r} is not a conjunction of input pins, each "
                        f"PIN or !PIN, joined by '&'")
    pins = [pin for pin, _ in literals(when)]
    if related in pins:
        raise DataError(f"{where} when {when!r} names the related pin {related} itself")
    unknown = [pin for pin in pins if pin not in inputs]
    if unknown:
        raise DataError(f"{where} when {when!r} names {', '.join(unknown)}, "
                        f"not inputs of the cell")
    twice = sorted({pin for pin in pins if pins.count(pin) > 1})
    if twice:
        raise DataError(f"{where} when {when!r} names {', '.join(twice)} more than once")
    return when


def lets_through(function, related, sense, when):
    """Whether some side state that lets the arc through in its sense agrees with a when
    condition."""
    fixed = literals(when)
    for arc in logic.arcs(function):
        if arc.pin != related or sense not in ("non_unate", arc.sense):
            continue
        for state in arc.states:
            levels = dict(state)
            if all(levels.get(pin, level) == level for pin, level in fixed):
                return True
    return False


def overlap(first, second):
    """A state that satisfies two when conditions, as a condition itself, or None."""
    levels = dict(literals(first))
    for pin, level in literals(second):
        if levels.setdefault(pin, level) != level:
            return None
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def check(library):
    """The library with every number a float, or DataError naming the first fault."""
    out = {key: field(library, key, "library") for key in LIBRARY_KEYS}
    name(out["name"], "library name")
    if not isinstance(out["header"], str) or "*/" in out["header"]:
        raise DataError(f"library header must be text without '*/': {out['header']!r}")
    name(out["corner"], "library corner")
    if library.get("card") is not None:
        out["card"] = library["card"]
        if not isinstance(out["card"], str) or not CARD.fullmatch(out["card"]):
            raise DataError(f"library card digest must be 16 hex digits: {out['card']!r}")
    for key in ("voltage", "temperature", "process"):
        out[key] = real(out[key], f"library {key}")
    cells = sequence(out["cells"], "library cells")
    if not cells:
        raise DataError("library has no cells")
    out["cells"] = [check_cell(cell, i) for i, cell in enumerate(cells)]
    names = [cell["name"] for cell in out["cells"]]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise DataError(f"library has cell {', '.join(twice)} more than once")
    return out


def check_cell(cell, position):
    where = f"cell {position}"
    cell_name = name(field(cell, "name", where), f"{where} name")
    where = f"cell {cell_name}"
    area = real(field(cell, "area", where), f"{where} area")
    if area <= 0:
        raise DataError(f"{where} area is {area}; it must be positive")

    inputs = field(cell, "inputs", where)
    if not isinstance(inputs, dict) or not inputs:
        raise DataError(f"{where} inputs must be a non-empty mapping")
    checked_inputs = {}
    for pin, caps in inputs.items():
        pin_where = f"{where} pin {name(pin, f'{where} input name')}"
        checked_inputs[pin] = {key: real(field(caps, key, pin_where), f"{pin_where} {key}")
                               for key in CAPACITANCES}
        if "clock" in caps:
            if caps["clock"] is not True:
                raise DataError(f"{pin_where} clock is {caps['clock']!r}; mark the clock pin "
                                f"with True and leave the key out on every other pin")
            checked_inputs[pin]["clock"] = True

    ff = None
    if "ff" in cell:
        ff = check_ff(cell["ff"], checked_inputs, f"{where} ff")
    clocks = [pin for pin, data in checked_inputs.items() if data.get("clock")]
    if ff is None and clocks:
        raise DataError(f"{where} pin {clocks[0]} is marked clock but the cell has no ff group")
    if ff is not None:
        for pin in clocks:
            if pin != ff["clocked_on"]:
                raise DataError(f"{where} has a second clock pin {pin}; the ff is clocked on "
                                f"{ff['clocked_on']} alone")
        if not clocks:
            raise DataError(f"{where} pin {ff['clocked_on']} clocks the ff but is not marked "
                            f"clock")

    for pin, caps in inputs.items():
        constraints = caps.get("constraints")
        if constraints is None:
            continue
        constraints = check_constraints(constraints, pin, ff, f"{where} pin {pin}")
        if constraints:
            checked_inputs[pin]["constraints"] = constraints

    outputs = field(cell, "outputs", where)
    if not isinstance(outputs, dict) or not outputs:
        raise DataError(f"{where} outputs must be a non-empty mapping")
    checked_outputs = {}
    for pin, data in outputs.items():
        pin_where = f"{where} pin {name(pin, f'{where} output name')}"
        if pin in checked_inputs:
            raise DataError(f"{pin_where} is both an input and an output")
        checked_outputs[pin] = check_output(data, set(checked_inputs), ff, pin_where)
    checked = {"name": cell_name, "area": area}
    if ff is not None:
        checked["ff"] = ff
    checked.update(inputs=checked_inputs, outputs=checked_outputs)
    return checked


def check_ff(ff, inputs, where):
    """The clocked_on, next_state and clear functions of a flip-flop, each over the
    cell's inputs."""
    if not isinstance(ff, dict):
        raise DataError(f"{where} is not a mapping")
    unknown = [key for key in ff if key not in FF_KEYS]
    if unknown:
        raise DataError(f"{where} has {', '.join(map(repr, unknown))}; an ff group takes "
                        f"{', '.join(FF_KEYS)} only")
    for state in STATES:
        if state in inputs:
            raise DataError(f"{where} names its state {state}, which is also an input pin")
    checked = {}
    for key in FF_KEYS:
        if key == "clear" and key not in ff:
            continue
        function = field(ff, key, where)
        if not isinstance(function, str) or not function.strip() or '"' in function:
            raise DataError(f"{where} {key} is not a Boolean expression: {function!r}")
        try:
            parsed = logic.Function(function)
        except ConfigError as exc:
            raise DataError(f"{where} {key} cannot be parsed: {exc}") from None
        unknown = [pin for pin in parsed.inputs if pin not in inputs]
        if unknown:
            raise DataError(f"{where} {key} {function!r} names {', '.join(unknown)}, "
                            f"not inputs of the cell")
        checked[key] = function
    if not NAME.fullmatch(checked["clocked_on"]):
        raise DataError(f"{where} clocked_on {checked['clocked_on']!r} is not a single input "
                        f"pin")
    return checked


def unclear(ff, pin):
    """Why a pin has no part in the ff's clear, or None if it has."""
    if "clear" not in ff:
        return "the ff group has no clear"
    if pin not in logic.Function(ff["clear"]).inputs:
        return f"the ff's clear {ff['clear']!r} does not name it"
    return None


def check_constraints(constraints, pin, ff, where):
    """The timing checks on an input pin. A 2-D check runs on the clock pin's transition
    (index_1) and this pin's own (index_2), and its values may be negative, as the kit's
    setup and hold are. A pulse width runs on this pin's transition alone."""
    checked = []
    for i, constraint in enumerate(sequence(constraints, f"{where} constraints")):
        constraint_where = f"{where} constraint {i}"
        related = field(constraint, "related_pin", constraint_where)
        kind = field(constraint, "timing_type", constraint_where)
        if kind not in CONSTRAINTS:
            raise DataError(f"{constraint_where} timing_type {kind!r} is not one of "
                            f"{', '.join(CONSTRAINTS)}")
        constraint_where = f"{where} timing from {related} {kind}"
        if ff is None:
            raise DataError(f"{constraint_where} needs an ff group; the cell has none")
        out = {"related_pin": related, "timing_type": kind}

        if kind in CHECKS:
            if related == pin:
                raise DataError(f"{constraint_where} is related to the pin itself; a {kind} "
                                f"is related to the clock pin {ff['clocked_on']}")
            if related != ff["clocked_on"]:
                raise DataError(f"{constraint_where} is related to {related}, not to the clock "
                                f"pin {ff['clocked_on']}")
            reason = unclear(ff, pin) if kind in ("recovery_rising", "removal_rising") else None
            if reason:
                raise DataError(f"{constraint_where} is on {pin}, but {reason}")
        else:
            if related != pin:
                raise DataError(f"{constraint_where} is related to {related}; a "
                                f"min_pulse_width is related to the pin itself")
            if "index_2" in constraint:
                raise DataError(f"{constraint_where} has index_2; a min_pulse_width table "
                                f"has index_1 only")

        out["index_1"] = index(field(constraint, "index_1", constraint_where),
                               f"{constraint_where} index_1")
        if kind in CHECKS:
            out["index_2"] = index(field(constraint, "index_2", constraint_where),
                                   f"{constraint_where} index_2")
        keys = [key for key in CONSTRAINT_TABLES if key in constraint]
        if not keys:
            raise DataError(f"{constraint_where} has neither rise_constraint nor "
                            f"fall_constraint")
        for key in keys:
            key_where = f"{constraint_where} {key}"
            if kind in CHECKS:
                out[key] = table(constraint[key], (len(out["index_1"]), len(out["index_2"])),
                                 key_where)
                continue
            values = sequence(constraint[key], key_where)
            if len(values) != len(out["index_1"]):
                raise DataError(f"{key_where} has {len(values)} values but index_1 has "
                                f"{len(out['index_1'])} points")
            out[key] = [real(v, f"{key_where}[{j}]") for j, v in enumerate(values)]
            for j, width in enumerate(out[key]):
                if width <= 0:
                    raise DataError(f"{key_where}[{j}] (transition {out['index_1'][j]:g} ns) "
                                    f"is {width:g} ns; a pulse width must be positive")
        checked.append(out)

    seen = set()
    for out in checked:
        key = (out["related_pin"], out["timing_type"])
        if key in seen:
            raise DataError(f"{where} has two {key[1]} timing groups from {key[0]}")
        seen.add(key)
    return checked


def check_output(data, inputs, ff, where):
    function = field(data, "function", where)
    if not isinstance(function, str) or not function.strip() or '"' in function:
        raise DataError(f"{where} function is not a Boolean expression: {function!r}")
    names = set(NAME.findall(function))
    if ff is not None:
        unknown = sorted(names - set(STATES))
        if unknown:
            raise DataError(f"{where} function {function!r} names {', '.join(unknown)}; the "
                            f"output of a cell with an ff group follows IQ or IQ_N only")
    else:
        states = [state for state in STATES if state in names and state not in inputs]
        if states:
            raise DataError(f"{where} function {function!r} names {', '.join(states)}, the "
                            f"state of an ff group, but the cell has no ff group")
        unknown = sorted(names - inputs)
        if unknown:
            raise DataError(f"{where} function {function!r} names {', '.join(unknown)}, "
                            f"not inputs of the cell")
    try:
        parsed = logic.Function(function)
    except ConfigError as exc:
        raise DataError(f"{where} function cannot be parsed: {exc}") from None
    arcs = []
    for i, arc in enumerate(sequence(field(data, "timing", where), f"{where} timing")):
        arc_where = f"{where} timing {i}"
        related = field(arc, "related_pin", arc_where)
        if not isinstance(related, str) or related not in inputs:
            raise DataError(f"{arc_where} related_pin {related!r} is not an input of the cell")
        arc_where = f"{where} timing from {related}"
        sense = field(arc, "timing_sense", arc_where)
        if sense not in SENSES:
            raise DataError(f"{arc_where} timing_sense {sense!r} is not one of "
                            f"{', '.join(SENSES)}")
        checked = {"related_pin": related, "timing_sense": sense}
        arc_where = f"{arc_where} {sense}"
        kind = arc.get("timing_type", "combinational")
        if kind not in ARC_TABLES:
            raise DataError(f"{arc_where} timing_type {kind!r} is not one of "
                            f"{', '.join(ARC_TABLES)}")
        if kind == "combinational":
            if ff is not None:
                raise DataError(f"{arc_where} is combinational, but the output of a cell with "
                                f"an ff group has rising_edge and clear arcs only")
        else:
            checked["timing_type"] = kind
            arc_where = f"{arc_where} {kind}"
            check_sequential(arc, kind, ff, arc_where)
        if "when" in arc:
            checked["when"] = check_when(arc["when"], related, inputs, arc_where)
            # a clear acts in every state of the other inputs
            if kind != "clear" and not lets_through(parsed, related, sense, checked["when"]):
                raise DataError(f"{arc_where} when {checked['when']!r} blocks its own arc: "
                                f"in no input state that it allows does {function!r} "
                                f"{FOLLOWS[sense]} {related}")
            arc_where = f"{arc_where} when {checked['when']}"
        checked["index_1"] = index(field(arc, "index_1", arc_where), f"{arc_where} index_1")
        checked["index_2"] = index(field(arc, "index_2", arc_where), f"{arc_where} index_2")
        checked.update(arc_tables(arc, checked["index_1"], checked["index_2"], arc_where,
                                  keys=ARC_TABLES[kind]))
        arcs.append(checked)

    # one group per related pin, sense, type and condition (its literals in any order),
    # and a default group (no when) beside any conditional one, since a timer falls back
    # to it
    seen = {}
    for arc in arcs:
        when, kind = arc.get("when"), arc.get("timing_type", "combinational")
        key = (arc["related_pin"], arc["timing_sense"], kind,
               frozenset(literals(when)) if when is not None else None)
        if key in seen:
            first = seen[key]
            condition = (f"when {first!r} and when {when!r}" if when is not None
                         else "no when (two default groups)")
            label = key[1] if kind == "combinational" else f"{key[1]} {kind}"
            raise DataError(f"{where} has two {label} timing groups from {key[0]} with "
                            f"{condition}")
        seen[key] = when

    # a timer picks the group whose condition holds, so no state may satisfy two of them
    conditional = [arc for arc in arcs if "when" in arc]
    for number, first in enumerate(conditional):
        for second in conditional[number + 1:]:
            if (first["related_pin"], first["timing_sense"]) != \
                    (second["related_pin"], second["timing_sense"]):
                continue
            both = overlap(first["when"], second["when"])
            if both is not None:
                raise DataError(f"{where} timing from {first['related_pin']} "
                                f"{first['timing_sense']} has groups when {first['when']!r} "
                                f"and when {second['when']!r}, which overlap: the state "
                                f"{both} satisfies both")
    for arc in arcs:
        related, sense, when = arc["related_pin"], arc["timing_sense"], arc.get("when")
        kind = arc.get("timing_type", "combinational")
        if when is not None and (related, sense, kind, None) not in seen:
            label = sense if kind == "combinational" else f"{sense} {kind}"
            raise DataError(f"{where} timing from {related} {label} when {when!r} has no "
                            f"default group (without when) of its related pin, sense and "
                            f"type")
    return {"function": function, "timing": arcs}


def check_sequential(arc, kind, ff, where):
    """A rising_edge arc comes from the clock pin and takes no condition, and a clear
    arc comes from a pin of the clear."""
    if ff is None:
        raise DataError(f"{where} needs an ff group; the cell has none")
    sense = arc["timing_sense"]
    if kind == "rising_edge":
        if sense != "non_unate":
            raise DataError(f"{where} has timing_sense {sense}; a rising_edge arc is "
                            f"non_unate")
        if arc["related_pin"] != ff["clocked_on"]:
            raise DataError(f"{where} is related to {arc['related_pin']}, not to the clock "
                            f"pin {ff['clocked_on']}")
    else:
        if sense != "positive_unate":
            raise DataError(f"{where} has timing_sense {sense}; a clear arc is "
                            f"positive_unate, its output falling as the pin falls")
        reason = unclear(ff, arc["related_pin"])
        if reason:
            raise DataError(f"{where} is related to {arc['related_pin']}, but {reason}")
    if "when" in arc and kind == "rising_edge":
        raise DataError(f"{where} has when {arc['when']!r}; a {kind} arc takes none")
    extra = [key for key in TABLES if key in arc and key not in ARC_TABLES[kind]]
    if extra:
        raise DataError(f"{where} has {', '.join(extra)}; a {kind} arc has "
                        f"{' and '.join(ARC_TABLES[kind])} only")


# writer


def quoted(values):
    return EscapedString(", ".join(number(v) for v in values))


def table_group(key, arc):
    shape = (len(arc["index_1"]), len(arc["index_2"]))
    return Group(key, [EscapedString(template_name(shape))], [
        Attribute("index_1", [quoted(arc["index_1"])]),
        Attribute("index_2", [quoted(arc["index_2"])]),
        Attribute("values", [quoted(row) for row in arc[key]]),
    ])


def constraint_group(key, constraint):
    if "index_2" in constraint:
        shape = (len(constraint["index_1"]), len(constraint["index_2"]))
        return Group(key, [EscapedString(constraint_template(shape))], [
            Attribute("index_1", [quoted(constraint["index_1"])]),
            Attribute("index_2", [quoted(constraint["index_2"])]),
            Attribute("values", [quoted(row) for row in constraint[key]]),
        ])
    shape = (len(constraint["index_1"]),)
    return Group(key, [EscapedString(constraint_template(shape))], [
        Attribute("index_1", [quoted(constraint["index_1"])]),
        Attribute("values", [quoted(constraint[key])]),
    ])


def pin_group(pin, attributes, groups=None):
    return Group("pin", [EscapedString(pin)], attributes + [
        Attribute("related_ground_pin", EscapedString("VGND")),
        Attribute("related_power_pin", EscapedString("VPWR")),
    ], groups)


def cell_group(cell):
    pg_pins = []
    for supply, kind, bias, _ in SUPPLIES:
        attributes = [Attribute("pg_type", EscapedString(kind))]
        if bias:
            attributes.append(Attribute("related_bias_pin", EscapedString(bias)))
        attributes.append(Attribute("voltage_name", EscapedString(supply)))
        pg_pins.append(Group("pg_pin", [EscapedString(supply)], attributes))

    flops = []
    if "ff" in cell:
        flops.append(Group("ff", [EscapedString(state) for state in STATES], [
            Attribute(key, EscapedString(cell["ff"][key])) for key in FF_KEYS
            if key in cell["ff"]]))

    pins = []
    for pin, caps in cell["inputs"].items():
        attributes = [Attribute("direction", EscapedString("input"))]
        attributes += [Attribute(key, number(caps[key])) for key in CAPACITANCES]
        if caps.get("clock"):
            attributes.append(Attribute("clock", EscapedString("true")))
        checks = [Group("timing", [], [
            Attribute("related_pin", EscapedString(constraint["related_pin"])),
            Attribute("timing_type", EscapedString(constraint["timing_type"])),
        ], [constraint_group(key, constraint) for key in CONSTRAINT_TABLES
            if key in constraint]) for constraint in caps.get("constraints", [])]
        pins.append(pin_group(pin, attributes, checks))
    for pin, data in cell["outputs"].items():
        arcs = []
        for arc in data["timing"]:
            kind = arc.get("timing_type", "combinational")
            attributes = [
                Attribute("related_pin", EscapedString(arc["related_pin"])),
                Attribute("timing_sense", EscapedString(arc["timing_sense"])),
                Attribute("timing_type", EscapedString(kind)),
            ]
            if "when" in arc:
                attributes += [Attribute("when", EscapedString(arc["when"])),
                               Attribute("sdf_cond", EscapedString(sdf_cond(arc["when"])))]
            arcs.append(Group("timing", [], attributes,
                              [table_group(key, arc) for key in ARC_TABLES[kind]]))
        pins.append(pin_group(pin, [
            Attribute("direction", EscapedString("output")),
            Attribute("function", EscapedString(data["function"])),
        ], arcs))
    return Group("cell", [EscapedString(cell["name"])], [Attribute("area", number(cell["area"]))],
                 flops + pg_pins + pins)


def library_group(library):
    # ABC reads no table without its template's own indices, so each template takes
    # those of the first table of its shape, and every table repeats its own
    shapes, checks = {}, {}
    for cell in library["cells"]:
        for data in cell["outputs"].values():
            for arc in data["timing"]:
                shapes.setdefault((len(arc["index_1"]), len(arc["index_2"])), arc)
        for caps in cell["inputs"].values():
            for constraint in caps.get("constraints", []):
                shape = tuple(len(constraint[key]) for key in ("index_1", "index_2")
                              if key in constraint)
                checks.setdefault(shape, constraint)
    attributes = []
    if library.get("card") is not None:
        attributes.append(Attribute("comment", EscapedString(f"card {library['card']}")))
    attributes += [
        Attribute("delay_model", EscapedString("table_lookup")),
        *[Attribute(key, EscapedString(unit)) for key, unit in UNITS],
        Attribute("capacitive_load_unit", ["1", "pf"]),
        Attribute("nom_process", number(library["process"])),
        Attribute("nom_voltage", number(library["voltage"])),
        Attribute("nom_temperature", number(library["temperature"])),
    ]
    for sense in ("rise", "fall"):
        attributes += [
            Attribute(f"input_threshold_pct_{sense}", "50"),
            Attribute(f"output_threshold_pct_{sense}", "50"),
            Attribute(f"slew_lower_threshold_pct_{sense}", "20"),
            Attribute(f"slew_upper_threshold_pct_{sense}", "80"),
        ]
    attributes.append(Attribute("slew_derate_from_library", "1"))
    for supply, _, _, powered in SUPPLIES:
        attributes.append(Attribute("voltage_map",
                                    [supply, number(library["voltage"] if powered else 0.0)]))
    attributes.append(Attribute("default_operating_conditions",
                                EscapedString(library["corner"])))

    conditions = Group("operating_conditions", [EscapedString(library["corner"])], [
        Attribute("process", number(library["process"])),
        Attribute("voltage", number(library["voltage"])),
        Attribute("temperature", number(library["temperature"])),
    ])
    templates = [Group("lu_table_template", [EscapedString(template_name(shape))], [
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [quoted(shapes[shape]["index_1"])]),
        Attribute("index_2", [quoted(shapes[shape]["index_2"])]),
    ]) for shape in sorted(shapes)]
    for shape in sorted(checks, key=lambda shape: (-len(shape), shape)):
        if len(shape) == 2:
            variables = [Attribute("variable_1", "related_pin_transition"),
                         Attribute("variable_2", "constrained_pin_transition")]
        else:
            variables = [Attribute("variable_1", "related_pin_transition")]
        templates.append(Group("lu_table_template", [EscapedString(constraint_template(shape))],
                               variables + [Attribute(key, [quoted(checks[shape][key])])
                                            for key in ("index_1", "index_2")
                                            if key in checks[shape]]))
    return Group("library", [EscapedString(library["name"])], attributes,
                 [conditions] + templates + [cell_group(cell) for cell in library["cells"]])


def render(library):
    library = check(library)
    return f"/* {library['header']} */\n{library_group(library)}\n"


def write(path, library):
    text = render(library)
    path = Path(path)
    temp = path.with_name(path.name + ".part")
    temp.write_text(text)
    os.replace(temp, path)


# reader


def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def one(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise DataError(f"{where} has {len(values)} {key} attributes, not one")
    return values[0]


def at_most_one(group, key, where):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise DataError(f"{where} has {len(values)} {key} attributes: "
                        f"{', '.join(repr(text(v)) for v in values)}")
    return text(values[0]) if values else None


def one_group(group, kind, where, argument=None):
    groups = group.get_groups(kind, argument)
    if len(groups) != 1:
        label = f"{kind} ({argument})" if argument else kind
        raise DataError(f"{where} has {len(groups)} {label} groups, not one")
    return groups[0]


def value(group, key, where):
    found = text(one(group, key, where))
    try:
        return float(found)
    except ValueError:
        raise DataError(f"{where} {key} is not a number: {found!r}") from None


def rows(group, key, where):
    found = one(group, key, where)
    if not isinstance(found, list):
        found = [found]
    out = []
    for i, row in enumerate(found):
        if not isinstance(row, EscapedString):
            raise DataError(f"{where} {key} row {i} is not a quoted list of numbers: "
                            f"{text(row)!r}")
        out.append([])
        for j, word in enumerate(row.value.split(",")):
            try:
                out[-1].append(float(word))
            except ValueError:
                raise DataError(f"{where} {key} row {i} value {j} is not a number: "
                                f"{word.strip()!r}") from None
    return out


def read_condition(group, where):
    """The when condition of a timing group, or None, held to its sdf_cond."""
    when = at_most_one(group, "when", where)
    cond = at_most_one(group, "sdf_cond", where)
    if when is None:
        if cond is not None:
            raise DataError(f"{where} has sdf_cond {cond!r} but no when")
        return None
    if cond is None:
        raise DataError(f"{where} has when {when!r} but no sdf_cond")
    # a when of another form is refused, by name, when the library is checked
    if WHEN.fullmatch(when):
        terms = []
        for term in cond.split("&&"):
            match = SDF_LITERAL.fullmatch(term)
            terms.append((match.group(1), match.group(2) == "1") if match else None)
        if terms != literals(when):
            raise DataError(f"{where} sdf_cond {cond!r} does not agree with when {when!r}, "
                            f"which gives {sdf_cond(when)!r}")
    return when


def strange_tables(group, keys, kind, where):
    """Refuses a table group that a timing group of its type does not have."""
    for key in TABLES + CONSTRAINT_TABLES:
        if key not in keys and group.get_groups(key):
            raise DataError(f"{where} has a {key} group; a {kind} group has "
                            f"{' and '.join(keys)} only")


def one_list(group, key, where):
    found = rows(group, key, where)
    if len(found) != 1:
        raise DataError(f"{where} {key} is not one list")
    return found[0]


def read_arc(group, where):
    arc = {"related_pin": text(one(group, "related_pin", where)),
           "timing_sense": text(one(group, "timing_sense", where))}
    where = f"{where} from {arc['related_pin']} {arc['timing_sense']}"
    kind = at_most_one(group, "timing_type", where)
    kind = "combinational" if kind is None else kind
    if kind not in ARC_TABLES:
        raise DataError(f"{where} timing_type {kind!r} is not one of {', '.join(ARC_TABLES)}")
    if kind != "combinational":
        arc["timing_type"] = kind
        where = f"{where} {kind}"
    when = read_condition(group, where)
    if when is not None:
        arc["when"] = when
        where = f"{where} when {when}"
    keys = ARC_TABLES[kind]
    strange_tables(group, keys, kind, where)
    for key in keys:
        table_data = one_group(group, key, where)
        index_1 = rows(table_data, "index_1", f"{where} {key}")
        index_2 = rows(table_data, "index_2", f"{where} {key}")
        if len(index_1) != 1 or len(index_2) != 1:
            raise DataError(f"{where} {key} index is not one list")
        if "index_1" not in arc:
            arc["index_1"], arc["index_2"] = index_1[0], index_2[0]
        elif (index_1[0], index_2[0]) != (arc["index_1"], arc["index_2"]):
            raise DataError(f"{where} {key} has other indices than {keys[0]}")
        arc[key] = rows(table_data, "values", f"{where} {key}")
    return arc


def read_constraint(group, where):
    constraint = {"related_pin": text(one(group, "related_pin", where)),
                  "timing_type": text(one(group, "timing_type", where))}
    kind = constraint["timing_type"]
    where = f"{where} from {constraint['related_pin']} {kind}"
    if kind not in CONSTRAINTS:
        raise DataError(f"{where} timing_type {kind!r} is not one of {', '.join(CONSTRAINTS)}")
    when = at_most_one(group, "when", where)
    if when is not None:
        raise DataError(f"{where} has when {when!r}; a timing check takes none")
    strange_tables(group, CONSTRAINT_TABLES, kind, where)
    first = None
    for key in CONSTRAINT_TABLES:
        if not group.get_groups(key):
            continue
        table_data = one_group(group, key, where)
        key_where = f"{where} {key}"
        indices = {"index_1": one_list(table_data, "index_1", key_where)}
        if kind in CHECKS:
            indices["index_2"] = one_list(table_data, "index_2", key_where)
            constraint[key] = rows(table_data, "values", key_where)
        else:
            if table_data.get_attributes("index_2"):
                raise DataError(f"{key_where} has index_2; a min_pulse_width table has "
                                f"index_1 only")
            constraint[key] = one_list(table_data, "values", key_where)
        if first is None:
            first = key
            constraint.update(indices)
        elif any(constraint[key_name] != points for key_name, points in indices.items()):
            raise DataError(f"{key_where} has other indices than {first}")
    return constraint


def read_clock(pin, where):
    """True for clock : "true"; nothing for "false" or no clock attribute."""
    found = at_most_one(pin, "clock", where)
    if found not in (None, "true", "false"):
        raise DataError(f"{where} clock is {found!r}, not \"true\" or \"false\"")
    return found == "true"


def read_ff(group, where):
    found = group.get_groups("ff")
    if len(found) > 1:
        raise DataError(f"{where} has {len(found)} ff groups; a cell takes at most one")
    if not found:
        return None
    ff = found[0]
    states = [text(arg) for arg in ff.args]
    if states != list(STATES):
        raise DataError(f"{where} ff ({', '.join(map(repr, states))}) does not name its state "
                        f"(\"IQ\", \"IQ_N\")")
    where = f"{where} ff"
    unknown = sorted({attribute.name for attribute in ff.attributes} - set(FF_KEYS))
    if unknown:
        raise DataError(f"{where} has {', '.join(unknown)}; an ff group takes "
                        f"{', '.join(FF_KEYS)} only")
    out = {key: text(one(ff, key, where)) for key in FF_KEYS[:2]}
    clear = at_most_one(ff, "clear", where)
    if clear is not None:
        out["clear"] = clear
    return out


def read_cell(group):
    cell = {"name": text(group.args[0]) if group.args else ""}
    where = f"cell {cell['name']}"
    cell["area"] = value(group, "area", where)
    ff = read_ff(group, where)
    if ff is not None:
        cell["ff"] = ff
    cell["inputs"], cell["outputs"] = {}, {}
    for pin in group.get_groups("pin"):
        pin_name = text(pin.args[0]) if pin.args else ""
        pin_where = f"{where} pin {pin_name}"
        direction = text(one(pin, "direction", pin_where))
        if direction == "input":
            data = {key: value(pin, key, pin_where) for key in CAPACITANCES}
            if read_clock(pin, pin_where):
                data["clock"] = True
            constraints = [read_constraint(check, f"{pin_where} timing")
                           for check in pin.get_groups("timing")]
            if constraints:
                data["constraints"] = constraints
            cell["inputs"][pin_name] = data
        elif direction == "output":
            cell["outputs"][pin_name] = {
                "function": text(one(pin, "function", pin_where)),
                "timing": [read_arc(arc, f"{pin_where} timing")
                           for arc in pin.get_groups("timing")]}
        else:
            raise DataError(f"{pin_where} has direction {direction!r}")
    return cell


def scan(text, start=0, depth=0):
    """Positions of braces and semicolons outside strings and comments, with the
    nesting depth after each."""
    index = start
    while index < len(text):
        char = text[index]
        if text.startswith("/*", index):
            close = text.find("*/", index + 2)
            index = len(text) if close < 0 else close + 2
            continue
        if char == '"':
            index += 1
            while index < len(text) and text[index] != '"':
                index += 2 if text[index] == "\\" else 1
        elif char == "{":
            depth += 1
            yield index, depth
        elif char == "}":
            depth -= 1
            yield index, depth
        elif char == ";":
            yield index, depth
        index += 1


def unparsable(source, where, exc):
    """What is wrong with a file that the parser refused, in words."""
    if not source.strip():
        return f"{where} is empty"
    depth = 0
    for index, depth in scan(source):
        if depth < 0:
            line = source.count("\n", 0, index) + 1
            return f"{where} closes a group that is not open, with the '}}' on line {line}"
    if depth > 0:
        return (f"{where} ends with {depth} group{'s' if depth > 1 else ''} still open: "
                f"a closing brace '}}' is missing")
    # the parser raises its own error types and bare assertions
    return f"{where} cannot be parsed: {exc}"


def read(path):
    path = Path(path)
    where = f"Liberty file {path}"
    try:
        source = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{where} is missing") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise DataError(f"{where} cannot be read: {exc}") from None
    try:
        top = parse_liberty(source)
    except Exception as exc:
        raise DataError(unparsable(source, where, exc)) from None
    if top.group_name != "library" or not top.args:
        raise DataError(f"{where} holds no library group")

    try:
        # numbers are taken in the units the writer uses
        for key, unit in UNITS:
            if text(one(top, key, where)) != unit:
                raise DataError(f"{where} {key} is not {unit}")
        load_unit = [text(v).lower() for v in one(top, "capacitive_load_unit", where)]
        if load_unit not in (["1", "pf"], ["1.0", "pf"]):
            raise DataError(f"{where} capacitive_load_unit is not (1, pf)")

        header = re.match(r"\s*/\*(.*?)\*/", source, re.DOTALL)
        comment = at_most_one(top, "comment", where)
        card = None
        if comment is not None:
            found = CARD_COMMENT.fullmatch(comment.strip())
            if found is None:
                raise DataError(f"{where} comment {comment!r} names no card digest")
            card = found.group(1)
        corner = text(one(top, "default_operating_conditions", where))
        conditions = one_group(top, "operating_conditions", where, EscapedString(corner))
        library = {"name": text(top.args[0]),
                   "header": header.group(1).strip() if header else "",
                   "card": card, "corner": corner,
                   **{key: value(conditions, key, f"{where} operating_conditions")
                      for key in ("voltage", "temperature", "process")},
                   "cells": [read_cell(cell) for cell in top.get_groups("cell")]}
        return check(library)
    except DataError as exc:
        message = str(exc)
        raise DataError(message if message.startswith(where) else f"{where}: {message}") \
            from None
