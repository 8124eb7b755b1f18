"""NLDM characterisation of combinational cells with ngspice."""
import bisect
import json
import math
import re
import time
from contextlib import ExitStack
from pathlib import Path
from string import Template

from liberty.parser import parse_liberty

from lutrim import cards, paths
from lutrim.cells import flop, grid, lef, liberty, logic, netlists
from lutrim.config import ROOT
from lutrim.errors import DataError, KitError
from lutrim.files import Outputs, made_by, read_json
from lutrim.kits import adapter
from lutrim.ngspice import Job, hold, read_printed, run_jobs, workers

DECK = ROOT / "decks" / "cell_arcs.sp"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
MEASURES = ("d1", "d2", "t1", "t2", "e1", "e2", "q1", "q2")

# The kit's thresholds: 50% for delay, 20% to 80% for slew, so a straight ramp takes
# slew / 0.6 from rail to rail.
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP = SLEW_HIGH - SLEW_LOW

START_NS = 0.05

STEPS_PER_TRANSITION = 40

# points in one ngspice session, which loads the kit's models in about 3 s
SESSION_POINTS = 150
SESSION_LEAST = 20


def card_file(config, corner):
    """The literal card of a corner; the kit's own devices at tt."""
    if corner == "tt":
        return None
    if corner == "ref":
        path = paths.reference(config.kit) / "ref.spice"
        if not path.is_file():
            raise DataError(f"no reference card {path}; run lutrim targets")
        return path
    if corner == "fit":
        return cards.write_fit(config)
    raise DataError(f"unknown corner {corner!r} (corners: {', '.join(netlists.CORNERS)})")


def card_record(config, corner):
    """The record that defines a corner's card, or None at tt, where the kit's own
    devices are simulated."""
    if corner == "tt":
        return None
    if corner == "ref":
        path = paths.reference(config.kit) / "ref.json"
        if not path.is_file():
            raise DataError(f"no reference card record {path}; run lutrim targets")
        return path
    if corner == "fit":
        return paths.committed_fit(config.kit)
    raise DataError(f"unknown corner {corner!r} (corners: {', '.join(netlists.CORNERS)})")


def card_digest(config, corner):
    """The digest of the devices that a corner simulates (cards.digest)."""
    record = card_record(config, corner)
    if record is None:
        return cards.digest(adapter(config), {}, {})
    params, multipliers = cards.read_record(record, config)
    return cards.digest(adapter(config), params, multipliers)


def kit_liberty(config):
    """The path and text of the kit's Liberty."""
    path = adapter(config).pdk_root / config.section("cells")["liberty"]
    if not path.is_file():
        raise KitError(f"kit Liberty {path} is missing")
    return path, path.read_text()


def kit_cell_text(config, cell):
    """The group of a cell in the kit's Liberty, and the file's name for messages."""
    path, text = kit_liberty(config)
    return cell_group(text, netlists.full_name(config, cell), path.name), path.name


def kit_template(text, name, where):
    """The variables of one of the kit's table templates, in order."""
    found = re.search(rf'lu_table_template\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{([^}}]*)\}}',
                      text)
    if found is None:
        raise DataError(f"{where} has no lu_table_template {name}")
    return re.findall(r'variable_\d\s*:\s*"?(\w+)"?\s*;', found.group(1))


def cell_group(text, name, where):
    """The text of a cell's group, from its head to its closing brace."""
    start = text.find(f'cell ("{name}")')
    if start < 0:
        raise KitError(f"{where} has no cell {name}")
    for index, depth in liberty.scan(text, start):
        if depth == 0 and text[index] == "}":
            return text[start:index + 1]
    raise DataError(f"{where}: the group of cell {name} is not closed")


def kit_checks(text, name, where):
    """The timing checks of a cell in the kit's Liberty by (pin, timing_type). Each table
    must run on the related pin's transition first, as ours do, or the entries would be
    set side by side transposed."""
    body = cell_group(text, name, where)
    try:
        cell = parse_liberty(body)
    except Exception as exc:
        raise DataError(f"{where}: the group of cell {name} cannot be parsed: {exc}") from None
    groups, templates = {}, {}
    for pin in cell.get_groups("pin"):
        pin_name = liberty.text(pin.args[0]) if pin.args else ""
        place = f"{where} cell {name} pin {pin_name} timing"
        for group in pin.get_groups("timing"):
            if liberty.at_most_one(group, "timing_type", place) not in liberty.CONSTRAINTS:
                continue
            found = liberty.read_constraint(group, place)
            groups[(pin_name, found["timing_type"])] = found
            for key in liberty.CONSTRAINT_TABLES:
                for table in group.get_groups(key):
                    wanted = (["related_pin_transition", "constrained_pin_transition"]
                              if found["timing_type"] in liberty.CHECKS
                              else ["related_pin_transition"])
                    template = liberty.text(table.args[0]) if table.args else ""
                    if template not in templates:
                        templates[template] = kit_template(text, template, where)
                    if templates[template] != wanted:
                        raise DataError(f"{where}: template {template} of {name} pin "
                                        f"{pin_name} {found['timing_type']} {key} runs on "
                                        f"{', '.join(templates[template]) or 'no variable'}, "
                                        f"not {', '.join(wanted)}")
    return groups


def read_kit_checks(config, cell_name):
    """The timing checks of a cell (full name) in the kit's Liberty, with its path."""
    path, text = kit_liberty(config)
    return {"path": path, "groups": kit_checks(text, cell_name, path.name)}


