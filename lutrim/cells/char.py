"""NLDM characterisation of combinational cells with ngspice."""
import bisect
import json
import math
import re
import time
from pathlib import Path
from string import Template

from lutrim import cards, paths
from lutrim.cells import grid, lef, liberty, logic, netlists
from lutrim.config import ROOT
from lutrim.errors import DataError, KitError
from lutrim.files import Outputs, made_by
from lutrim.kits import adapter
from lutrim.ngspice import Job, run_jobs, workers

DECK = ROOT / "decks" / "cell_arcs.sp"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
MEASURES = ("d1", "d2", "t1", "t2", "e1", "e2", "q1", "q2")

# The kit's thresholds: 50% for delay, 20% to 80% for slew, so a straight ramp takes
# slew / 0.6 from rail to rail.
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP = SLEW_HIGH - SLEW_LOW

# an output must lie this close to its rail, as a share of the supply, before the next edge
SETTLED = 0.01
START_NS = 0.05

STEPS_PER_TRANSITION = 40

# points in one ngspice session, which loads the kit's models in about 3 s
SESSION_POINTS = 150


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


def index_range(config, cell):
    """The lowest and highest input transition and load of the kit's own tables for a cell."""
    kit = adapter(config)
    path = kit.pdk_root / config.section("cells")["liberty"]
    if not path.is_file():
        raise KitError(f"kit Liberty {path} is missing")
    name = netlists.full_name(config, cell)
    text = path.read_text()
    start = text.find(f'cell ("{name}")')
    if start < 0:
        raise KitError(f"{path.name} has no cell {name}")
    end = text.find("\n    cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    ranges = []
    for key in ("index_1", "index_2"):
        values = []
        for table in re.finditer(r"(cell_rise|cell_fall|rise_transition|fall_transition)\s*"
                                 r"\([^)]*\)\s*\{(.*?)\}", body, re.S):
            found = re.search(rf'{key}\s*\("([^"]*)"\)', table.group(2))
            if found:
                values += [float(v) for v in found.group(1).split(",")]
        if not values:
            raise KitError(f"{path.name}: no {key} in the timing tables of {name}")
        ranges.append((min(values), max(values)))
    return ranges


def _node(pin):
    return pin.lower()


class Cell:
    """One cell's arcs, grids and simulated points at one corner."""

    def __init__(self, config, corner, cell, card=None):
        settings = config.section("cells")
        self.config = config
        self.corner = corner
        self.cell = cell
        self.name = netlists.full_name(config, cell)
        self.netlist = netlists.netlist(config, corner, cell)
        if not self.netlist.is_file():
            raise DataError(f"no netlist {self.netlist}; run lutrim netlists")
        self.ports = netlists.ports(self.netlist.read_text(), self.name)
        table = settings["functions"][cell]
        self.output = table["output"]
        self.function = table["function"]
        parsed = logic.Function(self.function)
        self.inputs = [p for p in self.ports if p in parsed.inputs]
        missing = set(parsed.inputs) - set(self.inputs) | {self.output} - set(self.ports)
        if missing:
            raise DataError(f"{self.name} has no port {', '.join(sorted(missing))}")
        self.arcs = logic.arcs(parsed, self.inputs)
        (slew_low, slew_high), (load_low, load_high) = index_range(config, cell)
        start = settings["start_points"]
        self.start_slews = grid.spaced(slew_low, slew_high, start)
        self.start_loads = grid.spaced(load_low, load_high, start)
        self.grids = {arc.name: (self.start_slews, self.start_loads) for arc in self.arcs}
        self.status = {arc.name: "growing" for arc in self.arcs}
        self.history = {arc.name: [] for arc in self.arcs}
        self.card = card
        self.points = {}
        self.simulations = 0

    # points

    def grid_points(self, arc):
        slews, loads = self.grids[arc.name]
        return [(arc.pin, state, s, c) for state in arc.states for s in slews for c in loads]

    def centre_points(self, arc):
        """Centres of the grid cells, and the midpoints of their edges, which tell the
        check which axis a failing centre should split."""
        slews, loads = self.grids[arc.name]
        found = [(s, c) for _, (s, c) in grid.centres(slews, loads)]
        found += [(grid.midpoint(a, b), c) for a, b in zip(slews, slews[1:]) for c in loads]
        found += [(s, grid.midpoint(a, b)) for s in slews for a, b in zip(loads, loads[1:])]
        return [(arc.pin, state, s, c) for state in arc.states for s, c in found]

    def needed(self):
        wanted = set()
        for arc in self.arcs:
            if self.status[arc.name] == "growing":
                wanted.update(point for point in self.grid_points(arc) + self.centre_points(arc)
                              if point not in self.points)
        return sorted(wanted)

    # tables

    def table(self, arc, slews, loads):
        """The four tables of an arc at the given points, each taking the slowest side
        state, with the state chosen at each point."""
        tables = {name: [] for name in TABLES}
        chosen = {"rise": [], "fall": []}
        for s in slews:
            rows = {name: [] for name in TABLES}
            picks = {"rise": [], "fall": []}
            for c in loads:
                for edge in ("rise", "fall"):
                    candidates = [self.edge(arc, state, s, c, edge) for state in arc.states]
                    k = slowest([d for d, _ in candidates])
                    rows[f"cell_{edge}"].append(candidates[k][0])
                    rows[f"{edge}_transition"].append(candidates[k][1])
                    picks[edge].append(k)
            for name in TABLES:
                tables[name].append(rows[name])
            for edge in picks:
                chosen[edge].append(picks[edge])
        return tables, chosen

    def edge(self, arc, state, slew, load, edge):
        """Delay and transition (ns) of one output edge at one point."""
        values = self.points[(arc.pin, state, slew, load)]
        first = "rise" if arc.sense == "positive_unate" else "fall"
        if edge == first:
            return values["d1"] * 1e9, values["t1"] * 1e9
        return values["d2"] * 1e9, values["t2"] * 1e9

    def check(self, arc, pct, ps, most):
        """The centre check of one arc; grows its grid where a centre is off."""
        slews, loads = self.grids[arc.name]
        tables, _ = self.table(arc, slews, loads)
        marked_slews, marked_loads, failures, worst = {}, {}, [], None
        for (i, j), (s, c) in grid.centres(slews, loads):
            simulated, _ = self.table(arc, [s], [c])
            for name in TABLES:
                value = simulated[name][0][0]
                estimate = grid.bilinear(slews, loads, tables[name], s, c)
                ratio = grid.off(value, estimate, pct, ps)
                entry = {"table": name, "transition": s, "load": c, "ngspice_ns": value,
                         "interpolated_ns": estimate, "ratio": ratio,
                         "error_ps": (estimate - value) * 1e3,
                         "error_pct": (estimate - value) / value * 100 if value else math.inf}
                if worst is None or ratio > worst["ratio"]:
                    worst = entry
                if ratio <= 1:
                    continue
                failures.append(entry)
                bound = max(abs(value) * pct / 100, ps * 1e-3)
                split = self.axes_to_split(arc, name, tables[name], i, j, bound, most)
                if split[1]:
                    marked_slews[i] = max(marked_slews.get(i, 0), ratio)
                if split[2]:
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
                                                  f"off by {cause['error_ps']:.2f} ps "
                                                  f"({cause['error_pct']:.1f}%)"})
        self.grids[arc.name] = (new_slews, new_loads)

    def axes_to_split(self, arc, name, table, i, j, bound, most):
        """Each axis whose own interpolation, at the midpoints of the cell's edges along
        it, is off by more than half the bound; else the one that is off more. An axis
        that is already full hands its share to the other."""
        slews, loads = self.grids[arc.name]
        middle_slew = grid.midpoint(slews[i], slews[i + 1])
        middle_load = grid.midpoint(loads[j], loads[j + 1])
        along = {1: 0.0, 2: 0.0}
        for jj in (j, j + 1):
            value = self.table(arc, [middle_slew], [loads[jj]])[0][name][0][0]
            estimate = grid.bilinear(slews, loads, table, middle_slew, loads[jj])
            along[1] = max(along[1], abs(value - estimate))
        for ii in (i, i + 1):
            value = self.table(arc, [slews[ii]], [middle_load])[0][name][0][0]
            estimate = grid.bilinear(slews, loads, table, slews[ii], middle_load)
            along[2] = max(along[2], abs(value - estimate))
        split = {axis: along[axis] > bound / 2 for axis in along}
        if not any(split.values()):
            split[1 if along[1] >= along[2] else 2] = True
        full = {1: len(slews) >= most, 2: len(loads) >= most}
        for axis, other in ((1, 2), (2, 1)):
            if split[axis] and full[axis]:
                split[other] = True
        return split

    def capacitance(self):
        """Charge over swing of each input, at the lowest load and the middle transition of
        the starting grid, as the mean over the side states that let an arc through."""
        vdd = self.config.raw["kit"]["vdd"]
        slew = self.start_slews[len(self.start_slews) // 2]
        load = self.start_loads[0]
        result = {}
        for pin in self.inputs:
            states = sorted({state for arc in self.arcs if arc.pin == pin for state in arc.states})
            rises, falls = [], []
            for state in states:
                values = self.points[(pin, state, slew, load)]
                rises.append(-values["q1"] / vdd * 1e12)
                falls.append(values["q2"] / vdd * 1e12)
            if min(rises + falls) <= 0:
                raise DataError(f"{self.name} pin {pin}: input charge of the wrong sign")
            rise, fall = sum(rises) / len(rises), sum(falls) / len(falls)
            result[pin] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise,
                           "fall_capacitance": fall}
        return result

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
                   block=block, read=read_point(vdd, senses))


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
    """Time (ns) the output is given after each input ramp, growing with the load."""
    low, high = settings["settle_ns"]
    return low + (high - low) * load / highest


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
        found = {}
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match is None:
                raise ValueError(f"{path.name}: unparsed line {line!r}")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path.name}: unparsed value in {line!r}") from None
        missing = [m for m in MEASURES if m not in found]
        if missing:
            raise ValueError(f"{path.name} lacks {', '.join(missing)}")
        if not all(math.isfinite(found[m]) for m in MEASURES):
            raise ValueError(f"{path.name} holds a value that is not finite")

        # each output must have reached its rail before the next edge
        sense = senses[(values["pin"], values["state"])]
        first_level = vdd if sense == "positive_unate" else 0.0
        for name, level in (("e1", first_level), ("e2", vdd - first_level)):
            if abs(found[name] - level) > SETTLED * vdd:
                raise ValueError(f"point {index}: the output stood at {found[name]:.3f} V, "
                                 f"not {level} V, before the next edge")
        return found
    return read


