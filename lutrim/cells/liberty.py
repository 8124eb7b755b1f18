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

# supply, pg_type, related_bias_pin, at the supply voltage
SUPPLIES = (("VPWR", "primary_power", "VPB", True), ("VGND", "primary_ground", "VNB", False),
            ("VPB", "nwell", None, True), ("VNB", "pwell", None, False))


def number(value):
    return f"{value:.{DIGITS}g}"


def template_name(shape):
    return f"del_{shape[0]}x{shape[1]}"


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


def arc_tables(found, index_1, index_2, where, holder=None):
    """The four tables of a timing group on its indices. A delay may be negative, as in
    the kit's own tables at slow ramps into light loads, but a transition may not."""
    shape = (len(index_1), len(index_2))
    checked = {}
    for key in TABLES:
        checked[key] = table(field(found, key, holder or where), shape, f"{where} {key}")
    for key in TRANSITIONS:
        for i, row in enumerate(checked[key]):
            for j, entry in enumerate(row):
                if entry < 0:
                    raise DataError(f"{where} {key}[{i}][{j}] (transition {index_1[i]:g} ns, "
                                    f"load {index_2[j]:g} pF) is {entry:g} ns; a transition "
                                    f"cannot be negative")
    return checked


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

    outputs = field(cell, "outputs", where)
    if not isinstance(outputs, dict) or not outputs:
        raise DataError(f"{where} outputs must be a non-empty mapping")
    checked_outputs = {}
    for pin, data in outputs.items():
        pin_where = f"{where} pin {name(pin, f'{where} output name')}"
        if pin in checked_inputs:
            raise DataError(f"{pin_where} is both an input and an output")
        checked_outputs[pin] = check_output(data, set(checked_inputs), pin_where)
    return {"name": cell_name, "area": area, "inputs": checked_inputs,
            "outputs": checked_outputs}


def check_output(data, inputs, where):
    function = field(data, "function", where)
    if not isinstance(function, str) or not function.strip() or '"' in function:
        raise DataError(f"{where} function is not a Boolean expression: {function!r}")
    unknown = sorted(set(NAME.findall(function)) - inputs)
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
        if "when" in arc:
            checked["when"] = check_when(arc["when"], related, inputs, arc_where)
            if not lets_through(parsed, related, sense, checked["when"]):
                raise DataError(f"{arc_where} when {checked['when']!r} blocks its own arc: "
                                f"in no input state that it allows does {function!r} "
                                f"{FOLLOWS[sense]} {related}")
            arc_where = f"{arc_where} when {checked['when']}"
        checked["index_1"] = index(field(arc, "index_1", arc_where), f"{arc_where} index_1")
        checked["index_2"] = index(field(arc, "index_2", arc_where), f"{arc_where} index_2")
        checked.update(arc_tables(arc, checked["index_1"], checked["index_2"], arc_where))
        arcs.append(checked)

    # one group per related pin, sense and condition (its literals in any order), and a
    # default group (no when) beside any conditional one, since a timer falls back to it
    seen = {}
    for arc in arcs:
        when = arc.get("when")
        key = (arc["related_pin"], arc["timing_sense"],
               frozenset(literals(when)) if when is not None else None)
        if key in seen:
            first = seen[key]
            condition = (f"when {first!r} and when {when!r}" if when is not None
                         else "no when (two default groups)")
            raise DataError(f"{where} has two {key[1]} timing groups from {key[0]} with "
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
        if when is not None and (related, sense, None) not in seen:
            raise DataError(f"{where} timing from {related} {sense} when {when!r} has no "
                            f"default group (without when) of its related pin and sense")
    return {"function": function, "timing": arcs}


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

    pins = []
    for pin, caps in cell["inputs"].items():
        pins.append(pin_group(pin, [Attribute("direction", EscapedString("input"))]
                              + [Attribute(key, number(caps[key])) for key in CAPACITANCES]))
    for pin, data in cell["outputs"].items():
        arcs = []
        for arc in data["timing"]:
            attributes = [
                Attribute("related_pin", EscapedString(arc["related_pin"])),
                Attribute("timing_sense", EscapedString(arc["timing_sense"])),
                Attribute("timing_type", EscapedString("combinational")),
            ]
            if "when" in arc:
                attributes += [Attribute("when", EscapedString(arc["when"])),
                               Attribute("sdf_cond", EscapedString(sdf_cond(arc["when"])))]
            arcs.append(Group("timing", [], attributes,
                              [table_group(key, arc) for key in TABLES]))
        pins.append(pin_group(pin, [
            Attribute("direction", EscapedString("output")),
            Attribute("function", EscapedString(data["function"])),
        ], arcs))
    return Group("cell", [EscapedString(cell["name"])], [Attribute("area", number(cell["area"]))],
                 pg_pins + pins)


def library_group(library):
    # ABC reads no table without its template's own indices, so each template takes
    # those of the first table of its shape, and every table repeats its own
    shapes = {}
    for cell in library["cells"]:
        for data in cell["outputs"].values():
            for arc in data["timing"]:
                shapes.setdefault((len(arc["index_1"]), len(arc["index_2"])), arc)
    attributes = [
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


def read_arc(group, where):
    arc = {"related_pin": text(one(group, "related_pin", where)),
           "timing_sense": text(one(group, "timing_sense", where))}
    where = f"{where} from {arc['related_pin']} {arc['timing_sense']}"
    when = read_condition(group, where)
    if when is not None:
        arc["when"] = when
        where = f"{where} when {when}"
    for key in TABLES:
        table_data = one_group(group, key, where)
        index_1 = rows(table_data, "index_1", f"{where} {key}")
        index_2 = rows(table_data, "index_2", f"{where} {key}")
        if len(index_1) != 1 or len(index_2) != 1:
            raise DataError(f"{where} {key} index is not one list")
        if "index_1" not in arc:
            arc["index_1"], arc["index_2"] = index_1[0], index_2[0]
        elif (index_1[0], index_2[0]) != (arc["index_1"], arc["index_2"]):
            raise DataError(f"{where} {key} has other indices than {TABLES[0]}")
        arc[key] = rows(table_data, "values", f"{where} {key}")
    return arc


def read_cell(group):
    cell = {"name": text(group.args[0]) if group.args else ""}
    where = f"cell {cell['name']}"
    cell["area"] = value(group, "area", where)
    cell["inputs"], cell["outputs"] = {}, {}
    for pin in group.get_groups("pin"):
        pin_name = text(pin.args[0]) if pin.args else ""
        pin_where = f"{where} pin {pin_name}"
        direction = text(one(pin, "direction", pin_where))
        if direction == "input":
            cell["inputs"][pin_name] = {key: value(pin, key, pin_where) for key in CAPACITANCES}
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
        corner = text(one(top, "default_operating_conditions", where))
        conditions = one_group(top, "operating_conditions", where, EscapedString(corner))
        library = {"name": text(top.args[0]),
                   "header": header.group(1).strip() if header else "",
                   "corner": corner,
                   **{key: value(conditions, key, f"{where} operating_conditions")
                      for key in ("voltage", "temperature", "process")},
                   "cells": [read_cell(cell) for cell in top.get_groups("cell")]}
        return check(library)
    except DataError as exc:
        message = str(exc)
        raise DataError(message if message.startswith(where) else f"{where}: {message}") \
            from None