def constraint_index(kit, name):
    """The one transition index of every timing check of a cell in the kit's Liberty."""
    found = {tuple(group[key]) for group in kit["groups"].values()
             for key in ("index_1", "index_2") if key in group}
    if len(found) != 1:
        raise DataError(f"{kit['path'].name}: the timing checks of {name} do not share one "
                        f"index ({len(found)} found)")
    return list(found.pop())


def index_range(config, cell):
    """The lowest and highest input transition and load of the kit's own tables for a cell."""
    body, where = kit_cell_text(config, cell)
    name = netlists.full_name(config, cell)
    ranges = []
    for key in ("index_1", "index_2"):
        values = []
        for table in re.finditer(r"(cell_rise|cell_fall|rise_transition|fall_transition)\s*"
                                 r"\([^)]*\)\s*\{(.*?)\}", body, re.S):
            found = re.search(rf'{key}\s*\("([^"]*)"\)', table.group(2))
            if found:
                values += [float(v) for v in found.group(1).split(",")]
        if not values:
            raise KitError(f"{where}: no {key} in the timing tables of {name}")
        ranges.append((min(values), max(values)))
    return ranges


def _node(pin):
    return pin.lower()


def when(state):
    """A side state as a Liberty condition, such as A1&!A2."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state)


def describe_state(state):
    return " ".join(f"{pin}={level}" for pin, level in state) or "none"


class Grids:
    """The grids, simulated points and centre checks of a cell's arcs.

    A point is (pin, side state, transition, load) and holds the measures of one
    transient with a rising and a falling input edge."""

    def __init__(self, arcs, start_slews, start_loads, rules, vdd):
        self.arcs = arcs
        self.start_slews = start_slews
        self.start_loads = start_loads
        self.rules = rules
        self.vdd = vdd
        self.grids = {arc.name: (start_slews, start_loads) for arc in arcs}
        self.status = {arc.name: "growing" for arc in arcs}
        self.history = {arc.name: [] for arc in arcs}
        self.points = {}
        self.simulations = 0

    def fix(self, arc, slews, loads):
        """Takes a grid as it is, with no centre check."""
        self.grids[arc.name] = (list(slews), list(loads))
        self.status[arc.name] = "unchecked"

    def describe(self, values):
        return (f"{self.name} pin {values['pin']}, side state "
                f"{describe_state(values['state'])}, transition {values['slew']:g} ns, "
                f"load {values['load']:g} pF")

    # points

    def grid_points(self, arc):
        slews, loads = self.grids[arc.name]
        return [(arc.pin, state, s, c) for state in arc.states for s in slews for c in loads]

    def centre_points(self, arc):
        """Centres of the grid cells, and the midpoints of their edges, which tell the
        check which axis a failing centre should join."""
        slews, loads = self.grids[arc.name]
        found = [(s, c) for _, (s, c) in grid.centres(slews, loads)]
        found += [(grid.midpoint(a, b), c) for a, b in zip(slews, slews[1:]) for c in loads]
        found += [(s, grid.midpoint(a, b)) for s in slews for a, b in zip(loads, loads[1:])]
        return [(arc.pin, state, s, c) for state in arc.states for s, c in found]

    def capacitance_points(self):
        slew, load = self.capacitance_point()
        return [(arc.pin, state, slew, load) for arc in self.arcs for state in arc.states]

    def capacitance_point(self):
        return self.start_slews[len(self.start_slews) // 2], self.start_loads[0]

    def wanted(self, arc):
        if self.status[arc.name] == "growing":
            return self.grid_points(arc) + self.centre_points(arc)
        if self.status[arc.name] == "unchecked":
            return self.grid_points(arc)
        return []

    def needed(self):
        wanted = set(self.capacitance_points())
        for arc in self.arcs:
            wanted.update(self.wanted(arc))
        return sorted(point for point in wanted if point not in self.points)

    # tables

    def edges_of(self, arc):
        """The output edges an arc has tables for."""
        return ("rise", "fall")

    def tables_of(self, arc):
        return tuple(name for name in TABLES
                     if any(edge in name.split("_") for edge in self.edges_of(arc)))

    def groups(self, arc):
        """None for the default group, then each side state where there are several."""
        return [None] + (list(arc.states) if len(arc.states) > 1 else [])

    def table(self, arc, slews, loads, state=None):
        """The four tables of an arc at the given points. The default group (state None)
        takes at each point the delay of the slowest side state and that state's slew,
        with the state chosen at each point."""
        states = arc.states if state is None else (state,)
        names, edges = self.tables_of(arc), self.edges_of(arc)
        tables = {name: [] for name in names}
        chosen = {edge: [] for edge in edges}
        for s in slews:
            rows = {name: [] for name in names}
            picks = {edge: [] for edge in edges}
            for c in loads:
                for edge in edges:
                    candidates = [self.edge(arc, each, s, c, edge) for each in states]
                    k = slowest([d for d, _ in candidates])
                    rows[f"cell_{edge}"].append(candidates[k][0])
                    rows[f"{edge}_transition"].append(candidates[k][1])
                    picks[edge].append(arc.states.index(states[k]))
            for name in names:
                tables[name].append(rows[name])
            for edge in picks:
                chosen[edge].append(picks[edge])
        return tables, chosen

    def edge(self, arc, state, slew, load, edge):
        """Delay and transition (ns) of one output edge at one point. The first measure
        is of the output edge that the input's rise causes."""
        values = self.points[(arc.pin, state, slew, load)]
        first = "rise" if arc.sense == "positive_unate" else "fall"
        if edge == first:
            return values["d1"] * 1e9, values["t1"] * 1e9
        return values["d2"] * 1e9, values["t2"] * 1e9

    def conditional(self, arc):
        """The tables of each side state, where the states give different tables."""
        slews, loads = self.grids[arc.name]
        found = [{"when": when(state), "state": dict(state),
                  "tables": self.table(arc, slews, loads, state)[0]}
                 for state in self.groups(arc)[1:]]
        if all(entry["tables"] == found[0]["tables"] for entry in found):
            return []
        return found

    # centre check

    def check(self, arc):
        """The centre check of every group of one arc; grows its grid where a centre
        is off by more than the bound."""
        pct, ps, most = (self.rules[key] for key in ("check_pct", "check_ps", "most_points"))
        slews, loads = self.grids[arc.name]
        marked_slews, marked_loads, failures, worst = {}, {}, [], None
        for state in self.groups(arc):
            group = "default" if state is None else when(state)
            tables, _ = self.table(arc, slews, loads, state)
            for (i, j), (s, c) in grid.centres(slews, loads):
                simulated, _ = self.table(arc, [s], [c], state)
                for name in self.tables_of(arc):
                    value = simulated[name][0][0]
                    estimate = grid.bilinear(slews, loads, tables[name], s, c)
                    ratio = grid.off(value, estimate, pct, ps)
                    entry = {"group": group, "table": name, "transition": s, "load": c,
                             "ngspice_ns": value, "interpolated_ns": estimate, "ratio": ratio,
                             "error_ps": (estimate - value) * 1e3,
                             "error_pct": ((estimate - value) / value * 100 if value
                                           else math.inf)}
                    if worst is None or ratio > worst["ratio"]:
                        worst = entry
                    if ratio <= 1:
                        continue
                    failures.append(entry)
                    bound = max(abs(value) * pct / 100, ps * 1e-3)
                    along = self.along(arc, state, name, tables[name], i, j)
                    split = blamed(along, bound, (len(slews) >= most, len(loads) >= most))
                    if split[0]:
                        marked_slews[i] = max(marked_slews.get(i, 0), ratio)
                    if split[1]:
                        marked_loads[j] = max(marked_loads.get(j, 0), ratio)
        record = {"points": [len(slews), len(loads)],
                  "centres": (len(slews) - 1) * (len(loads) - 1), "off": len(failures),
                  "worst": worst, "added": []}
        self.history[arc.name].append(record)
        if not failures:
            self.status[arc.name] = "passed"
            return
        new_slews = grid.grow(slews, marked_slews, most)
        new_loads = grid.grow(loads, marked_loads, most)
        if new_slews == slews and new_loads == loads:
            self.status[arc.name] = "missed"
            return
        for axis, old, new in (("transition", slews, new_slews), ("load", loads, new_loads)):
            for value in sorted(set(new) - set(old)):
                k = bisect.bisect_left(old, value) - 1
                cause = max((f for f in failures if old[k] < f[axis] < old[k + 1]),
                            key=lambda f: f["ratio"])
                record["added"].append({"axis": axis, "value": value,
                                        "reason": f"centre ({cause['transition']:g} ns, "
                                                  f"{cause['load']:g} pF) of {cause['table']} "
                                                  f"({cause['group']} group) off by "
                                                  f"{cause['error_ps']:.2f} ps "
                                                  f"({cause['error_pct']:.1f}%)"})
        self.grids[arc.name] = (new_slews, new_loads)

    def along(self, arc, state, name, table, i, j):
        """The largest error of each axis's own interpolation at the midpoints of the grid
        cell's edges along it."""
        slews, loads = self.grids[arc.name]
        middle_slew = grid.midpoint(slews[i], slews[i + 1])
        middle_load = grid.midpoint(loads[j], loads[j + 1])
        along = [0.0, 0.0]
        for jj in (j, j + 1):
            value = self.table(arc, [middle_slew], [loads[jj]], state)[0][name][0][0]
            estimate = grid.bilinear(slews, loads, table, middle_slew, loads[jj])
            along[0] = max(along[0], abs(value - estimate))
        for ii in (i, i + 1):
            value = self.table(arc, [slews[ii]], [middle_load], state)[0][name][0][0]
            estimate = grid.bilinear(slews, loads, table, slews[ii], middle_load)
            along[1] = max(along[1], abs(value - estimate))
        return along

    def worst_miss(self):
        """The worst last-round centre over the arcs that missed."""
        missed = [name for name, status in self.status.items() if status == "missed"]
        if not missed:
            return None
        return max((self.history[name][-1]["worst"] for name in missed),
                   key=lambda w: w["ratio"])

    def capacitance(self):
        """Charge over swing of each input at the capacitance point, as the mean over the
        side states that let an arc through."""
        slew, load = self.capacitance_point()
        result = {}
        pins = dict.fromkeys(arc.pin for arc in self.arcs)
        for pin in pins:
            states = sorted({state for arc in self.arcs if arc.pin == pin
                             for state in arc.states})
            rises, falls = [], []
            for state in states:
                values = self.points[(pin, state, slew, load)]
                rises.append(-values["q1"] / self.vdd * 1e12)
                falls.append(values["q2"] / self.vdd * 1e12)
            if min(rises + falls) <= 0:
                raise DataError(f"pin {pin}: input charge of the wrong sign")
            rise, fall = sum(rises) / len(rises), sum(falls) / len(falls)
            result[pin] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise,
                           "fall_capacitance": fall}
        return result