def characterise(config, corner, cells=None, count=None):
    """Tables of every arc of the cells at one corner, grown until each centre check
    holds or its axes are full."""
    settings = config.section("cells")
    kit = adapter(config)
    chosen = netlists.cell_names(config, cells)
    card = card_file(config, corner)
    states = [Cell(config, corner, cell, card) for cell in chosen]
    folder = paths.runs(config.kit, f"char_{corner}")

    round_number = 0
    while True:
        pending = [(state, state.needed()) for state in states]
        pending = [(state, points) for state, points in pending if points]
        if not pending:
            break
        round_number += 1
        # a large cell's points go to several sessions, so one cell does not hold up a round
        parts = []
        for state, points in pending:
            count_parts = -(-len(points) // SESSION_POINTS)
            for part in range(count_parts):
                parts.append((state, points[part::count_parts], part))
        jobs = [state.job(points, kit) for state, points, _ in parts]
        folders = [folder / state.cell / f"s{part}" for state, _, part in parts]
        started = time.monotonic()
        results = run_jobs(jobs, folders, count or workers())
        print(f"  {corner} round {round_number}: "
              f"{sum(len(points) for _, points in pending)} points of "
              f"{len(pending)} cells ({time.monotonic() - started:.1f} s)", flush=True)
        for (state, points, _), found in zip(parts, results):
            for point, values in zip(points, found):
                state.points[point] = values
            state.simulations += len(points)
        for state, _ in pending:
            for arc in state.arcs:
                if state.status[arc.name] == "growing" and not [
                        p for p in state.grid_points(arc) + state.centre_points(arc)
                        if p not in state.points]:
                    state.check(arc, settings["check_pct"], settings["check_ps"],
                                settings["most_points"])
    return states


def library(state, header):
    """The Liberty data of one characterised cell."""
    kit = state.config.raw["kit"]
    groups = []
    for arc in state.arcs:
        slews, loads = state.grids[arc.name]
        tables, _ = state.table(arc, slews, loads)
        groups.append({"related_pin": arc.pin, "timing_sense": arc.sense,
                       "index_1": slews, "index_2": loads, **tables})
    cell = {"name": state.name, "area": lef.area(state.name, lef_path(state.config)),
            "inputs": state.capacitance(),
            "outputs": {state.output: {"function": state.function, "timing": groups}}}
    return {"name": f"{state.name}__{state.corner}", "header": header,
            "corner": state.corner, "voltage": float(kit["vdd"]),
            "temperature": float(kit["temp"]), "process": 1.0, "cells": [cell]}


def lef_path(config):
    return adapter(config).pdk_root / config.section("cells")["lef"]


def summary(state):
    arcs = {}
    for arc in state.arcs:
        slews, loads = state.grids[arc.name]
        tables, chosen = state.table(arc, slews, loads)
        arcs[arc.name] = {
            "pin": arc.pin, "sense": arc.sense,
            "states": [dict(s) for s in arc.states],
            "status": state.status[arc.name], "index_1": slews, "index_2": loads,
            "tables": tables, "slowest_state": chosen, "rounds": state.history[arc.name]}
    return {"cell": state.name, "corner": state.corner, "function": state.function,
            "output": state.output, "simulations": state.simulations, "arcs": arcs}


def lib_file(config, corner, cell):
    return paths.build(config.kit) / "lib" / corner / f"{netlists.full_name(config, cell)}.lib"


def record_file(config, corner, cell):
    return paths.build(config.kit) / "char" / corner / f"{netlists.full_name(config, cell)}.json"


def run(config, corner, cells=None):
    """Characterises and writes each cell that passes its checks; the rest are left out
    and named with their error."""
    started = time.monotonic()
    states = characterise(config, corner, cells)
    stamp = made_by()
    header = f"written by {stamp['command']} at commit {stamp['commit']}"
    left_out = []
    with Outputs() as outputs:
        for state in states:
            record = summary(state)
            missed = [name for name, status in state.status.items() if status != "passed"]
            path = lib_file(config, corner, state.cell)
            if missed:
                worst = max((state.history[name][-1]["worst"] for name in missed),
                            key=lambda w: w["ratio"])
                record["left_out"] = {"arcs": missed, "worst": worst}
                left_out.append((state.name, missed, worst))
                path.unlink(missing_ok=True)
            else:
                text = liberty.render(library(state, header))
                outputs.write_text(path, text)
            record["made_by"] = stamp
            outputs.write_text(record_file(config, corner, state.cell),
                               json.dumps(record, indent=1) + "\n")
    for name, missed, worst in left_out:
        print(f"  left out of the {corner} library: {name} ({', '.join(missed)}; worst centre "
              f"{worst['table']} off by {worst['error_ps']:.2f} ps, "
              f"{worst['error_pct']:.1f}%)")
    written = len(states) - len(left_out)
    print(f"  {corner}: {written} of {len(states)} cells written "
          f"({time.monotonic() - started:.1f} s)")
    return states, left_out