def blamed(along, bound, full):
    """The axes to split (transition, load): each whose own error at the edge midpoints
    is over half the bound, else the one that is off more. A full axis hands its share
    to the other."""
    split = [along[0] > bound / 2, along[1] > bound / 2]
    if not any(split):
        split[0 if along[0] >= along[1] else 1] = True
    for axis, other in ((0, 1), (1, 0)):
        if split[axis] and full[axis]:
            split[other] = True
    return split


def bind(cell, config, corner, name):
    """A cell's place: its configuration, corner, names, netlist and ports."""
    cell.config = config
    cell.corner = corner
    cell.cell = name
    cell.name = netlists.full_name(config, name)
    cell.netlist = netlists.netlist(config, corner, name)
    if not cell.netlist.is_file():
        raise DataError(f"no netlist {cell.netlist}; run lutrim netlists")
    cell.ports = netlists.read_ports(cell.netlist, cell.name)


class Cell(Grids):
    """One cell's arcs, grids and simulated points at one corner."""

    def __init__(self, config, corner, cell, card=None):
        settings = config.section("cells")
        bind(self, config, corner, cell)
        table = settings["functions"][cell]
        self.output = table["output"]
        self.function = table["function"]
        parsed = logic.Function(self.function)
        self.inputs = [p for p in self.ports if p in parsed.inputs]
        missing = set(parsed.inputs) - set(self.inputs) | {self.output} - set(self.ports)
        if missing:
            raise DataError(f"{self.name} has no port {', '.join(sorted(missing))}")
        (slew_low, slew_high), (load_low, load_high) = index_range(config, cell)
        start = settings["start_points"]
        super().__init__(logic.arcs(parsed, self.inputs), grid.spaced(slew_low, slew_high, start),
                         grid.spaced(load_low, load_high, start), settings,
                         config.raw["kit"]["vdd"])
        self.card = card

    def take_committed(self, path):
        """Every arc on the grid of the committed library's default group, unchecked."""
        library = liberty.read(path)
        cells = [c for c in library["cells"] if c["name"] == self.name]
        if not cells or self.output not in cells[0]["outputs"]:
            raise DataError(f"{path} holds no cell {self.name} with output {self.output}")
        groups = {(arc["related_pin"], arc["timing_sense"]): arc
                  for arc in cells[0]["outputs"][self.output]["timing"] if "when" not in arc}
        for arc in self.arcs:
            found = groups.get((arc.pin, arc.sense))
            if found is None:
                raise DataError(f"{path} has no timing group of {self.name} from {arc.pin} "
                                f"({arc.sense})")
            self.fix(arc, found["index_1"], found["index_2"])

    # the deck

    def job(self, points, kit):
        settings = self.config.section("cells")
        vdd = self.config.raw["kit"]["vdd"]
        sources = "\n".join(f"v_{_node(p)} {_node(p)} 0 pulse(0 0 0 1p 1p 1n 2n)"
                            for p in self.inputs)
        ports = " ".join(netlists.SUPPLY_NODES.get(p, _node(p)) for p in self.ports)
        models = kit.model_lines()
        if self.card is not None:
            models += "\n.include @card@"
        models += "\n.include @netlist@"
        deck = Template(DECK.read_text()).substitute(
            cell=self.name, corner=self.corner, models=models, temp=kit.temp, vdd=vdd,
            sources=sources, ports=ports, output=_node(self.output))
        files = {"netlist": self.netlist}
        if self.card is not None:
            files["card"] = self.card
        sets = [{"pin": p, "state": s, "slew": slew, "load": load}
                for p, s, slew, load in points]
        senses = {}
        for arc in self.arcs:
            for state in arc.states:
                senses[(arc.pin, state)] = arc.sense

        def block(index, values):
            return point_block(index, values, self.inputs, _node(self.output), vdd,
                               senses[(values["pin"], values["state"])],
                               settle(settings, values["load"], self.start_loads[-1]),
                               step(settings, values["slew"]))

        return Job(deck, [], sets, kit.spiceinit(), f"{self.name} {self.corner}", files,
                   block=block, read=read_point(vdd, senses), fields=MEASURES,
                   describe=self.describe)


class Flop(Grids):
    """The flop at one corner: its CLK to Q and clear arcs on grids as for the other
    cells, then its capacitances, constraints and pulse widths from searches."""

    def __init__(self, config, corner, cell, card=None):
        settings = config.section("cells")
        bind(self, config, corner, cell)
        table = settings["functions"][cell]
        self.pins = flop.pins_of(table)
        self.output = table["output"]
        self.function = table["function"]
        self.ff = {key: table[key] for key in ("clocked_on", "next_state", "clear")}
        self.inputs = [self.pins.clock, self.pins.data, self.pins.clear]
        missing = set(self.inputs + [self.output]) - set(self.ports)
        if missing:
            raise DataError(f"{self.name} has no port {', '.join(sorted(missing))}")
        self.sequential = settings["sequential"]
        (slew_low, slew_high), (load_low, load_high) = index_range(config, cell)
        start = settings["start_points"]
        # the clear acts in every state of the clock and the data
        clear_states = tuple(((self.pins.clock, clock), (self.pins.data, data))
                             for clock in (0, 1) for data in (0, 1))
        arcs = [logic.Arc(self.pins.clock, "non_unate", ((),)),
                logic.Arc(self.pins.clear, "positive_unate", clear_states)]
        super().__init__(arcs, grid.spaced(slew_low, slew_high, start),
                         grid.spaced(load_low, load_high, start), settings,
                         config.raw["kit"]["vdd"])
        self.timing_types = {arcs[0].name: "rising_edge", arcs[1].name: "clear"}
        self.constraint_index = constraint_index(read_kit_checks(config, self.name),
                                                 self.name)
        self.card = card
        self.committed = None
        self.searches = []
        self.charges = {}
        self.probe_rounds = 0

    def edges_of(self, arc):
        return ("fall",) if self.timing_types[arc.name] == "clear" else ("rise", "fall")

    def edge(self, arc, state, slew, load, edge):
        """The clock arc measures Q falling first (d1) and rising next (d2); the clear
        arc measures Q falling alone."""
        values = self.points[(arc.pin, state, slew, load)]
        if edge == "fall":
            return values["d1"] * 1e9, values["t1"] * 1e9
        return values["d2"] * 1e9, values["t2"] * 1e9

    def capacitance_points(self):
        return []

    def take_committed(self, path):
        """Every arc on the grid of the committed library, unchecked, and the committed
        constraints as the brackets of the searches."""
        library = liberty.read(path)
        cells = [c for c in library["cells"] if c["name"] == self.name]
        if not cells or self.output not in cells[0]["outputs"]:
            raise DataError(f"{path} holds no cell {self.name} with output {self.output}")
        groups = {(arc["related_pin"], arc.get("timing_type")): arc
                  for arc in cells[0]["outputs"][self.output]["timing"] if "when" not in arc}
        for arc in self.arcs:
            found = groups.get((arc.pin, self.timing_types[arc.name]))
            if found is None:
                raise DataError(f"{path} has no {self.timing_types[arc.name]} group of "
                                f"{self.name} from {arc.pin}")
            self.fix(arc, found["index_1"], found["index_2"])
        self.committed = {}
        for pin, data in cells[0]["inputs"].items():
            for group in data.get("constraints", []):
                for table in ("rise_constraint", "fall_constraint"):
                    if table in group:
                        self.committed[(pin, group["timing_type"], table)] = group
        if self.committed and any(
                group["index_1"] != self.constraint_index
                for group in self.committed.values() if "index_1" in group):
            raise DataError(f"{path}: the constraint index of {self.name} is not the "
                            f"kit's {self.constraint_index}")

    def describe(self, values):
        if "kind" in values:
            return (f"{self.name} {values['kind']} probe at {values['value']:g} ns, "
                    f"{self.pins.clock} transition {values['clock']:g} ns, pin transition "
                    f"{values['slew']:g} ns")
        return super().describe(values)

    # delay points

    def job(self, points, kit):
        settings = self.config.section("cells")
        side = self.sequential["data_transition"]
        probes = []
        for pin, state, slew, load in points:
            kind = "clear" if pin == self.pins.clear else "rising_edge"
            probe = flop.arc_probe(self.pins, kind, slew, load,
                                   settle(settings, load, self.start_loads[-1]), side,
                                   self.vdd, state)
            probes.append((probe, {"pin": pin, "state": state, "slew": slew, "load": load}))
        return flop.probe_job(self, kit, probes, self.describe,
                              lambda values: self.sequential["step_ps"])

    # probes

    def probe_searches(self):
        """A search for every point of every constraint table and pulse width."""
        index = self.constraint_index
        found = []
        for role, timing_type, table, kind in flop.CONSTRAINTS:
            pin = self.pins.role(role)
            for clock_slew in index:
                for slew in index:
                    bracket = self.bracket(pin, timing_type, table, index.index(clock_slew),
                                           index.index(slew))
                    found.append(((pin, timing_type, table), flop.Search(
                        kind, clock_slew, slew, self.sequential, bracket,
                        f"{self.name} {pin} {timing_type} {table} at {self.pins.clock} "
                        f"{clock_slew:g} ns, {pin} {slew:g} ns")))
        for role, table, kind in flop.WIDTHS:
            pin = self.pins.role(role)
            for slew in index:
                bracket = self.bracket(pin, "min_pulse_width", table, index.index(slew))
                found.append(((pin, "min_pulse_width", table), flop.Search(
                    kind, slew, slew, self.sequential, bracket,
                    f"{self.name} {pin} min_pulse_width {table} at {slew:g} ns")))
        return found

    def bracket(self, pin, timing_type, table, i, j=None):
        if self.committed is None:
            return None
        group = self.committed.get((pin, timing_type, table))
        if group is None:
            raise DataError(f"the committed library has no {timing_type} {table} of "
                            f"{self.name} pin {pin}")
        return group[table][i] if j is None else group[table][i][j]

    def probe_job(self, kit, values_list):
        probes = []
        for values in values_list:
            if values["kind"].startswith("capacitance"):
                pin = values["kind"].split(":", 1)[1]
                probe = flop.capacitance_probe(self.pins, pin, values["slew"],
                                               values["load"], self.sequential["quiet_ns"],
                                               self.vdd)
            else:
                probe = flop.constraint_probe(self.pins, values["kind"], values["clock"],
                                              values["slew"], values["value"], self.sequential,
                                              self.vdd)
            probes.append((probe, values))

        return flop.probe_job(self, kit, probes, self.describe,
                              lambda values: self.sequential["step_ps"])

    def capacitance_probes(self):
        slew, load = self.capacitance_point()
        return [{"kind": f"capacitance:{pin}", "slew": slew, "load": load, "value": 0.0,
                 "clock": slew} for pin in self.inputs]

    def take_charges(self, values_list, results):
        for values, found in zip(values_list, results):
            self.charges[values["kind"].split(":", 1)[1]] = found

    def capacitance(self):
        result = {}
        for pin in self.inputs:
            found = self.charges.get(pin)
            if found is None:
                raise DataError(f"{self.name} pin {pin}: no capacitance probe was run")
            rise, fall = -found["q1"] / self.vdd * 1e12, found["q2"] / self.vdd * 1e12
            if min(rise, fall) <= 0:
                raise DataError(f"{self.name} pin {pin}: input charge of the wrong sign")
            result[pin] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise,
                           "fall_capacitance": fall}
        return result

    def constraints(self):
        """The constraint and pulse-width groups of the input pins, for Liberty."""
        index = self.constraint_index
        groups = {}
        for (pin, timing_type, table), search in self.searches:
            group = groups.setdefault((pin, timing_type), {
                "related_pin": pin if timing_type == "min_pulse_width" else self.pins.clock,
                "timing_type": timing_type, "index_1": index})
            if timing_type == "min_pulse_width":
                group.setdefault(table, []).append(search.value)
            else:
                group["index_2"] = index
                rows = group.setdefault(table, [[None] * len(index) for _ in index])
                rows[index.index(search.clock_slew)][index.index(search.slew)] = search.value
        by_pin = {}
        for (pin, _), group in groups.items():
            by_pin.setdefault(pin, []).append(group)
        return by_pin


def slowest(delays):
    """Index of the largest delay, the first where two are equal."""
    if not delays:
        raise DataError("no side state to choose from")
    best = 0
    for k, value in enumerate(delays):
        if not math.isfinite(value):
            raise DataError(f"delay {value} is not finite")
        if value > delays[best]:
            best = k
    return best


def settle(settings, load, highest):
    """Time (ns) the output is given after each input ramp, growing with the load up to
    the highest of the kit's range."""
    if not load >= 0 or not highest > 0:
        raise DataError(f"no settle time for a load of {load} pF against {highest} pF")
    low, high = settings["settle_ns"]
    return low + (high - low) * min(load / highest, 1.0)


def step(settings, slew_ns):
    """Largest time step (ps). ngspice measures a crossing by straight lines between its
    time points, and a 10 ps step put a 15 ps output edge 2 ps off, so the step follows
    the input transition."""
    low, high = settings["step_ps"]
    return min(max(slew_ns * 1e3 / STEPS_PER_TRANSITION, low), high)


def timing(slew_ns, settle_ns):
    """Start, end of the first half and stop time (ns) of a point's transient."""
    ramp = slew_ns / RAMP
    first_end = START_NS + ramp + settle_ns
    return ramp, first_end, first_end + ramp + settle_ns


def point_block(index, values, inputs, output, vdd, sense, settle_ns, step_ps):
    """One point: a rising and a falling edge on the arc's pin, the side inputs held."""
    pin, state, slew, load = values["pin"], dict(values["state"]), values["slew"], values["load"]
    ramp, first_end, stop = timing(slew, settle_ns)
    lines = []
    for other in inputs:
        node = _node(other)
        if other == pin:
            lines.append(f"alter @v_{node}[pulse] = [ 0 {vdd!r} {START_NS!r}n {ramp!r}n "
                         f"{ramp!r}n {settle_ns!r}n {2 * stop!r}n ]")
        else:
            level = vdd if state[other] else 0.0
            lines.append(f"alter @v_{node}[pulse] = [ {level!r} {level!r} 0 1p 1p 1n 2n ]")
    lines.append(f"alter cload = {load * 1e-12!r}")
    # a little past the last look, which a measure can't take at the very end
    lines.append(f"tran 1p {stop + 0.01!r}n 0 {step_ps!r}p")

    half, low, high = DELAY_LEVEL * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    node = _node(pin)
    lines += [
        f"meas tran d1 trig v({node}) val={half!r} rise=1 targ v({output}) val={half!r} {first}=1",
        f"meas tran d2 trig v({node}) val={half!r} fall=1 targ v({output}) val={half!r} {second}=1",
        _slew("t1", output, first, low, high),
        _slew("t2", output, second, low, high),
        f"meas tran e1 find v({output}) at={first_end!r}n",
        f"meas tran e2 find v({output}) at={stop!r}n",
        f"meas tran q1 integ i(v_{node}) from={START_NS!r}n to={first_end!r}n",
        f"meas tran q2 integ i(v_{node}) from={first_end!r}n to={stop!r}n",
        f"print {' '.join(MEASURES)} > s{index}_meas.txt",
        "destroy all",
    ]
    return lines


def _slew(name, output, edge, low, high):
    start, end = (low, high) if edge == "rise" else (high, low)
    return (f"meas tran {name} trig v({output}) val={start!r} {edge}=1 "
            f"targ v({output}) val={end!r} {edge}=1")


def read_point(vdd, senses):
    def read(folder, index, values):
        path = Path(folder) / f"s{index}_meas.txt"
        if not path.is_file():
            raise ValueError(f"{path.name} was not written")
        found = read_printed(path)
        missing = [m for m in MEASURES if m not in found]
        if missing:
            raise ValueError(f"{path.name} lacks {', '.join(missing)}")
        if not all(math.isfinite(found[m]) for m in MEASURES):
            raise ValueError(f"{path.name} holds a value that is not finite")

        # each output must have reached its rail before the next edge
        sense = senses[(values["pin"], values["state"])]
        first_level = vdd if sense == "positive_unate" else 0.0
        for name, level in (("e1", first_level), ("e2", vdd - first_level)):
            if abs(found[name] - level) > flop.SETTLED * vdd:
                raise ValueError(f"point {index}: the output stood at {found[name]:.3f} V, "
                                 f"not {level} V, before the next edge")
        return found
    return read


def committed_lib(config, corner, cell):
    return ROOT / "libs" / config.kit / corner / f"{netlists.full_name(config, cell)}.lib"


def characterise(config, corner, cells=None, count=None, committed=False):
    """Tables of every arc of the cells at one corner, grown until each centre check
    holds or its axes are full. With committed, every arc takes the grid of the committed
    library and is simulated once, with no centre check."""
    kit = adapter(config)
    card = card_file(config, corner)
    found = [(Flop if is_flop(config, name) else Cell)(config, corner, name, card)
             for name in netlists.cell_names(config, cells)]
    if committed:
        for cell in found:
            path = committed_lib(config, corner, cell.cell)
            if not path.is_file():
                raise DataError(f"no committed library {path}; make libs writes it")
            cell.take_committed(path)
    folder = run_folder(config, corner)

    def simulate(number, pending):
        jobs = [cell.job(points, kit) for cell, points in pending]
        started = time.monotonic()
        # a large cell's points go to several sessions, so one cell does not hold up a
        # round, and a round of few cells still gives every worker a session
        total = sum(len(points) for _, points in pending)
        share = min(SESSION_POINTS, max(SESSION_LEAST, -(-total // (count or workers()))))
        results = run_jobs(jobs, [folder / cell.cell for cell, _ in pending],
                           count or workers(), paths.cache(), share)
        for (cell, _), job in zip(pending, jobs):
            cell.simulations += job.simulated
        print(f"  {corner} round {number}: "
              f"{sum(len(points) for _, points in pending)} points of {len(pending)} cells, "
              f"{sum(job.simulated for job in jobs)} simulated "
              f"({time.monotonic() - started:.1f} s)", flush=True)
        return results

    grow(found, simulate)
    for cell in found:
        if isinstance(cell, Flop):
            search(cell, kit, folder / cell.cell / "probes", count or workers())
    return found


def is_flop(config, cell):
    return "clocked_on" in config.section("cells")["functions"][cell]


def search(cell, kit, folder, count):
    """The capacitance probes of a flop, then rounds of its constraint and pulse-width
    searches, each round one probe of every search that is still open."""
    started = time.monotonic()

    def simulate(number, values_list):
        job = cell.probe_job(kit, values_list)
        # every worker gets a share of the round, which is one session's load of sets
        share = max(1, -(-len(values_list) // count))
        results = run_jobs([job], [folder], count, paths.cache(), share)[0]
        cell.simulations += job.simulated
        print(f"  {cell.corner} {cell.cell} probes {number}: {len(values_list)} probes, "
              f"{job.simulated} simulated ({time.monotonic() - started:.1f} s)", flush=True)
        return results

    probes = cell.capacitance_probes()
    cell.take_charges(probes, simulate(0, probes))
    cell.searches = cell.probe_searches()
    cell.probe_rounds = flop.run_searches([s for _, s in cell.searches], simulate, cell.vdd)


def grow(cells, simulate):
    """Rounds of simulation and centre checks until no cell needs another point. simulate
    takes the round's number and (cell, points) pairs and gives each pair's results.
    Returns the count of rounds."""
    number = 0
    while True:
        pending = [(cell, cell.needed()) for cell in cells]
        pending = [(cell, points) for cell, points in pending if points]
        if not pending:
            return number
        number += 1
        for (cell, points), found in zip(pending, simulate(number, pending)):
            cell.points.update(zip(points, found))
        for cell, _ in pending:
            for arc in cell.arcs:
                if cell.status[arc.name] == "growing" and all(
                        point in cell.points for point in cell.wanted(arc)):
                    cell.check(arc)


def library(cell, header):
    """The Liberty data of one characterised cell: each arc's default group, followed by
    a group for each side state where the states give different tables."""
    kit = cell.config.raw["kit"]
    groups = []
    for arc in cell.arcs:
        slews, loads = cell.grids[arc.name]
        tables, _ = cell.table(arc, slews, loads)
        base = {"related_pin": arc.pin, "timing_sense": arc.sense,
                "index_1": slews, "index_2": loads}
        if isinstance(cell, Flop):
            base["timing_type"] = cell.timing_types[arc.name]
        groups.append({**base, **tables})
        for entry in cell.conditional(arc):
            groups.append({**base, **entry["tables"], "when": entry["when"]})
    data = {"name": cell.name, "area": lef.area(cell.name, lef_path(cell.config)),
            "inputs": cell.capacitance(),
            "outputs": {cell.output: {"function": cell.function, "timing": groups}}}
    if isinstance(cell, Flop):
        data["ff"] = dict(cell.ff)
        data["inputs"][cell.pins.clock]["clock"] = True
        for pin, found in cell.constraints().items():
            data["inputs"][pin]["constraints"] = found
    return {"name": f"{cell.name}__{cell.corner}", "header": header,
            "card": card_digest(cell.config, cell.corner), "corner": cell.corner, "voltage": float(kit["vdd"]),
            "temperature": float(kit["temp"]), "process": 1.0, "cells": [data]}


def lef_path(config):
    return adapter(config).pdk_root / config.section("cells")["lef"]


def summary(cell, committed=False):
    arcs = {}
    for arc in cell.arcs:
        slews, loads = cell.grids[arc.name]
        tables, chosen = cell.table(arc, slews, loads)
        arcs[arc.name] = {
            "pin": arc.pin, "sense": arc.sense,
            "states": [dict(s) for s in arc.states],
            "status": cell.status[arc.name], "index_1": slews, "index_2": loads,
            "tables": tables, "slowest_state": chosen,
            "conditional": cell.conditional(arc), "rounds": cell.history[arc.name]}
    record = {"cell": cell.name, "corner": cell.corner, "function": cell.function,
              "output": cell.output, "grids": "committed" if committed else "grown",
              "simulations": cell.simulations, "arcs": arcs}
    if isinstance(cell, Flop):
        for arc in cell.arcs:
            arcs[arc.name]["timing_type"] = cell.timing_types[arc.name]
        record["ff"] = dict(cell.ff)
        record["capacitance"] = cell.capacitance()
        record["constraints"] = cell.constraints()
        record["searches"] = [{"pin": pin, "timing_type": timing_type, "table": table,
                               **search.record()}
                              for (pin, timing_type, table), search in cell.searches]
        record["probe_rounds"] = cell.probe_rounds
    return record


def lib_file(config, corner, cell):
    return paths.build(config.kit) / "lib" / corner / f"{netlists.full_name(config, cell)}.lib"


def record_file(config, corner, cell):
    return paths.build(config.kit) / "char" / corner / f"{netlists.full_name(config, cell)}.json"


def left_out(config, corner):
    """(cell, worst centre) of every cell that the build's last characterisation at a
    corner left out, from the records."""
    found = []
    for name in netlists.cell_names(config):
        path = record_file(config, corner, name)
        if not path.is_file():
            continue
        where = f"characterisation record {path}"
        record = read_json(path, "characterisation record")
        cell = liberty.name(liberty.field(record, "cell", where), f"{where} cell")
        if "left_out" not in record:
            continue
        worst = liberty.field(liberty.field(record, "left_out", where), "worst",
                              f"{where} left_out")
        for key in ("table", "group"):
            if not isinstance(liberty.field(worst, key, f"{where} worst"), str):
                raise DataError(f"{where} worst {key} is not text")
        for key in ("transition", "load", "error_ps"):
            liberty.real(liberty.field(worst, key, f"{where} worst"), f"{where} worst {key}")
        # a centre whose ngspice value is 0 has an error of inf %
        pct = liberty.field(worst, "error_pct", f"{where} worst")
        if isinstance(pct, bool) or not isinstance(pct, (int, float)) or math.isnan(pct):
            raise DataError(f"{where} worst error_pct is not a number: {pct!r}")
        found.append((cell, worst))
    return found


def run_folder(config, corner):
    return paths.runs(config.kit, f"char_{corner}")


def miss(name, missed, worst):
    """A left-out cell, its arcs that missed and its worst centre, in one line."""
    return (f"{name} ({', '.join(missed)}; worst centre {worst['table']} of the "
            f"{worst['group']} group off by {worst['error_ps']:.2f} ps, "
            f"{worst['error_pct']:.1f}%)")


def run(config, corner, cells=None, committed=False):
    """Characterises and writes each cell whose arcs passed their checks (or took the
    committed grids); the rest are left out and named with their error. Each cell's
    library and record are renamed into place on their own, so a run never touches
    another cell's files."""
    started = time.monotonic()
    names = netlists.cell_names(config, cells)
    with ExitStack() as held:
        for name in names:
            held.enter_context(hold(run_folder(config, corner) / name))
        cells_found = characterise(config, corner, names, committed=committed)
        stamp = made_by()
        header = f"written by {stamp['command']} at commit {stamp['commit']}"
        left_out = []
        for cell in cells_found:
            record = summary(cell, committed)
            path = lib_file(config, corner, cell.cell)
            worst = cell.worst_miss()
            with Outputs() as outputs:
                if worst is not None:
                    missed = [name for name, status in cell.status.items()
                              if status == "missed"]
                    record["left_out"] = {"arcs": missed, "worst": worst}
                    left_out.append((cell.name, missed, worst))
                    outputs.remove(path)
                else:
                    outputs.write_text(path, liberty.render(library(cell, header)))
                record["made_by"] = stamp
                outputs.write_text(record_file(config, corner, cell.cell),
                                   json.dumps(record, indent=1) + "\n")
    for name, missed, worst in left_out:
        print(f"  left out of the {corner} library: {miss(name, missed, worst)}")
    written = len(cells_found) - len(left_out)
    print(f"  {corner}: {written} of {len(cells_found)} cells written "
          f"({time.monotonic() - started:.1f} s)")
    return cells_found, left_out
